import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from frotx import measure, psd, pulse_bench, pulses  # noqa: E402

REJECTION_DB = 15

if len(sys.argv) != 4:
    sys.exit("usage: plot_pulse.py RUN_FOLDER TARGET CORNER")
run, target, corner = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]

# POST SCRIPT'S FIGURES
try:
    reported = dict(re.findall(r"(?m)^(\w+) = (\S+)$", (run / "post.log").read_text()))
except OSError as error:
    sys.exit(f"pulse run in {run}: {error}")
rejections = {int(name[len("rej_window"):-len("_db")]): float(value) for name, value in reported.items()
              if re.fullmatch(r"rej_window\d+_db", name)}
if not rejections:
    sys.exit(f"pulse run in {run}: the post script reported no window at rest")
if "band_rej_db" in reported:
    shown, choice = min(rejections, key=rejections.get), "worst"
else:
    shown, choice = min(rejections), "first at rest"

# WINDOW, CUT AS THE BENCH CUTS IT
try:
    wave = pulse_bench.read(run / "pulse.dat", ["v(pad)", "v(xtx.pa_en)"])
    spans = pulse_bench.spans(wave, float(wave["v(xtx.pa_en)"].max()))
except (OSError, measure.MeasurementError) as error:
    sys.exit(f"pulse record in {run}: {error}")
(start, end), (first, last) = spans[shown]
time, pad = pulses.record(wave["time"], wave["v(pad)"], first, last)
frequency, power = psd.spectrum(time, pad)
in_band = psd.band_peak(frequency, power, psd.IN_BAND)
low_band = psd.band_peak(frequency, power, psd.LOW_BAND)
rejection = 10 * np.log10(in_band / low_band)
if abs(rejection - rejections[shown]) > 0.01:
    sys.exit(f"window {shown} reads {rejection:.3f} dB here and {rejections[shown]:.3f} dB in the post script")
print(f"window {shown} ({choice}): pa_en {start * 1e9:.3f} to {end * 1e9:.3f} ns, "
      f"rejection {rejections[shown]:.2f} dB, {', '.join(f'{value:.2f}' for value in rejections.values())} dB by window")

# TIME AND SPECTRUM
figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5))
upper.plot((time - start) * 1e9, pad * 1e3, linewidth=0.8)
upper.axvspan(0, (end - start) * 1e9, color="tab:orange", alpha=0.15, label="pa_en high")
upper.set_xlabel("time from pa_en rising (ns)")
upper.set_ylabel("antenna (mV)")
upper.legend(loc="upper right", fontsize=8)
upper.set_title(f"Window {shown} of 0-{len(spans) - 1} at {corner} ({choice}, {rejections[shown]:.1f} dB rejection): "
                "schematic blocks with wire loads, PA core extracted", fontsize=9)

shown_band = frequency <= 6e9
level = 10 * np.log10(power[shown_band] / in_band)
lower.plot(frequency[shown_band] / 1e9, level, linewidth=0.8)
lower.axvspan(psd.LOW_BAND[0] / 1e9, psd.LOW_BAND[1] / 1e9, color="tab:red", alpha=0.15, label="960-1610 MHz")
lower.axvspan(psd.IN_BAND[0] / 1e9, psd.IN_BAND[1] / 1e9, color="tab:green", alpha=0.15, label="channel 2")
lower.axhline(-REJECTION_DB, color="tab:red", linewidth=0.8, linestyle="--", label=f"{REJECTION_DB} dB under the in-band peak")
lower.plot(frequency[power == low_band][0] / 1e9, 10 * np.log10(low_band / in_band), "v", color="tab:red")
lower.set_ylim(-50, 3)
lower.set_xlim(0, 6)
lower.set_xlabel("frequency (GHz)")
lower.set_ylabel("PSD over in-band peak (dB)")
lower.legend(loc="lower right", fontsize=8)
figure.tight_layout()
target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(target, dpi=80)
print(f"pulse plot written to {target}")
