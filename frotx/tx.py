"""The whole transmitter in a bench: the frotx_tx instance, its antenna and bench-driven controls."""

from frotx import sim

INCLUDES = ["netlist/frotx_tx.spice", "netlist/frotx_antenna.spice", str(sim.STDCELLS)]
EDGE = 100e-12  # bench source edges ahead of the standard-cell buffers


def instance(drv_count, cap_code, bias_code, units=0xFF, name="xtx"):
    """frotx_tx with static codes tied to the rails, driving the antenna model at node pad."""
    pins = " ".join([sim.bits(sim.thermometer(drv_count), 7, "drv"), sim.bits(cap_code, 6, "cap"),
                     sim.bits(bias_code, 6, "code"), sim.bits(units, 8, "unit")])
    return (f"{name} vdd vss pad bias_en dco_en pulse_tgl bpsk {pins} frotx_tx\n"
            "xantenna pad vss frotx_antenna\n")


def supplies():
    return "vsup vdd 0 {vdd}\nvgnd vss 0 0\n"


def driven(name, times, start=0):
    """A control pin from a PWL source through a kit buffer: toggles at TIMES, starting at level START."""
    volts = ("0", "{vdd}")
    if not times:
        return (f"vsrc_{name} src_{name} 0 {volts[start]}\n"
                f"xbuf_{name} src_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_4\n")
    level = start
    points = [f"0 {volts[level]}"]
    for time in times:
        points.append(f"{time - EDGE / 2:.6g} {volts[level]}")
        level = 1 - level
        points.append(f"{time + EDGE / 2:.6g} {volts[level]}")
    return (f"vsrc_{name} src_{name} 0 pwl({' '.join(points)})\n"
            f"xbuf_{name} src_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_4\n")
