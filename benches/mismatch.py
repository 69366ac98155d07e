import os
from pathlib import Path

from frotx import pulse_bench, sim

sample = pulse_bench.run("sample")

# The matched case is the same header with the kit's mismatch switch at 0.
header = Path(sim.environment("SIGNOFF_HEADER"))
text = header.read_text()
if ".param MC_MM_SWITCH=1" not in text:
    raise SystemExit(f"{header} holds no mismatch switch at 1: not a mismatch sample")
matched_header = sim.folder() / "matched_header.spice"
matched_header.write_text(text.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"))
os.environ["SIGNOFF_HEADER"] = str(matched_header)
matched = pulse_bench.run("matched")

pulse_bench.report(sample, "sample_")
pulse_bench.report(matched, "matched_")
if "band_rej_db" in sample and "band_rej_db" in matched:
    print(f"rej_loss_db = {matched['band_rej_db'] - sample['band_rej_db']:.4g}")
else:
    print("rej_loss_db is not measured: a window of the sample or of the matched case did not come to rest")
