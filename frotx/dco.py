"""DCO frequency table: reading the bench's code lines, the trim code and the fine-step figure."""

import math
import re

DRIVES = 8                  # thermometer counts 0..7 of drv[6:0]
CAPS = 64                   # binary cap[5:0], a higher code is slower
TARGET_HZ = 3494.4e6
BAND_HZ = (3.40e9, 3.60e9)

CODE_LINE = re.compile(r"^dco_code\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_codes(text):
    """Frequencies by (drv_count, cap_code) from the dco_code lines that the deck echoes.

    A code that gave too few edges is echoed as -1 and is left out. A garbled code line, a code
    given twice with different values, or no code line at all raises ValueError.
    """
    table = {}
    for line in text.split("\n"):
        if not line.startswith("dco_code"):
            continue
        match = CODE_LINE.match(line.strip())
        if not match:
            raise ValueError(f"garbled code line: {line!r}")
        try:
            drv, cap, value = float(match[1]), float(match[2]), float(match[3])
        except ValueError:
            raise ValueError(f"garbled code line: {line!r}") from None
        if drv != int(drv) or cap != int(cap):
            raise ValueError(f"code line with a fractional code: {line!r}")
        code = (int(drv), int(cap))
        if value < 0:
            continue
        if code in table and table[code] != value:
            raise ValueError(f"code {code} read twice, {table[code]} and {value}")
        table[code] = value
    check_table(table)
    return table


def nearest(table, target_hz=TARGET_HZ):
    """(drv_count, cap_code) whose frequency is nearest TARGET_HZ; the lower code wins a tie."""
    check_table(table)
    return min(table, key=lambda code: (abs(table[code] - target_hz), code))


# FINE STEP
def check_table(table):
    if not table:
        raise ValueError("no frequencies given")
    for code, value in table.items():
        drv, cap = code
        if not (0 <= drv < DRIVES and 0 <= cap < CAPS):
            raise ValueError(f"code {code} is outside drv 0..{DRIVES - 1}, cap 0..{CAPS - 1}")
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"frequency {value!r} of code {code} is not a positive number")


def cap_steps(table, band=BAND_HZ):
    """Largest |f(drv, c) - f(drv, c+1)| over neighbouring cap codes whose span touches the band."""
    low, high = band
    largest = 0.0
    for (drv, cap), value in table.items():
        following = table.get((drv, cap + 1))
        if following is None:
            continue
        if min(value, following) <= high and max(value, following) >= low:
            largest = max(largest, abs(value - following))
    return largest


def band_gap(table, band=BAND_HZ):
    """Largest gap between neighbouring frequencies of all codes inside the band, its edges counted."""
    low, high = band
    inside = sorted(value for value in table.values() if low <= value <= high)
    points = [low] + inside + [high]
    return max(b - a for a, b in zip(points, points[1:]))


def fine_step(table, band=BAND_HZ):
    """The fine-step figure in Hz: the larger of the cap-code step and the band gap.

    TABLE maps (drv_count, cap_code) to frequency in Hz. A band holding no code gives the band's width.
    """
    check_table(table)
    return max(cap_steps(table, band), band_gap(table, band))
