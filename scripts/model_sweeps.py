import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from frotx import psd  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SWEEP = (0, 1, 2, 3, 4, 5, 6, 8, 10)
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)

# The tree is named by the caller as it stood when the runs started (git describe --always --dirty).
out, corners, tree = Path(sys.argv[1]), sys.argv[2].split(","), sys.argv[3]

results, failures = {}, {}
for corner in corners:
    log = out / "spec" / "model_sweeps" / corner / "command.log"
    if not log.is_file():
        failures[corner] = "no run"
        continue
    text = log.read_text()
    values = {name: float(value) for name, value in VALUE.findall(text)}
    if "long_burst_rej_db" not in values:
        last = [line for line in text.strip().split("\n") if line.strip()]
        failures[corner] = last[-1][:160] if last else "empty log"
    results[corner] = values

# TABLE
lines = [
    "# Model sweeps",
    "",
    f"`make model-sweeps` on {tree} ran the model bench at each corner, fitting the Verilog-A model to that",
    "corner's block runs, and then ran the model alone at capacitor mismatches of 0 to 10 % and over a burst",
    "of 1016 windows whose bpsk follows the sequencer's PRBS7. Every figure here comes from the model, except",
    "the transistor pulse's rejection, which comes from the schematic blocks with the PA core extracted.",
    "",
    "| corner | transistor pulse (dB) | model pulse (dB) | error (dB) | " + " | ".join(f"{m} %" for m in SWEEP)
    + " | long burst (dB) |",
    "|---" * (len(SWEEP) + 5) + "|",
]
for corner in corners:
    values = results.get(corner, {})

    def cell(name):
        return f"{values[name]:.1f}" if name in values else "-"
    lines.append(f"| {corner} | {cell('transistor_rej_db')} | {cell('model_rej_db')} | {cell('rej_err_db')} | "
                 + " | ".join(cell(f"sweep_m{m}_rej_db") for m in SWEEP) + f" | {cell('long_burst_rej_db')} |")
lines += ["", "The sweeps' rejection is the worst of the pulse bench's eight windows. A dash is a figure that the run",
          "did not give, because a record did not come to rest or the run failed. The mismatch is swept with CA",
          "larger than CB only. The long burst's rejection compares the peak lines of its spectrum in 0.1 MHz",
          "bins, where the common-mode steps, which bpsk does not turn, add up at multiples of 124.8 MHz. A line",
          "grows against the spread RF with the record's length, so this figure depends on the bin width."]
if failures:
    lines += ["", "Runs that did not finish:", ""]
    lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
(ROOT / "doc" / "model_sweeps.md").write_text("\n".join(lines) + "\n")

# REJECTION AGAINST MISMATCH
figure, axis = plt.subplots(figsize=(7, 4))
for corner in corners:
    values = results.get(corner, {})
    points = [(m, values[f"sweep_m{m}_rej_db"]) for m in SWEEP if f"sweep_m{m}_rej_db" in values]
    if points:
        axis.plot(*zip(*points), marker="o", label=corner)
axis.axhline(15, color="tab:red", linestyle="--", linewidth=0.8, label="15 dB limit")
axis.set_xlabel("capacitor mismatch (CA - CB) / C (%)")
axis.set_ylabel("band rejection, worst of 8 windows (dB)")
axis.set_title("Model: band rejection against capacitor mismatch")
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(ROOT / "doc" / "model_mismatch.png", dpi=80)

# LONG BURST SPECTRUM at the first corner that has one
for corner in corners:
    spectrum = out / "spec" / "model_sweeps" / corner / "long_burst" / "spectrum.txt"
    if spectrum.is_file():
        frequency, power = np.loadtxt(spectrum, unpack=True)
        figure, axis = plt.subplots(figsize=(8, 4))
        axis.plot(frequency / 1e9, 10 * np.log10(power / power.max() + 1e-12), linewidth=0.5)
        axis.axvspan(psd.LOW_BAND[0] / 1e9, psd.LOW_BAND[1] / 1e9, color="tab:red", alpha=0.15, label="960-1610 MHz")
        axis.axvspan(psd.IN_BAND[0] / 1e9, psd.IN_BAND[1] / 1e9, color="tab:green", alpha=0.15, label="channel 2")
        axis.axhline(-15, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_ylim(-60, 3)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("PSD (dB)")
        axis.set_title(f"Model: 1016-pulse PRBS7 burst at {corner}, 0.1 MHz bins")
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(ROOT / "doc" / "model_burst.png", dpi=80)
        break
else:
    sys.exit("no corner gave a long-burst spectrum")
if failures:
    print("runs that did not finish:", ", ".join(failures))
