import re
import sys
from pathlib import Path

# ROWS HELD AT THE CROSSINGS: bench, figure, limit kind, limit, unit
ROWS = [("pulse", "band_rej_db", "min", 15.0, "dB"), ("release", "skew_ps", "max", 10.0, "ps")]
POINTS = [f"{process}_temp_{temp}_vdd_{vdd}" for process in ("sf", "fs") for temp in ("-40.0", "85.0")
          for vdd in ("1.71", "1.89")]


def figures(log):
    """name = number lines of a post script's log; a missing log gives none."""
    if not log.is_file():
        return {}
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())
            if re.fullmatch(r"[-+0-9.eE]+", value)}


run = Path(sys.argv[1]) / "spec"
if not run.is_dir():
    sys.exit(f"{run} is missing: run make crossings first")

lines, misses, total = [], 0, 0
for bench, figure, kind, limit, unit in ROWS:
    for point in POINTS:
        found = figures(run / bench / point / "post.log")
        total += 1
        if figure in found:
            value = found[figure]
            met = value >= limit if kind == "min" else value <= limit
            shown = f"{value:.4g} {unit}"
        else:
            met = False
            why = f", {found['unrested_windows']:.0f} of 8 windows not at rest" if "unrested_windows" in found else ""
            shown = f"not measured{why}"
        misses += not met
        bound = f"{'at least' if kind == 'min' else 'at most'} {limit:g} {unit}"
        lines.append(f"| {bench}.{figure} | {point.replace('_', ' ')} | {shown} | {bound} | {'met' if met else 'missed'} |")

print("# Crossings")
print()
print("The pulse and release benches at the skewed process corners sf and fs, each at 1.71 V and 1.89 V,")
print("-40 C and 85 C, with the blocks' schematics and wire loads and the PA core extracted. Written by")
print(f"`scripts/crossings_table.py` from the post logs of `make crossings` ({run}).")
print()
print("| figure | point | value | limit | status |")
print("|---|---|---|---|---|")
print("\n".join(lines))
print()
print(f"{misses} of {total} points missed." if misses else f"All {total} points met.")
