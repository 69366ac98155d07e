from frotx import cosim, dco, measure, prbs, pulses, pwgen, sim, tx

N_PULSES = 4
START_EDGE = 1
IDLE = 100e-9

drv, cap, frequency = dco.nearest_code()
code, _ = pwgen.trim_bias()

start_tx = cosim.edge_time(START_EDGE) - cosim.PERIOD / 2
sleep = cosim.edge_time(START_EDGE + N_PULSES + 2)
stop = sleep + IDLE
body = (tx.supplies() + tx.instance(drv, cap, code) + cosim.harness(N_PULSES, START_EDGE)
        + f".tran 100p {stop:.6g} 0 20p\n")
wave = sim.run("burst", body, ["v(pad)", "i(vsup)", "v(bpsk)", "v(busy)", "v(pulse_tgl)"], tx.INCLUDES)
time = wave["time"]

# PULSES AT THE ANTENNA, compared from their trigger edges
half = sim.corner_vdd() / 2
bits = prbs.bits(N_PULSES)
triggers = measure.crossings(time, wave["v(pulse_tgl)"], half)
found, windows = pulses.count(time, wave["v(pad)"], bits, anchors=triggers)
for index, window in enumerate(windows):
    print(f"window{index}: start {window['start'] * 1e9:.3f} ns, {window['crossings']} crossings, "
          f"{window['vpp'] * 1e3:.0f} mVpp, {window['frequency'] / 1e6:.0f} MHz, "
          f"{'pulse' if window['good'] else 'not a pulse'}, polarity {window.get('polarity_ok', '-')}")

# BPSK AS DRIVEN, against the reference PRBS
levels = [int(measure.average(time, wave["v(bpsk)"], cosim.edge_time(START_EDGE + 2 + k) + 0.5e-9,
                              cosim.edge_time(START_EDGE + 2 + k) + 2.0e-9) > half) for k in range(N_PULSES)]
print("bpsk_errors =", sum(level != bit for level, bit in zip(levels, bits)))

# ENERGY AND IDLE CURRENT
busy_falls = measure.crossings(time, wave["v(busy)"], half, "fall")
if busy_falls.size != 1:
    raise measure.MeasurementError(f"busy fell {busy_falls.size} times")
supply = -wave["i(vsup)"] * sim.corner_vdd()
energy = measure.integral(time, supply, start_tx, busy_falls[0] + 2e-9)
idle = -measure.average(time, wave["i(vsup)"], stop - IDLE / 2, stop)
print("pulses =", found)
print("windows =", len(windows))
print("triggers =", len(triggers))
print(f"pulse_energy_pj = {energy / N_PULSES * 1e12:.4g}")
print(f"idle_ua = {idle * 1e6:.4g}")
print(f"trim_drv = {drv}\ntrim_cap = {cap}\ntrim_bias = {code}\ntrim_mhz = {frequency / 1e6:.5g}")
