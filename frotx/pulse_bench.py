"""The pulse bench: trim at this corner, then eight windows of the whole transmitter."""

import numpy as np

from frotx import dco, measure, psd, pulses, pwgen, sim, tx

BIAS_ON = 0.5e-9
DCO_ON = 4.5e-9
FIRST_TRIGGER = 8.5e-9
SPACING = 4e-9
WINDOWS = 8
RECORD = (0.3e-9, 3.6e-9)   # record of a window, around its trigger


def triggers(frequency):
    """Eight trigger times, at four phases over a DCO period for each polarity."""
    period = 1 / frequency
    return [FIRST_TRIGGER + SPACING * index + (index % 4) * period / 4 for index in range(WINDOWS)]


def run(name="pulse", units=0xFF):
    drv, cap, frequency = dco.nearest_code()
    code, _ = pwgen.trim_bias()
    times = triggers(frequency)
    stop = times[-1] + RECORD[1] + 0.1e-9
    body = (tx.supplies() + tx.instance(drv, cap, code, units)
            + tx.driven("bias_en", [BIAS_ON]) + tx.driven("dco_en", [DCO_ON])
            + tx.driven("pulse_tgl", times) + tx.driven("bpsk", [times[3] + 3.0e-9])
            + f".tran 10p {stop:.6g}\n")
    wave = sim.run(name, body, ["v(pad)", "v(xtx.pa_en)"], tx.INCLUDES)
    time, pad, enable = wave["time"], wave["v(pad)"], wave["v(xtx.pa_en)"]

    rejections, swings, mains = [], [], []
    for trigger in times:
        cut, value = pulses.record(time, pad, trigger - RECORD[0], trigger + RECORD[1])
        rejections.append(psd.band_rejection(cut, value))
        swings.append(value.max() - value.min())
        mains.append(psd.main_frequency(cut, value))
    widths = [stop_ - start for start, stop_ in measure.windows(time, enable, sim.corner_vdd() / 2)]
    if len(widths) != WINDOWS:
        raise measure.MeasurementError(f"pa_en opened {len(widths)} windows, {WINDOWS} fired")
    worst_width = max(widths, key=lambda width: abs(width - 2e-9))
    return {
        "vpp_mv": min(swings) * 1e3,
        "band_rej_db": psd.worst(rejections),
        "window_ns": worst_width * 1e9,
        "window_min_ns": min(widths) * 1e9,
        "window_max_ns": max(widths) * 1e9,
        "f_ghz": float(np.mean(mains)) / 1e9,
        "trim_drv": drv,
        "trim_cap": cap,
        "trim_bias": code,
        "trim_mhz": frequency / 1e6,
        **{f"rej_window{index}_db": value for index, value in enumerate(rejections)},
    }


def report(figures, prefix=""):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}")
