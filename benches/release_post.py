import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from frotx import measure, pulse_bench, release  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
try:
    wave = pulse_bench.read(folder / "release.dat", ["v(pa_en)", "v(pc)", "v(pd)", "i(vsup_pa)", "i(vgnd_pa)"])
    # pre-charge current into na from the core's vdd, pre-discharge current out of nb into its vss
    found = release.restores(wave["time"], wave["v(pa_en)"], wave["v(pc)"], wave["v(pc)"], wave["v(pd)"],
                             -wave["i(vsup_pa)"], wave["i(vgnd_pa)"], vdd)
    if len(found) != 4:
        raise measure.MeasurementError(f"{len(found)} restores, 4 windows fired")
except measure.MeasurementError as error:
    sys.exit(f"release.dat: {error}")

for phase, restore in enumerate(found, start=1):
    print(f"na_phase{phase}_ps = {(restore.na_centroid - restore.fall) * 1e12:.4g}")
    print(f"nb_phase{phase}_ps = {(restore.nb_centroid - restore.fall) * 1e12:.4g}")
    print(f"na_charge{phase}_fc = {restore.na_charge * 1e15:.4g}")
    print(f"nb_charge{phase}_fc = {restore.nb_charge * 1e15:.4g}")
    print(f"skew_phase{phase}_ps = {restore.skew * 1e12:.4g}")
print(f"t_off_ps = {min(restore.start - restore.fall for restore in found) * 1e12:.4g}")
print(f"skew_signed_ps = {release.worst(found) * 1e12:.4g}")
print(f"skew_ps = {abs(release.worst(found)) * 1e12:.4g}")
