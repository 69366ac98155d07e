import resource
import sys

from frotx import measure, pwgen, sim

SIGNALS = pwgen.SIGNALS + ["v(en)", "i(vsup)", "i(vsupb)"]
LINE = ["s1", "q1", "s2", "q2"]


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def supply_ua(data, source, start, stop):
    return -1e6 * measure.average(data["time"], data[f"i({source})"], start, stop)


def count_windows(data):
    vdd = sim.corner_vdd()
    return sum(measure.crossings(data["time"], data[name], vdd / 2, "rise").size for name in ("v(pa_en)", "v(pc)"))


# TRIM
code, width = pwgen.trim_bias()
figure("trim_code", code)
figure("trim_width_ns", width)
slow = pwgen.fire(0, "pwgen_code0", spacing=6e-9)
fast = pwgen.fire(63, "pwgen_code63")
figure("t_code0_min_ns", min(window.width for window in slow) * 1e9)
figure("t_code63_max_ns", max(window.width for window in fast) * 1e9)

# BURST AT THE TRIMMED CODE
# en rises at 1 ns, a rising and a falling window follow 16 ns and 24 ns later, en falls at 40 ns
wake, first, second, sleep, stop = 1e-9, 17e-9, 25e-9, 40e-9, 60e-9
data = sim.run("pwgen_burst", pwgen.body(code, [first, second], [wake, sleep], stop, loads=pwgen.pa_loads("vddpa"),
                                         split_supply=True),
               SIGNALS, pwgen.includes())
vdd = sim.corner_vdd()
found = pwgen.windows(data["time"], data["v(trig)"], data["v(pa_en)"], data["v(pc)"], data["v(pd)"],
                      data["v(pa_enb)"], vdd)
if [window.edge for window in found] != ["rise", "fall"]:
    sys.exit(f"burst: expected a rising and a falling window, found {[window.edge for window in found]}")
en_rise = measure.crossings(data["time"], data["v(en)"], vdd / 2, "rise")[0]
for node in ("vbn", "vbp"):
    figure(f"settle_{node}_ns", pwgen.settle_time(data["time"], data[f"v({node})"], en_rise, first - 0.5e-9) * 1e9)
bias_ua = supply_ua(data, "vsupb", first - 4e-9, first - 1e-9)
figure("bias_ua", bias_ua)
for window in found:
    figure(f"{window.edge}_t_on_ps", window.t_on * 1e12)
    figure(f"{window.edge}_width_ns", window.width * 1e9)
    figure(f"{window.edge}_t_off_ps", window.t_off * 1e12)
figure("release_skew_ps", max(abs(window.release_skew) for window in found) * 1e12)
figure("restore_skew_ps", max(abs(window.restore_skew) for window in found) * 1e12)
figure("enable_skew_ps", max(abs(window.enable_skew) for window in found) * 1e12)
idle_pwgen = supply_ua(data, "vsup", stop - 5e-9, stop)
idle_bias = supply_ua(data, "vsupb", stop - 5e-9, stop)
figure("idle_pwgen_ua", idle_pwgen)
figure("idle_bias_ua", idle_bias)

# energy of one window over its own 8 ns, less the standing current
pwgen_standing = supply_ua(data, "vsup", first - 4e-9, first - 1e-9)
charge = -measure.integral(data["time"], data["i(vsup)"], first - 0.5e-9, first + 7.5e-9)
figure("pwgen_energy_pj", (charge - pwgen_standing * 1e-6 * 8e-9) * vdd * 1e12)
# the bias runs 48 ns for a burst of four pulses
figure("bias_energy_pj", bias_ua * 1e-6 * vdd * 12e-9 * 1e12)

# WAKE AND SLEEP WITH TRIG STILL (R4)
windows = 0
for level in (0, 1):
    still = sim.run(f"pwgen_still_{level}", pwgen.body(code, [], [1e-9, 10e-9, 14e-9], 22e-9, trig_start=level),
                    SIGNALS[:-2], pwgen.includes())
    windows += count_windows(still)

# trig moves while the bias sleeps, as after a reset, then the bias wakes
moved = sim.run("pwgen_reset", pwgen.body(code, [3e-9, 6e-9, 9e-9], [12e-9], 22e-9), SIGNALS[:-2], pwgen.includes())
windows += count_windows(moved)

# the line starts opposite to trig, then en rises
for level in (0, 1):
    opposite = [level, level, 1 - level, 1 - level]
    start = " ".join(f"v(xpw.{node})={state * vdd:.3f}" for node, state in zip(LINE, opposite))
    text = pwgen.body(code, [], [2e-9], 12e-9, trig_start=level, extra=f".ic {start}")
    flipped = sim.run(f"pwgen_flipped_{level}", text, SIGNALS[:-2], pwgen.includes())
    windows += count_windows(flipped)
figure("wake_windows", windows)

figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime, 3)
