"""PRBS7 (x^7 + x^6 + 1) as the sequencer steps it, one bit a pulse."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RTL = ROOT / "rtl/frotx_seq.sv"


def seed(path=RTL):
    """The reset seed, read from the RTL so that it is written once."""
    found = re.search(r"parameter\s+logic\s*\[6:0\]\s*SEED\s*=\s*7'h([0-9a-fA-F]+)", path.read_text())
    if not found:
        raise ValueError(f"no 7-bit SEED parameter in {path}")
    value = int(found.group(1), 16)
    if not 0 < value < 128:
        raise ValueError(f"seed {value:#x} is not a nonzero 7-bit value")
    return value


def bits(count, state=None):
    """The first COUNT bits that bpsk takes in a burst."""
    state = seed() if state is None else state
    out = []
    for _ in range(count):
        out.append(state >> 6 & 1)
        state = (state << 1 & 0x7F) | ((state >> 6 ^ state >> 5) & 1)
    return out
