import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from frotx import dco  # noqa: E402

if len(sys.argv) != 4:
    sys.exit("usage: plot_dco.py RUN_FOLDER TARGET CORNER[,CORNER...]")
run, target, corners = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3].split(",")

# TABLES
tables = {}
for corner in corners:
    log = run / "spec" / "dco_sweep" / corner / "run.log"
    try:
        text = log.read_text()
        tables[corner] = dco.read_codes(text)
    except (OSError, ValueError) as error:
        sys.exit(f"dco sweep at {corner}: {error}")
    lines = sum(line.startswith("dco_code") for line in text.split("\n"))
    if lines != dco.DRIVES * dco.CAPS:
        sys.exit(f"dco sweep at {corner}: {lines} code lines in {log}, {dco.DRIVES * dco.CAPS} expected")
    stopped = lines - len(tables[corner])
    low, high = min(tables[corner].values()), max(tables[corner].values())
    print(f"{corner}: {low / 1e9:.3f} to {high / 1e9:.3f} GHz over {len(tables[corner])} codes, "
          f"{stopped} codes gave too few edges")

# CURVES
figure, axes = plt.subplots(1, len(corners), figsize=(8, 5), sharey=True, squeeze=False)
colors = plt.get_cmap("viridis")
for axis, corner in zip(axes[0], corners):
    table = tables[corner]
    for drive in range(dco.DRIVES):
        caps = [cap for cap in range(dco.CAPS) if (drive, cap) in table]
        axis.plot(caps, [table[(drive, cap)] / 1e9 for cap in caps], linewidth=1,
                  color=colors(drive / (dco.DRIVES - 1)), label=f"drv {drive}")
    axis.axhspan(dco.BAND_HZ[0] / 1e9, dco.BAND_HZ[1] / 1e9, color="tab:green", alpha=0.2)
    axis.axhline(dco.TARGET_HZ / 1e9, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_title(corner)
    axis.set_xlabel("cap code")
    axis.set_xlim(0, dco.CAPS - 1)
    axis.grid(alpha=0.3)
axes[0][0].set_ylabel("DCO frequency (GHz)")
axes[0][-1].legend(loc="upper right", fontsize=7)
figure.suptitle("DCO frequency against code, band 3.40-3.60 GHz shaded, 3494.4 MHz dashed\n"
                "DCO and splitter schematics with wire loads, 300 fF for the PA input", fontsize=10)
figure.tight_layout()
target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(target, dpi=80)
print(f"DCO curves written to {target}")
