import os
from pathlib import Path

import numpy as np

from frotx import measure, pwgen

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
CYCLE = 8.013e-9


def count_windows(time, pa_en):
    return len(measure.windows(time, pa_en, vdd / 2))


wave = measure.read_record(folder / "wake.dat")
time = wave["time"]
wakes = measure.crossings(time, wave["v(bias_en)"], vdd / 2, "rise")
sleeps = measure.crossings(time, wave["v(bias_en)"], vdd / 2, "fall")
dco_on = measure.crossings(time, wave["v(dco_en)"], vdd / 2, "rise")
toggles = measure.crossings(time, wave["v(pulse_tgl)"], vdd / 2)
if not (wakes.size == 2 and sleeps.size == 1 and dco_on.size == 1 and toggles.size == 1):
    raise measure.MeasurementError(f"expected two wakes, one sleep, one dco_en and one toggle, found "
                                   f"{wakes.size}, {sleeps.size}, {dco_on.size} and {toggles.size}")

# BIAS SETTLING, to 1% of each gate drive, before the first window kicks the bias lines
final_at = toggles[0] - 0.1e-9
settle = [pwgen.settle_time(time, wave[node], wakes[0], final_at) for node in ("v(xtx.vbn)", "v(xtx.vbp)")]
print(f"bias_settle_ns = {max(settle) * 1e9:.4g}")
print(f"vbn_v = {np.interp(final_at, time, wave['v(xtx.vbn)']):.4g}")
print(f"vbp_v = {np.interp(final_at, time, wave['v(xtx.vbp)']):.4g}")

# FIRST FULL-SWING DCO CYCLE, from one rising crossing to the next
rf = wave["v(xtx.rf)"]
rises = measure.crossings(time, rf, vdd / 2, "rise")
rises = rises[(rises > dco_on[0]) & (rises < sleeps[0])]
start = None
for begin, finish in zip(rises[:-1], rises[1:]):
    cycle = (time >= begin) & (time <= finish)
    if rf[cycle].max() >= 0.9 * vdd and rf[cycle].min() <= 0.1 * vdd:
        start = finish - dco_on[0]
        break
if start is None:
    raise measure.MeasurementError("the DCO gave no full-swing cycle")
print(f"dco_start_ns = {start * 1e9:.4g}")

# WINDOWS: one toggle, so one window after it; none on wake, on sleep or on the second wake
windows = measure.windows(time, wave["v(xtx.pa_en)"], vdd / 2)
fired = [window for window in windows if toggles[0] < window[0] < toggles[0] + CYCLE / 2]
if len(fired) != 1:
    raise measure.MeasurementError(f"the toggle fired {len(fired)} windows")
started = sum(wave[name][0] > vdd / 2 for name in ("v(xtx.pa_en)", "v(xtx.pc)"))
print(f"extra_windows = {started + len(windows) - 1 + count_windows(time, wave['v(xtx.pc)']) - 1}")

# LINE STARTED AGAINST ITS INPUT
# An output that starts released counts as a window too.
line = measure.read_record(folder / "line_start.dat")
if measure.crossings(line["time"], line["v(bias_en)"], vdd / 2, "rise").size != 2:
    raise measure.MeasurementError("the line-start run does not wake twice")
if not (line["v(xtx.xpwgen.q1)"][0] < vdd / 2 and line["v(xtx.xpwgen.done)"][0] > vdd / 2):
    raise measure.MeasurementError("the line-start run does not start with the line set against its input")
started = sum(line[name][0] > vdd / 2 for name in ("v(xtx.pa_en)", "v(xtx.pc)"))
rises = sum(measure.crossings(line["time"], line[name], vdd / 2, "rise").size for name in ("v(xtx.pa_en)", "v(xtx.pc)"))
print(f"line_start_windows = {started + rises}")

# IDLE WITH EVERY DRIVE UNIT SELECTED
idle = measure.read_record(folder / "idle.dat")
print(f"idle_drv_all_ua = {-measure.average(idle['time'], idle['i(vsup)'], 10e-9, 20e-9) * 1e6:.4g}")
