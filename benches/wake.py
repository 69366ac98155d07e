import numpy as np

from frotx import cosim, measure, sim, tx

PERIOD = cosim.PERIOD
BIAS_ON = 1e-9
DCO_ON = BIAS_ON + PERIOD
TOGGLE = BIAS_ON + 2 * PERIOD
SLEEP = BIAS_ON + 3 * PERIOD
REWAKE = SLEEP + PERIOD
STOP = REWAKE + PERIOD
vdd = sim.corner_vdd()


def settle(time, value, start, final, swing):
    """Time after START when VALUE last left final +- 1% of SWING."""
    outside = np.abs(value - final) > 0.01 * swing
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    return time[min(late[-1] + 1, time.size - 1)] - start


# WAKE, ONE WINDOW, SLEEP WITH pulse_tgl HIGH, WAKE AGAIN
# Slowest codes: no drive units and every capacitor on, least bias current.
body = (tx.supplies() + tx.instance(0, 63, 0)
        + tx.driven("bias_en", [BIAS_ON, SLEEP, REWAKE]) + tx.driven("dco_en", [DCO_ON, SLEEP])
        + tx.driven("pulse_tgl", [TOGGLE]) + tx.driven("bpsk", [])
        + f".tran 100p {STOP:.6g} 0 20p\n")
wave = sim.run("wake", body, ["v(bias_en)", "v(dco_en)", "v(xtx.vbn)", "v(xtx.vbp)", "v(xtx.rf)", "v(xtx.pa_en)"],
               tx.INCLUDES)
time = wave["time"]
bias_on = measure.crossings(time, wave["v(bias_en)"], vdd / 2, "rise")[0]
dco_on = measure.crossings(time, wave["v(dco_en)"], vdd / 2, "rise")[0]

# BIAS SETTLING, to 1% of each gate drive, before the first window kicks the bias lines
end = time <= TOGGLE
vbn_final = wave["v(xtx.vbn)"][end][-1]
vbp_final = wave["v(xtx.vbp)"][end][-1]
vbn_time = settle(time[end], wave["v(xtx.vbn)"][end], bias_on, vbn_final, vbn_final)
vbp_time = settle(time[end], wave["v(xtx.vbp)"][end], bias_on, vbp_final, vdd - vbp_final)
print(f"bias_settle_ns = {max(vbn_time, vbp_time) * 1e9:.4g}")
print(f"vbn_v = {vbn_final:.4g}\nvbp_v = {vbp_final:.4g}")

# FIRST FULL-SWING DCO CYCLE
rf = wave["v(xtx.rf)"]
rises = measure.crossings(time, rf, vdd / 2, "rise")
rises = rises[(rises > dco_on) & (rises < SLEEP)]
start = None
for begin, finish in zip(rises[:-1], rises[1:]):
    cycle = (time >= begin) & (time <= finish)
    if rf[cycle].max() >= 0.9 * vdd and rf[cycle].min() <= 0.1 * vdd:
        start = finish - dco_on
        break
if start is None:
    raise measure.MeasurementError("the DCO gave no full-swing cycle")
print(f"dco_start_ns = {start * 1e9:.4g}")

# WINDOWS: one toggle, so one window; none on sleep or on the second wake
windows = measure.windows(time, wave["v(xtx.pa_en)"], vdd / 2)
print(f"extra_windows = {len(windows) - 1}")

# IDLE WITH EVERY DRIVE UNIT SELECTED (finding R3)
body = (tx.supplies() + tx.instance(7, 0, 63) + tx.driven("bias_en", []) + tx.driven("dco_en", [])
        + tx.driven("pulse_tgl", []) + tx.driven("bpsk", []) + ".tran 100p 20n 0 1n\n")
idle = sim.run("idle", body, ["i(vsup)"], tx.INCLUDES)
print(f"idle_drv_all_ua = {-measure.average(idle['time'], idle['i(vsup)'], 10e-9, 20e-9) * 1e6:.4g}")
