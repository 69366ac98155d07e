"""The pulse bench: trim at this corner, then eight windows of the whole transmitter."""

import numpy as np

from frotx import dco, measure, psd, pulses, pwgen, sim, tx

BIAS_ON = 0.5e-9
DCO_ON = 4.5e-9
FIRST_TRIGGER = 8.5e-9
SPACING = 4e-9
WINDOWS = 8
RECORD = (0.5e-9, 1.7e-9)   # record of a window: before pa_en rises, after it falls


def triggers(frequency):
    """Eight trigger times, at four phases over a DCO period for each polarity."""
    period = 1 / frequency
    return [FIRST_TRIGGER + SPACING * index + (index % 4) * period / 4 for index in range(WINDOWS)]


def run(name="pulse", units=0xFF):
    drv, cap, frequency = dco.nearest_code()
    code, _ = pwgen.trim_bias()
    times = triggers(frequency)
    stop = times[-1] + SPACING + 1.5e-9
    body = (tx.supplies() + tx.instance(drv, cap, code, units)
            + tx.driven("bias_en", [BIAS_ON]) + tx.driven("dco_en", [DCO_ON])
            + tx.driven("pulse_tgl", times) + tx.driven("bpsk", [times[3] + 3.0e-9])
            + f".tran 100p {stop:.6g} 0 20p\n")
    wave = sim.run(name, body, ["v(pad)", "v(xtx.pa_en)"], tx.INCLUDES)
    time, pad, enable = wave["time"], wave["v(pad)"], wave["v(xtx.pa_en)"]

    # Each record runs from before the release (pc rises t_on ahead of pa_en) to 1.7 ns after pa_en
    # closes, or to the next release: the restore's residual decays with the antenna's 50 ohm and 4.5 pF.
    opened = measure.windows(time, enable, sim.corner_vdd() / 2)
    if len(opened) != WINDOWS:
        raise measure.MeasurementError(f"pa_en opened {len(opened)} windows, {WINDOWS} fired")
    rejections, swings, mains, unrested = [], [], [], 0
    following = [start for start, _ in opened[1:]] + [time[-1] + RECORD[0]]
    for (start, end), after in zip(opened, following):
        cut, value = pulses.record(time, pad, start - RECORD[0], min(end + RECORD[1], after - RECORD[0]))
        swings.append(value.max() - value.min())
        try:
            rejections.append(psd.band_rejection(cut, value))
            mains.append(psd.main_frequency(cut, value))
        except psd.RecordError as error:
            # A window whose output has not come to rest has no rejection figure: the row goes unmeasured.
            print(f"window at {start * 1e9:.3f} ns: {error}")
            rejections.append(None)
            unrested += 1
    widths = [end - start for start, end in opened]
    worst_width = max(widths, key=lambda width: abs(width - 2e-9))
    figures = {
        "vpp_mv": min(swings) * 1e3,
        "window_ns": worst_width * 1e9,
        "window_min_ns": min(widths) * 1e9,
        "window_max_ns": max(widths) * 1e9,
        "unrested_windows": unrested,
        "trim_drv": drv,
        "trim_cap": cap,
        "trim_bias": code,
        "trim_mhz": frequency / 1e6,
    }
    if mains:
        figures["f_ghz"] = float(np.mean(mains)) / 1e9
    if not unrested:
        figures["band_rej_db"] = psd.worst(rejections)
    figures.update({f"rej_window{index}_db": value for index, value in enumerate(rejections) if value is not None})
    return figures


def report(figures, prefix=""):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}")
