import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from frotx import measure, psd, pulse_bench  # noqa: E402

COLUMNS = ["v(pad)", "v(xtx.pa_en)", "v(xtx.pc)", "v(bpsk)"]
folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])


def report(name, prefix):
    try:
        values, unrested = pulse_bench.figures(pulse_bench.read(folder / name, COLUMNS), vdd)
    except (measure.MeasurementError, psd.RecordError) as error:
        sys.exit(f"{name}: {error}")
    for line in unrested:
        print(f"{prefix or 'sample '}{line}")
    for key, value in values.items():
        print(f"{prefix}{key} = {value:.6g}")
    return values


# A mismatch sample's run also holds its matched die, trimmed on its own.
sample = report("pulse.dat", "")
if (folder / "pulse_matched.dat").exists():
    matched = report("pulse_matched.dat", "matched_")
    if "band_rej_db" in sample and "band_rej_db" in matched:
        print(f"rej_loss_db = {matched['band_rej_db'] - sample['band_rej_db']:.4g}")
    else:
        print("rej_loss_db is not measured: a window of the sample or of the matched die did not come to rest")
