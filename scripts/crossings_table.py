import csv
import sys
from pathlib import Path

# ROWS HELD AT THE CROSSINGS, with the specification's limits
LIMITS = {"band_rejection": ("min", 15.0, "dB"), "crossing_release": ("max", 10.0, "ps")}

run = Path(sys.argv[1])
source = run / "spec" / "values.csv"
try:
    with open(source) as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] in LIMITS]
except OSError as error:
    sys.exit(f"{source}: {error}")
if not rows:
    sys.exit(f"{source} holds no band_rejection or crossing_release value")

print("# Crossings")
print()
print("The pulse and release benches at the skewed process corners sf and fs, each at 1.71 V and 1.89 V,")
print(f"-40 C and 85 C, from the schematic with wire loads. Written by `scripts/crossings_table.py` from")
print(f"`make crossings` ({run}/spec/values.csv).")
print()
print("| row | point | value | limit | status |")
print("|---|---|---|---|---|")
misses = 0
for row in sorted(rows, key=lambda row: (row["row"], row["where"])):
    kind, limit, unit = LIMITS[row["row"]]
    try:
        value = float(row["value"])
        met = value >= limit if kind == "min" else value <= limit
        shown = f"{value:.4g} {unit}"
    except ValueError:
        met, shown = False, f"not measured ({row['value']})"
    misses += not met
    bound = f"{'at least' if kind == 'min' else 'at most'} {limit:g} {unit}"
    print(f"| {row['row']} | {row['where']} | {shown} | {bound} | {'met' if met else 'missed'} |")
print()
print(f"{misses} of {len(rows)} points missed." if misses else f"All {len(rows)} points met.")
