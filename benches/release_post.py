import os
from pathlib import Path

import numpy as np

from frotx import measure, pwgen

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
path = folder / "release.dat"
names = path.read_text().split("\n", 1)[0].split()
data = np.loadtxt(path, skiprows=1)
if data.ndim != 2 or data.shape[1] != len(names):
    raise measure.MeasurementError(f"{path} has {data.shape} values under {len(names)} names")
wave = dict(zip(names, data.T))

# WINDOWS, one for each trig edge, rising and falling in turn
found = pwgen.windows(wave["time"], wave["v(trig)"], wave["v(pa_en)"], wave["v(pc)"], wave["v(pd)"],
                      wave["v(pa_enb)"], vdd)
if [window.edge for window in found] != ["rise", "fall", "rise", "fall"]:
    raise measure.MeasurementError(f"expected four windows, from rising and falling trig in turn, found {[window.edge for window in found]}")
widths = [window.width for window in found]
for window in found:
    print(f"window_ns = {window.width * 1e9:.5g}")
print(f"window_spread_ps = {(max(widths) - min(widths)) * 1e12:.4g}")
print(f"t_on_ps = {min(window.t_on for window in found) * 1e12:.4g}")
print(f"t_off_ps = {min(window.t_off for window in found) * 1e12:.4g}")

# RELEASE SKEW at the PA nodes, worst of the four trigger phases
restores = pwgen.release_skew(wave["time"], wave["v(pa_en)"], wave["v(xpa.na)"], wave["v(xpa.nb)"], vdd)
if len(restores) != len(found):
    raise measure.MeasurementError(f"{len(restores)} restores for {len(found)} windows")
for phase, restore in enumerate(restores, start=1):
    print(f"na_phase{phase}_ps = {restore.na_delay * 1e12:.4g}")
    print(f"nb_phase{phase}_ps = {restore.nb_delay * 1e12:.4g}")
    print(f"skew_phase{phase}_ps = {restore.skew * 1e12:.4g}")
print(f"skew_ps = {max(abs(restore.skew) for restore in restores) * 1e12:.4g}")

# the same from the nodes' values where the restore starts, which the PA units, still driving
# for tens of ps after pa_en's fall, can leave far from their values at pa_en's fall
restores = pwgen.release_skew(wave["time"], wave["v(pa_en)"], wave["v(xpa.na)"], wave["v(xpa.nb)"], vdd,
                              origins=[window.restore for window in found])
print(f"skew_from_restore_ps = {max(abs(restore.skew) for restore in restores) * 1e12:.4g}")
print(f"skew_from_restore_signed_ps = {restores[0].skew * 1e12:.4g}")
