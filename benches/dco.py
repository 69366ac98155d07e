import resource
import sys

from frotx import dco, measure, sim


def main():
    try:
        table = dco.band_table()
    except (sim.SimulationError, measure.MeasurementError, dco.SearchError) as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1

    with open(sim.folder() / "dco_codes.csv", "w") as out:
        out.write("drv,cap,f_hz\n")
        out.writelines(f"{drv},{cap},{table[drv, cap]:.7e}\n" for drv, cap in sorted(table))

    low, high = dco.BAND_HZ
    trim = min(table, key=lambda code: (abs(table[code] - dco.TARGET_HZ), code))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"f_min_ghz = {min(table.values()) / 1e9:.4f}")
    print(f"f_max_ghz = {max(table.values()) / 1e9:.4f}")
    print(f"fine_step_mhz = {dco.fine_step(table) / 1e6:.2f}")
    print(f"cap_step_mhz = {dco.cap_steps(table) / 1e6:.2f}")
    print(f"band_gap_mhz = {dco.band_gap(table) / 1e6:.2f}")
    print(f"trim_drv = {trim[0]}")
    print(f"trim_cap = {trim[1]}")
    print(f"trim_mhz = {table[trim] / 1e6:.2f}")
    print(f"band_codes = {sum(low <= value <= high for value in table.values())}")
    print(f"simulated_codes = {len(table)}")
    print(f"ngspice_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
