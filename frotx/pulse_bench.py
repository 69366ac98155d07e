"""Figures of the pulse bench, from the record that its deck wrote: windows, swing, band rejection."""

import numpy as np

from frotx import measure, psd, pulses

WINDOWS = 8
BEFORE = 0.8e-9     # record start ahead of pa_en's rise, so the release (up to 0.55 ns ahead at ss) is inside
REST = 1.7e-9       # time after pa_en's fall that every record must be given to come to rest


def read(path, columns):
    """The time and COLUMNS of a wrdata record, by their names."""
    record = measure.read_record(path)
    missing = [column for column in ("time", *columns) if column not in record]
    if missing:
        raise measure.MeasurementError(f"{path} holds no vector {', '.join(missing)}")
    return {column: record[column] for column in ("time", *columns)}


def rf_swing(time, value, start, stop, period):
    """Peak to peak inside [START, STOP] less one RF PERIOD at each end.

    A whole-window peak to peak would count the common-mode step at each edge as swing.
    """
    if not stop - start > 2 * period > 0:
        raise measure.MeasurementError(f"window of {stop - start:.4g} s holds no RF period of {period:.4g} s "
                                       "between its first and last")
    _, inside = pulses.record(time, value, start + period, stop - period)
    return float(inside.max() - inside.min())


def bpsk_changes_while_released(time, bpsk, pc, level):
    """Number of bpsk crossings that fall while pc is high (a window's polarity changing inside it)."""
    changes = measure.crossings(time, bpsk, level)
    released = measure.windows(time, pc, level)
    return sum(1 for change in changes if any(start <= change <= end for start, end in released))


def spans(wave, vdd, count=WINDOWS):
    """pa_en's (start, end) of each of COUNT windows, and the (first, last) time of its record."""
    time = wave["time"]
    opened = measure.windows(time, wave["v(xtx.pa_en)"], vdd / 2)
    if len(opened) != count:
        raise measure.MeasurementError(f"pa_en opened {len(opened)} windows, {count} fired")
    following = [start for start, _ in opened[1:]] + [time[-1] + BEFORE]
    result = []
    for index, ((start, end), after) in enumerate(zip(opened, following)):
        stop = min(end + REST, after - BEFORE)
        if stop < end + REST or stop > time[-1]:
            raise measure.MeasurementError(f"window {index} has {(min(stop, time[-1]) - end) * 1e9:.2f} ns "
                                           f"to come to rest, {REST * 1e9:.1f} ns needed")
        result.append(((start, end), (start - BEFORE, stop)))
    return result


def rejections(wave, windowed):
    """Band rejection and main frequency of each window of WINDOWED, as spans gives them (None where
    a record is refused), with a line for each refused window."""
    time, pad = wave["time"], wave["v(pad)"]
    found, mains, unrested = [], [], []
    for index, ((start, _), (first, last)) in enumerate(windowed):
        cut, value = pulses.record(time, pad, first, last)
        try:
            found.append(psd.band_rejection(cut, value))
            mains.append(psd.main_frequency(cut, value))
        except psd.RecordError as error:
            unrested.append(f"window {index} at {start * 1e9:.3f} ns: {error}")
            found.append(None)
    return found, mains, unrested


def figures(wave, vdd):
    """Figures of the eight windows of WAVE (time, v(pad), v(xtx.pa_en), v(xtx.pc), v(bpsk))."""
    time, pad = wave["time"], wave["v(pad)"]
    half = vdd / 2
    windowed = spans(wave, vdd)
    opened = [window for window, _ in windowed]
    measured, mains, unrested = rejections(wave, windowed)
    swings = []
    frequency = float(np.mean(mains)) if mains else psd.IN_BAND[0]
    for start, end in opened:
        swings.append(rf_swing(time, pad, start, end, 1 / frequency))
    widths = [end - start for start, end in opened]
    result = {
        "vpp_mv": min(swings) * 1e3,
        "window_ns": max(widths, key=lambda width: abs(width - 2e-9)) * 1e9,
        "window_min_ns": min(widths) * 1e9,
        "window_max_ns": max(widths) * 1e9,
        "unrested_windows": len(unrested),
        "bpsk_inside_windows": bpsk_changes_while_released(time, wave["v(bpsk)"], wave["v(xtx.pc)"], half),
    }
    if mains:
        result["f_ghz"] = frequency / 1e9
    if not unrested:
        result["band_rej_db"] = psd.worst(measured)
    result.update({f"rej_window{index}_db": value for index, value in enumerate(measured) if value is not None})
    return result, unrested
