"""Leakage of the sequencer's gates, from OpenSTA's power report with no switching activity."""

import argparse
import os
import re
import subprocess
from pathlib import Path

from frotx.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/leakage.tcl"
RTL = ROOT / "rtl/frotx_seq.sv"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# The kit's views at 100 C and at 1.60 or 1.95 V bound the corners' 85 C and 1.71 or 1.89 V.
VIEWS = {
    "tt": "tt_025C_1v80",
    "ss_hot": "ss_100C_1v60",
    "ss_cold": "ss_n40C_1v60",
    "ff_hot": "ff_100C_1v95",
    "ff_cold": "ff_n40C_1v95",
}

TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


def liberty(view):
    """The kit's Liberty file for a corner name or a view name such as ff_100C_1v95."""
    path = LIBRARY / f"sky130_fd_sc_hd__{VIEWS.get(view, view)}.lib"
    if not path.is_file():
        raise MeasurementError(f"no Liberty file {path}")
    return path


def supply(path):
    """The supply of a kit view, from its name (1v95 is 1.95 V)."""
    found = re.search(r"_(\d)v(\d\d)\.lib$", str(path))
    if not found:
        raise MeasurementError(f"no supply in the name {path}")
    return int(found.group(1)) + int(found.group(2)) / 100


def parse(report):
    """Leakage in watts from the Total row of a report_power, which must show no switching."""
    rows = TOTAL.findall(report)
    if len(rows) != 1:
        raise MeasurementError(f"{len(rows)} Total rows in the power report, one expected")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise MeasurementError(f"unreadable Total row {rows[0]}") from None
    if internal or switching:
        raise MeasurementError(f"the power report has activity: internal {internal:g} W, switching {switching:g} W")
    if not 0 < leakage == total:
        raise MeasurementError(f"leakage {leakage:g} W against a total of {total:g} W")
    return leakage


def measure(netlist, view, log=None):
    """Leakage current in uA of a mapped netlist at a kit view."""
    path = liberty(view)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                         env={**os.environ, "LIBERTY": str(path), "NETLIST": str(netlist)})
    if log:
        Path(log).write_text(run.stdout + run.stderr)
    if run.returncode:
        raise MeasurementError(f"sta exited with {run.returncode}: {run.stderr.strip()[-500:]}")
    return parse(run.stdout) / supply(path) * 1e6


def synthesize(folder):
    """A netlist of the sequencer mapped to the typical view, for a bench that has no flow results."""
    netlist = Path(folder) / "frotx_seq_gates.v"
    mapping = liberty("tt")
    script = (f"read_verilog -sv {RTL}; synth -flatten -top frotx_seq; dfflibmap -liberty {mapping} -dont_use *lpflow*; "
              f"abc -liberty {mapping} -dont_use *lpflow* -dont_use *probe*; opt_clean; write_verilog -noattr {netlist}")
    run = subprocess.run(["yosys", "-q", "-l", str(Path(folder) / "yosys.log"), "-p", script],
                         capture_output=True, text=True)
    if run.returncode or not netlist.is_file():
        raise MeasurementError(f"yosys exited with {run.returncode}: {run.stderr.strip()[-500:]}")
    return netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("view", help="a corner name or a kit view such as ff_100C_1v95")
    parser.add_argument("--log", type=Path)
    arguments = parser.parse_args()
    print(f"seq_leak_ua = {measure(arguments.netlist, arguments.view, arguments.log):.4g}")


if __name__ == "__main__":
    main()
