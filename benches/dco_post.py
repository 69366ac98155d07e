import os
import sys
from pathlib import Path

from frotx import dco

ENDS = {"f_min_ghz": (0, dco.CAPS - 1), "f_max_ghz": (dco.DRIVES - 1, 0)}


def figures(table):
    for name, code in ENDS.items():
        if code not in table:
            raise ValueError(f"the range's end {code} was not measured")
    low, high = dco.BAND_HZ
    trim = dco.nearest(table)
    return {
        "f_min_ghz": table[ENDS["f_min_ghz"]] / 1e9,
        "f_max_ghz": table[ENDS["f_max_ghz"]] / 1e9,
        "fine_step_mhz": dco.fine_step(table) / 1e6,
        "cap_step_mhz": dco.cap_steps(table) / 1e6,
        "band_gap_mhz": dco.band_gap(table) / 1e6,
        "trim_drv": trim[0],
        "trim_cap": trim[1],
        "trim_mhz": table[trim] / 1e6,
        "band_codes": sum(low <= value <= high for value in table.values()),
        "simulated_codes": len(table),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        results = figures(dco.read_codes(log.read_text()))
    except (OSError, ValueError) as error:
        print(f"error: dco: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
