import argparse
import resource
import sys

from frotx import dco, measure, sim

IDLE_CODES = [(7, 63), (4, 32)]     # drv all ones, and a mid code
SLEEP_AT = 2e-9


def sweep():
    codes = [(drv, cap) for drv in range(dco.DRIVES) for cap in range(dco.CAPS)]
    search = dco.Table()
    search.get([(0, dco.CAPS - 1)])
    search.get([(drv, dco.CAPS - 1) for drv in range(1, dco.DRIVES)])
    values = search.get(codes)
    table = dict(zip(codes, values))
    with open(sim.folder() / "dco_sweep.csv", "w") as out:
        out.write("drv,cap,f_hz\n")
        out.writelines(f"{drv},{cap},{table[drv, cap]:.7e}\n" for drv, cap in codes)
    slower = sum(table[drv, cap + 1] > table[drv, cap] for drv in range(dco.DRIVES) for cap in range(dco.CAPS - 1))
    weaker = sum(table[drv + 1, cap] < table[drv, cap] for drv in range(dco.DRIVES - 1) for cap in range(dco.CAPS))
    print(f"sweep_f_min_ghz = {min(values) / 1e9:.4f}")
    print(f"sweep_f_max_ghz = {max(values) / 1e9:.4f}")
    print(f"sweep_fine_step_mhz = {dco.fine_step(table) / 1e6:.2f}")
    print(f"sweep_cap_reversals = {slower}")
    print(f"sweep_drive_reversals = {weaker}")


def own_supply(index, drv, cap, vdd):
    """A DCO on its own supply, so that its current can be read; its load stays on vdd."""
    return (f"vdco{index} vdd dco{index} 0\n"
            f"xdco{index} dco{index} vss en {dco.pins(drv, cap)} o{index} frotx_dco\n"
            + dco.splitter_load().format(i=index))


def running(trim):
    """Supply power at the trim code, and the start time at the trim code and the lowest code."""
    vdd = sim.corner_vdd()
    codes = [trim, (0, dco.CAPS - 1)]
    body = [f"vsup vdd 0 {vdd}", "vgnd vss 0 0", f"ven en 0 pwl(0 0 {dco.EN_RISE} 0 {dco.EN_RISE + 20e-12} {vdd})"]
    body += [own_supply(index, *code, vdd) for index, code in enumerate(codes)]
    body.append(f".tran 1p 6n 0 {dco.STEP}")
    signals = ["v(o0)", "v(o1)", "i(vdco0)"]
    wave = sim.run("running", "\n".join(body), signals)
    time = wave["time"]
    rises = measure.crossings(time, wave["v(o0)"], vdd / 2, "rise")
    start, stop = rises[3], rises[-1]
    print(f"power_mw = {measure.average(time, wave['i(vdco0)'], start, stop) * vdd * 1e3:.3f}")
    print(f"power_mhz = {(rises.size - 4) / (stop - start) / 1e6:.1f}")
    for index, name in enumerate(("start_trim_ns", "start_slow_ns")):
        print(f"{name} = {first_cycle(time, wave[f'v(o{index})'], vdd) * 1e9:.3f}")


def first_cycle(time, value, vdd):
    """From en's midpoint to the end of the first cycle that swings below 10 % and above 90 % of vdd."""
    en = dco.EN_RISE + 10e-12
    lows = measure.crossings(time, value, 0.1 * vdd, "fall")
    highs = measure.crossings(time, value, 0.9 * vdd, "rise")
    lows, highs = lows[lows > en], highs[highs > en]
    if lows.size == 0:
        raise measure.MeasurementError("out never falls below 10 % of vdd")
    later = highs[highs > lows[0]]
    if later.size == 0:
        raise measure.MeasurementError("out never rises above 90 % of vdd after its first fall")
    return later[0] - en


def idle():
    """Supply current of the DCO after en falls, from a transient, at drv all ones and at a mid code."""
    vdd = sim.corner_vdd()
    body = [f"vsup vdd 0 {vdd}", "vgnd vss 0 0",
            f"ven en 0 pwl(0 0 {dco.EN_RISE} 0 {dco.EN_RISE + 20e-12} {vdd} {SLEEP_AT} {vdd} {SLEEP_AT + 20e-12} 0)"]
    body += [own_supply(index, *code, vdd) for index, code in enumerate(IDLE_CODES)]
    body.append(f".tran 10p 14n 0 20p")
    signals = [f"i(vdco{index})" for index in range(len(IDLE_CODES))]
    wave = sim.run("idle", "\n".join(body), signals)
    for index, (drv, cap) in enumerate(IDLE_CODES):
        current = measure.average(wave["time"], wave[signals[index]], 10e-9, 14e-9)
        print(f"idle_ua_drv{drv}_cap{cap} = {current * 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-sweep", action="store_true", help="power, start and idle only")
    options = parser.parse_args()
    try:
        if not options.no_sweep:
            sweep()
        drv, cap, value = dco.nearest_code()
        print(f"trim_drv = {drv}\ntrim_cap = {cap}\ntrim_mhz = {value / 1e6:.2f}")
        running((drv, cap))
        idle()
    except (sim.SimulationError, measure.MeasurementError, dco.SearchError) as error:
        print(f"dco_sweep: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
