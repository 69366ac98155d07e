import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from frotx import psd, pulse_bench  # noqa: E402

run, target = Path(sys.argv[1]), Path(sys.argv[2])
wave = pulse_bench.read(run / "burst.dat", ["v(pad)", "v(seq_busy)"])
time, pad = wave["time"], wave["v(pad)"]
busy = time[wave["v(seq_busy)"] > wave["v(seq_busy)"].max() / 2]
keep = (time >= busy[0] - 2e-9) & (time <= busy[-1] + 5e-9)
frequency, power = psd.spectrum(time[keep], pad[keep])
shown = frequency <= 6e9

figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6))
upper.plot(time[keep] * 1e9, pad[keep] * 1e3, linewidth=0.8)
upper.set_xlabel("time (ns)")
upper.set_ylabel("antenna (mV)")
upper.set_title("Four-pulse burst at tt: schematic blocks with wire loads, PA core extracted")
lower.plot(frequency[shown] / 1e9, 10 * np.log10(power[shown] / power.max()), linewidth=0.8)
lower.axvspan(psd.LOW_BAND[0] / 1e9, psd.LOW_BAND[1] / 1e9, color="tab:red", alpha=0.15, label="960-1610 MHz")
lower.axvspan(psd.IN_BAND[0] / 1e9, psd.IN_BAND[1] / 1e9, color="tab:green", alpha=0.15, label="channel 2")
lower.set_ylim(-50, 3)
lower.set_xlabel("frequency (GHz)")
lower.set_ylabel("PSD (dB)")
lower.legend(loc="lower right")
figure.tight_layout()
target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(target, dpi=80)
print(f"spectrum plot written to {target}")
