"""Running ngspice decks from a bench command, inside signoff's run folder."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|could not find a valid modelname|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or gave no data."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff (signoff sim or signoff run)")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def corner_vdd():
    return float(environment("SIGNOFF_VDD"))


def run(name, body, signals, includes=(), header=None):
    """Simulate BODY (sources, instances and one analysis) and return {signal: array} with "time" first.

    The header (models, temperature, vdd) and the leaf cells come from signoff. Includes are project
    files, given relative to the project root, or whole paths.
    """
    header = header or environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    work = folder()
    deck, data, log = work / f"{name}.sp", work / f"{name}.dat", work / f"{name}.log"
    data.unlink(missing_ok=True)
    lines = [f"* {name}", f'.include "{header}"', f'.include "{cells}"']
    lines += [f'.include "{path if Path(path).is_absolute() else ROOT / path}"' for path in includes]
    # KLU takes about two thirds of the CPU time of the default solver on the whole transmitter.
    lines += [body.strip(), ".option klu", ".save " + " ".join(signals), ".control", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {data} " + " ".join(signals), ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = _ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or found or not data.exists():
        why = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({why}); see {log}")
    return read(data, signals)


def read(path, signals):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != len(signals) + 1:
        raise SimulationError(f"{path}: expected {len(signals) + 1} columns of data, found shape {table.shape}")
    out = {"time": table[:, 0]}
    out.update({signal: table[:, index + 1] for index, signal in enumerate(signals)})
    return out


def bits(value, width, prefix):
    """Bus pins written high bit first, as the subcircuits take them: bits(5, 3, 'c') -> 'vdd vss vdd'."""
    if not 0 <= value < (1 << width):
        raise ValueError(f"{prefix} code {value} does not fit {width} bits")
    return " ".join("vdd" if value >> bit & 1 else "vss" for bit in reversed(range(width)))


def thermometer(count, width=7):
    """A thermometer code of COUNT ones, as an integer for bits()."""
    if not 0 <= count <= width:
        raise ValueError(f"thermometer count {count} outside 0..{width}")
    return (1 << count) - 1
