import os
from pathlib import Path

from frotx import measure, pwgen

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])


def fired(wave, edges):
    found = pwgen.windows(wave["time"], wave["v(trig)"], wave["v(pa_en)"], wave["v(pc)"], wave["v(pd)"],
                          wave["v(pa_enb)"], vdd)
    if [window.edge for window in found] != edges:
        raise measure.MeasurementError(f"expected windows from {edges} trig edges, found {[window.edge for window in found]}")
    return found


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def supply_ua(wave, source, start, stop):
    return -1e6 * measure.average(wave["time"], wave[f"i({source})"], start, stop)


# CODE RANGE
figure("t_code0_min_ns", min(window.width for window in fired(measure.read_record(folder / "code0.dat"), ["rise", "fall"])) * 1e9)
figure("t_code63_max_ns", max(window.width for window in fired(measure.read_record(folder / "code63.dat"), ["rise", "fall"])) * 1e9)

# BURST AT THE TRIMMED CODE
burst = measure.read_record(folder / "burst.dat")
time = burst["time"]
found = fired(burst, ["rise", "fall"])
wake = measure.crossings(time, burst["v(en)"], vdd / 2, "rise")
sleep = measure.crossings(time, burst["v(en)"], vdd / 2, "fall")
if wake.size != 1 or sleep.size != 1:
    raise measure.MeasurementError(f"en wakes {wake.size} and sleeps {sleep.size} times, once each expected")
first = found[0].trigger
for node in ("vbn", "vbp"):
    figure(f"settle_{node}_ns", pwgen.settle_time(time, burst[f"v({node})"], wake[0], first - 0.5e-9) * 1e9)
for window in found:
    figure(f"{window.edge}_t_on_ps", window.t_on * 1e12)
    figure(f"{window.edge}_width_ns", window.width * 1e9, 5)
    figure(f"{window.edge}_t_off_ps", window.t_off * 1e12)
    figure(f"{window.edge}_latency_ns", (window.release - window.trigger) * 1e9)
figure("width_spread_ps", abs(found[0].width - found[1].width) * 1e12)
figure("release_skew_ps", max(abs(window.release_skew) for window in found) * 1e12)
figure("restore_skew_ps", max(abs(window.restore_skew) for window in found) * 1e12)
figure("enable_skew_ps", max(abs(window.enable_skew) for window in found) * 1e12)
bias_ua = supply_ua(burst, "vsupb", first - 4e-9, first - 1e-9)
figure("bias_ua", bias_ua)
figure("idle_pwgen_ua", supply_ua(burst, "vsup", time[-1] - 5e-9, time[-1]))
figure("idle_bias_ua", supply_ua(burst, "vsupb", time[-1] - 5e-9, time[-1]))

# energy of one window over its own 8 ns less the standing current, and of the bias over a 48 ns burst
standing = supply_ua(burst, "vsup", first - 4e-9, first - 1e-9)
charge = -measure.integral(time, burst["i(vsup)"], first - 0.5e-9, first + 7.5e-9)
figure("pwgen_energy_pj", (charge - standing * 1e-6 * 8e-9) * vdd * 1e12)
figure("bias_energy_pj", bias_ua * 1e-6 * vdd * 48e-9 * 1e12)

# TRIG MOVED IN SLEEP
asleep = measure.read_record(folder / "asleep.dat")
count = sum(measure.crossings(asleep["time"], asleep[name], vdd / 2, "rise").size for name in ("v(pa_en)", "v(pc)"))
figure("asleep_windows", count)
