"""Ring DCO runs for the benches: frequencies at a list of codes, the trim search and the fine-step figure."""

import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from frotx import measure, sim

DRIVES = 8                  # thermometer counts 0..7 of drv[6:0]
CAPS = 64                   # binary cap[5:0], a higher code is slower
TARGET_HZ = 3494.4e6
BAND_HZ = (3.40e9, 3.60e9)

POWER_UP = 50e-12
EN_RISE = 0.15e-9
SKIP = 2                    # rising edges of out left out while the ring settles
CYCLES = 2                  # whole periods measured after them
FIRST_RISE = 0.8e-9         # out's first rise comes 0.45-0.75 ns after en at every corner
STEP = 4e-12                # largest time step
BATCH = 2                   # DCO instances in one ngspice run
WORKERS = 1                 # one ngspice run at a time: signoff gives a bench one core

runs = itertools.count(1)

SPLITTER = Path(__file__).resolve().parents[1] / "netlist" / "frotx_splitter.spice"

# SPLITTER LOADS
REAL_LOAD = """\
xsp{i} vdd vss o{i} vss vdd so{i} frotx_splitter
cso{i} so{i} vss 300f $ PA core inputs
cwo{i} o{i} vss 4f $ wire load estimate, dco to splitter"""

# Inverter and transmission gate of the splitter's input, each into 10 fF, used until the splitter exists.
STAND_IN_LOAD = """\
xli{i}p li{i} o{i} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xli{i}n li{i} o{i} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlt{i}p lt{i} vss o{i} vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt{i}n lt{i} vdd o{i} vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cli{i} li{i} vss 10f
clt{i} lt{i} vss 10f
cwo{i} o{i} vss 4f $ wire load estimate, dco to splitter"""


class SearchError(RuntimeError):
    """The frequencies do not follow the codes as the search assumes."""


def splitter_load():
    """The real splitter when its netlist exists; it must then be among the bench's cells."""
    if not SPLITTER.exists():
        return STAND_IN_LOAD
    cells = Path(sim.environment("SIGNOFF_NETLIST")).read_text().lower()
    if ".subckt frotx_splitter" not in cells:
        raise sim.SimulationError("netlist/frotx_splitter.spice exists but is not among the bench's cells")
    return REAL_LOAD


def pins(drv, cap):
    return f"{sim.bits(sim.thermometer(drv), 7, 'drv')} {sim.bits(cap, 6, 'cap')}"


def stop_time(lowest_hz, skip=SKIP, cycles=CYCLES):
    return EN_RISE + FIRST_RISE + (skip + cycles + 1) / lowest_hz


def run_batch(name, codes, lowest_hz, skip=SKIP, cycles=CYCLES):
    """One ngspice run of several DCOs, each with its own load, all on one vdd source.

    The run powers up from 0 V with en low (uic) instead of solving an operating point first. With the
    splitter attached, the operating point needed gmin stepping at ff_cold, 6 s of a 14 s run.
    """
    vdd = sim.corner_vdd()
    load = splitter_load()
    lines = [f"vsup vdd 0 pwl(0 0 {POWER_UP} {vdd})", "vgnd vss 0 0",
             f"ven en 0 pwl(0 0 {EN_RISE} 0 {EN_RISE + 20e-12} {vdd})"]
    for index, (drv, cap) in enumerate(codes):
        lines.append(f"xdco{index} vdd vss en {pins(drv, cap)} o{index} frotx_dco")
        lines.append(load.format(i=index))
    lines.append(f".tran 1p {stop_time(lowest_hz, skip, cycles):.4g} 0 {STEP} uic")
    signals = [f"v(o{index})" for index in range(len(codes))]
    wave = sim.run(name, "\n".join(lines), signals)
    result = []
    for signal in signals:
        rises = measure.crossings(wave["time"], wave[signal], vdd / 2, "rise")
        rises = rises[rises > EN_RISE]
        if rises.size < skip + cycles + 1:
            raise measure.MeasurementError(f"{name}: {signal} gave {rises.size} rising edges, "
                                           f"{skip + cycles + 1} needed (code too slow, or dead)")
        result.append(measure.frequency(wave["time"], wave[signal], vdd / 2, start=rises[skip], cycles=cycles))
    return result


def frequencies(codes, lowest_hz=3.0e9, name="dco", batch=BATCH):
    """Frequencies (Hz) of the DCO at CODES, (drv_count, cap_code) pairs, loaded by the splitter.

    LOWEST_HZ, one value or one for each code, sets the transient's length and must not exceed the
    code's frequency. Batches run on two ngspice processes at once.
    """
    codes = [(int(drv), int(cap)) for drv, cap in codes]
    floors = list(lowest_hz) if isinstance(lowest_hz, (list, tuple)) else [lowest_hz] * len(codes)
    jobs = []
    for start in range(0, len(codes), batch):
        jobs.append((f"{name}{next(runs):03d}", codes[start:start + batch], min(floors[start:start + batch])))
    with ThreadPoolExecutor(WORKERS) as pool:
        parts = list(pool.map(lambda job: run_longer_if_short(*job), jobs))
    return [value for part in parts for value in part]


def run_longer_if_short(name, codes, lowest_hz):
    try:
        return run_batch(name, codes, lowest_hz)
    except measure.MeasurementError as error:
        print(f"{error}; running {name} again, twice as long", file=sys.stderr)
        return run_batch(f"{name}_long", codes, lowest_hz / 2)


# CODE SEARCH
SLOPE = 0.0033              # period change of one cap LSB, a first guess for the search only
DRIVE_SLOPE = 0.07          # frequency change of one drive unit, a first guess only
ACCEPT = 0.07               # a drive level whose mid cap code is this close (log) holds the target


class Table:
    """Frequencies of the codes simulated so far. Frequency must rise with drv and fall with cap."""

    def __init__(self, simulate=None, floor_hz=1.2e9):
        self.simulate = simulate or frequencies
        self.floor_hz = floor_hz
        self.values = {}

    def floor(self, code):
        """A lower bound of a code's frequency from the codes already simulated, or a guess from the
        cap range (a quarter below any code of its drive level) when there is none."""
        drv, cap = code
        below = [value for (other_drv, other_cap), value in self.values.items()
                 if other_drv <= drv and other_cap >= cap]
        if below:
            return 0.97 * max(below)
        level = [value for (other_drv, other_cap), value in self.values.items() if other_drv == drv]
        return 0.75 * min(level) if level else self.floor_hz

    def get(self, codes):
        """Frequencies of CODES, simulating those not yet known, the slowest together."""
        missing = sorted((code for code in dict.fromkeys(codes) if code not in self.values), key=self.floor)
        if missing:
            floors = [self.floor(code) for code in missing]
            try:
                found = self.simulate(missing, floors)
            except measure.MeasurementError:
                # a code slower than its guessed floor runs out of edges: run once more, twice as long
                found = self.simulate(missing, [floor / 2 for floor in floors])
            self.values.update(zip(missing, found))
        return [self.values[code] for code in codes]

    def boundary(self, drv, level_hz):
        """(low, high): cap codes with f(low) >= LEVEL_HZ > f(high), found by bisection with an
        interpolated pivot. low is -1 when every cap code is below the level, high is CAPS when none is."""
        for attempt in range(CAPS):
            known = {cap: value for (other, cap), value in self.values.items() if other == drv}
            low = max((cap for cap, value in known.items() if value >= level_hz), default=-1)
            high = min((cap for cap, value in known.items() if value < level_hz), default=CAPS)
            if low > high:
                raise SearchError(f"frequency does not fall with the cap code at drv {drv}")
            if high - low <= 1:
                return low, high
            if attempt >= 8:
                pivot = (low + high) / 2
            elif low >= 0 and high < CAPS:
                period_low, period_high = 1 / known[low], 1 / known[high]
                pivot = low + (1 / level_hz - period_low) / (period_high - period_low) * (high - low)
            elif low >= 0:
                # one side known: overshoot the slope guess so that the next step brackets the level
                pivot = low + 1.5 * math.log(known[low] / level_hz) / SLOPE + 1
            elif high < CAPS:
                pivot = high - 1.5 * math.log(level_hz / known[high]) / SLOPE - 1
            else:
                pivot = (low + high) / 2
            pivot = min(max(round(pivot), low + 1), high - 1)
            self.get([(drv, pivot)])
        raise SearchError(f"no boundary found at drv {drv}")


def nearest_code(target_hz=TARGET_HZ, simulate=None):
    """(drv_count, cap_code, frequency) of the code nearest TARGET_HZ.

    The drive level is searched on f(drv, 32), which rises with drv, until the target lies within 7 %
    of it or between two neighbouring levels. The cap code is then bisected at that level.
    SIMULATE(codes, lowest_hz) returns the frequencies of CODES.
    """
    table = Table(simulate, floor_hz=0.7 * target_hz)
    middle = CAPS // 2
    low, high, drv = -1, DRIVES, 3
    while True:
        value = table.get([(drv, middle)])[0]
        if abs(math.log(value / target_hz)) <= ACCEPT:
            break
        if value < target_hz:
            low = drv
        else:
            high = drv
        if high - low <= 1:
            levels = [level for level in (low, high) if 0 <= level < DRIVES]
            drv = min(levels, key=lambda level: abs(math.log(table.values[(level, middle)] / target_hz)))
            break
        guess = drv + round(math.log(target_hz / value) / DRIVE_SLOPE)
        drv = min(max(guess, low + 1), high - 1)
    tried = set()
    while drv not in tried:
        tried.add(drv)
        below, above = table.boundary(drv, target_hz)
        if below < 0 and drv + 1 < DRIVES:
            drv += 1
        elif above >= CAPS and drv > 0:
            drv -= 1
    best = min(table.values, key=lambda code: (abs(table.values[code] - target_hz), code))
    return best[0], best[1], table.values[best]


def band_table(simulate=None, band=BAND_HZ):
    """Frequencies of the range's ends and of every code in or next to the band.

    The drive levels whose cap range meets the band are bisected first. At each of them the band's
    edges are bisected in the cap code, and every code between them, with one more on either side,
    is then simulated.
    """
    table = Table(simulate)
    low_hz, high_hz = band
    table.get([(0, CAPS - 1)])
    table.get([(DRIVES - 1, 0)])

    def first(condition):
        low, high = -1, DRIVES
        while high - low > 1:
            pivot = (low + high) // 2
            if condition(pivot):
                high = pivot
            else:
                low = pivot
        return high

    reaches_band = first(lambda drv: table.get([(drv, 0)])[0] >= low_hz)
    above_band = first(lambda drv: table.get([(drv, CAPS - 1)])[0] > high_hz)
    for drv in range(reaches_band, above_band):
        top, _ = table.boundary(drv, high_hz)
        _, bottom = table.boundary(drv, low_hz)
        codes = [(drv, cap) for cap in range(max(top, 0), min(bottom, CAPS - 1) + 1)]
        table.get(codes)
    return dict(table.values)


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
