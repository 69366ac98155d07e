"""Finding and judging RF pulses at the antenna: a window of common-mode steps is not a pulse."""

import numpy as np

from frotx import measure, psd

HALF_SWING = 0.1     # V: crossings count only between -100 mV and +100 mV (200 mVpp)
MIN_CROSSINGS = 10
QUIET_GAP = 1.5e-9   # s: activity closer than this is one window
# The record opens 1 ns ahead of the RF so that it holds the release step, which comes t_on (up to
# about 0.5 ns) before pa_en and is part of what the pulse sends.
MARGIN = (1.0e-9, 1.5e-9)


def swing_crossings(time, value, half=HALF_SWING):
    """Zero crossings of a swing of at least 2*HALF peak to peak: moves from <= -half to >= +half or back."""
    time, value = measure._check(time, value)
    state, count = 0, 0
    for level in value:
        now = 1 if level >= half else -1 if level <= -half else 0
        if now and state and now != state:
            count += 1
        if now:
            state = now
    return count


def segments(time, value, level=HALF_SWING, gap=QUIET_GAP):
    """(start, stop) of stretches where |value| exceeds LEVEL, merged across gaps shorter than GAP."""
    time, value = measure._check(time, value)
    active = time[np.abs(value) > level]
    if active.size == 0:
        return []
    breaks = np.nonzero(np.diff(active) > gap)[0]
    starts = np.concatenate(([active[0]], active[breaks + 1]))
    stops = np.concatenate((active[breaks], [active[-1]]))
    return list(zip(starts, stops))


def record(time, value, start, stop):
    """The part of a waveform between START and STOP, with its ends interpolated."""
    time, value = measure._check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"record [{start}, {stop}] leaves the waveform")
    inside = (time > start) & (time < stop)
    cut = np.concatenate(([start], time[inside], [stop]))
    return cut, np.interp(cut, time, value)


def polarity(reference, other, step, max_lag):
    """Sign of the correlation of OTHER with REFERENCE, at the lag within +-MAX_LAG where it is largest.

    Keep MAX_LAG under a quarter period: at half a period an inverted tone looks upright.
    """
    reference, other = np.asarray(reference, float), np.asarray(other, float)
    if reference.size == 0 or reference.size != other.size:
        raise measure.MeasurementError("polarity needs two records of one length")
    lags = int(round(max_lag / step))
    best = 0.0
    for lag in range(-lags, lags + 1):
        a = reference[max(0, lag):reference.size + min(0, lag)]
        b = other[max(0, -lag):other.size + min(0, -lag)]
        value = float(np.dot(a, b))
        if abs(value) > abs(best):
            best = value
    if best == 0:
        raise measure.MeasurementError("records do not correlate")
    return 1 if best > 0 else -1


def judge(time, value, start, stop):
    """Figures of one window: crossings, peak to peak, main frequency, and whether it is an RF pulse."""
    cut, wave = record(time, value, start, stop)
    crossings = swing_crossings(cut, wave)
    swing = float(wave.max() - wave.min())
    try:
        frequency = psd.main_frequency(cut, wave)
    except psd.RecordError:
        # No spectrum for a window that has not come to rest, so it cannot show that it is a pulse.
        frequency = float("nan")
    good = (crossings >= MIN_CROSSINGS and swing >= 2 * HALF_SWING and
            psd.IN_BAND[0] <= frequency <= psd.IN_BAND[1])
    return {"crossings": crossings, "vpp": swing, "frequency": frequency, "good": bool(good)}


def count(time, value, expected_bits, anchors=None, step=5e-12):
    """RF pulses whose polarity, against the first good one, follows EXPECTED_BITS; and the windows judged.

    Each window is judged against the bit of its own trigger edge, the last of ANCHORS before it, so
    a refused window shifts no later bit. The free-running DCO has the same phase at every trigger
    edge, so windows are compared from their anchors. Without anchors a window's bit is its place
    among all windows found, and windows are compared from the start of their activity.
    """
    time, value = measure._check(time, value)
    uniform = np.arange(time[0], time[-1], step)
    wave = np.interp(uniform, time, value)
    windows = []
    for start, stop in segments(uniform, wave):
        lo, hi = max(uniform[0], start - MARGIN[0]), min(uniform[-1], stop + MARGIN[1])
        windows.append(judge(uniform, wave, lo, hi) | {"start": start, "stop": stop})
    for place, window in enumerate(windows):
        window["anchor"], window["edge"] = window["start"], place
        if anchors is not None:
            before = [index for index, anchor in enumerate(anchors) if anchor <= window["start"]]
            if not before:
                raise measure.MeasurementError(f"window at {window['start']:.4g} s has no trigger before it")
            window["edge"] = before[-1]
            window["anchor"] = anchors[before[-1]]
    good = [window for window in windows if window["good"]]
    pulses = 0
    if good:
        length = int(round(min(w["stop"] - w["anchor"] for w in good) / step))
        first = good[0]
        reference = wave[(uniform >= first["anchor"])][:length]
        period = 1 / first["frequency"]
        for window in good:
            if window["edge"] >= len(expected_bits) or first["edge"] >= len(expected_bits):
                # a window past the burst has no bit to follow, and counts, so that the count is wrong
                pulses += 1
                continue
            other = wave[(uniform >= window["anchor"])][:length]
            sign = polarity(reference, other, step, period / 4)
            wanted = 1 if expected_bits[window["edge"]] == expected_bits[first["edge"]] else -1
            window["polarity_ok"] = sign == wanted
            pulses += sign == wanted
    return pulses, windows
