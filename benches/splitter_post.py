import math
import os
import sys
from pathlib import Path

import numpy as np

from frotx import measure

SIGNALS = ["v(in)", "v(xsp.rfb)", "v(xsp.mux)", "v(rf_drv)", "v(pa_en)", "v(bpsk)", "v(pc)", "v(xpa.na)", "v(xpa.nb)", "i(vsplit)"]
DCO_RUN_PER_PULSE = 10e-9   # the DCO runs N+1 sequencer cycles for N pulses
SLEEP_SPAN = 1e-9           # sleep current is averaged over the record's last nanosecond
EDGE_MARGIN = 0.3e-9        # energy of a window runs this long past the drive's last edge
FULL_LOW, FULL_HIGH = 0.1, 0.9  # full swing, in parts of VDD
RAMP = 0.3e-9               # the PA units ramp on over this span after pa_en rises


def read(path, signals=SIGNALS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"] or any(name not in names for name in signals):
        raise measure.MeasurementError(f"{path} holds {names}, not time and {signals}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(names):
        raise measure.MeasurementError(f"{path} holds {data.shape} values, not rows of {len(names)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def wrap(value, period):
    """VALUE moved by whole periods into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def edge_phases(time, reference, drive, level, start, stop, period):
    """(rising, falling) phases of DRIVE's edges in [start, stop] after the last rise of REFERENCE.

    Only the reference's rising edges are used, so a restored duty at the drive is not read as a
    skew against the reference's own falling edges.
    """
    rises = measure.crossings(time, reference, level, "rise")
    phases = []
    for edge in ("rise", "fall"):
        found = measure.crossings(time, drive, level, edge)
        found = found[(found >= start) & (found <= stop)]
        if found.size == 0:
            raise measure.MeasurementError(f"no {edge} of the drive in [{start:.4g}, {stop:.4g}]")
        before = np.searchsorted(rises, found) - 1
        if np.any(before < 0) or np.any(found - rises[np.maximum(before, 0)] > 1.5 * period):
            raise measure.MeasurementError(f"a drive {edge} has no reference rise in the period before it")
        phases.append(found - rises[before])
    return tuple(phases)


def skew(inverting, through, period):
    """Worst |phase of the inverting path less phase of the through path less half a period|.

    Each argument is a (rising, falling) pair of phase arrays from edge_phases, and every pair of
    edges of one direction is compared. A perfect 180 degree flip reads 0.
    """
    if not period > 0:
        raise measure.MeasurementError(f"period {period} is not positive")
    worst = 0.0
    for ours, theirs in zip(inverting, through):
        ours, theirs = np.asarray(ours, float), np.asarray(theirs, float)
        if ours.size == 0 or theirs.size == 0 or not (np.all(np.isfinite(ours)) and np.all(np.isfinite(theirs))):
            raise measure.MeasurementError("a path gave no edges or a phase that is not a number")
        offsets = wrap(ours[:, None] - theirs[None, :] - period / 2, period)
        worst = max(worst, float(np.max(np.abs(offsets))))
    return worst


def signed_skews(inverting, through, period):
    """Mean (rising, falling) lag of the inverting path behind a half-period flip of the through path."""
    return tuple(float(np.mean(wrap(np.mean(ours) - np.asarray(theirs) - period / 2, period)))
                 for ours, theirs in zip(inverting, through))


def common_mode(time, na, nb, start, stop, vdd):
    """Mean of (na + nb) / 2 over [start, stop], in % of VDD."""
    if not stop > start:
        raise measure.MeasurementError(f"no full-amplitude span in [{start:.4g}, {stop:.4g}]")
    return 100 * measure.average(time, (np.asarray(na, float) + np.asarray(nb, float)) / 2, start, stop) / vdd


def farthest_from_half(values):
    """The value farthest from 50 %."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise measure.MeasurementError(f"no common-mode figures to judge in {values}")
    return max(values, key=lambda value: abs(value - 50))


def duty(time, value, start, period, stop, vdd):
    """Mean of VALUE over the whole periods that fit in [start, stop], in % of VDD."""
    cycles = math.floor((stop - start) / period + 1e-9)
    if cycles < 1:
        raise measure.MeasurementError(f"[{start:.4g}, {stop:.4g}] holds no whole period of {period:.4g}")
    return 100 * measure.average(time, value, start, start + cycles * period) / vdd


def windows(wave, vdd):
    """(start, stop, bpsk) of each pa_en window, with bpsk read at its middle."""
    found = []
    for start, stop in measure.windows(wave["time"], wave["v(pa_en)"], vdd / 2):
        middle = (start + stop) / 2
        found.append((start, stop, int(np.interp(middle, wave["time"], wave["v(bpsk)"]) > vdd / 2)))
    if sorted(bpsk for _, _, bpsk in found) != [0, 1]:
        raise measure.MeasurementError(f"pa_en windows {found}: one with bpsk high and one with bpsk low are needed")
    return found


def latency(time, gate, drive, vdd, period, start, stop):
    """Time from gate rising through VDD/2 to the first rise of drive through 90 % of VDD from which
    every period until stop swings through both 10 % and 90 % of VDD.

    The gate is looked for in [start, stop]. A missed or runt cycle after the first full one moves the
    answer past it, and a window with no full swing at all fails.
    """
    opened = measure.crossings(time, gate, vdd / 2, "rise")
    opened = opened[(opened >= start) & (opened <= stop)]
    if opened.size == 0:
        raise measure.MeasurementError(f"the gate does not rise in [{start:.4g}, {stop:.4g}]")
    released = opened[0]
    highs = measure.crossings(time, drive, FULL_HIGH * vdd, "rise")
    highs = highs[(highs > released) & (highs <= stop)]
    lows = measure.crossings(time, drive, FULL_LOW * vdd, "fall")
    if highs.size < 2:
        raise measure.MeasurementError(f"the drive swings to 90 % of VDD {highs.size} times after the gate")
    first = highs.size - 1
    for index in range(highs.size - 2, -1, -1):
        early, late = highs[index], highs[index + 1]
        if late - early > 1.5 * period or not np.any((lows > early) & (lows < late)):
            break
        first = index
    if first == highs.size - 1:
        raise measure.MeasurementError("the drive never completes a full-swing period inside the window")
    return highs[first] - released


def settled(time, drive, vdd, start, stop):
    """Time of the drive's last crossing of VDD/2 in [start, stop], or start if it has none."""
    edges = measure.crossings(time, drive, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    return float(edges[-1]) if edges.size else start


def figures(wave, vdd):
    time, level = wave["time"], vdd / 2
    opened = windows(wave, vdd)
    period = 1 / measure.frequency(time, wave["v(in)"], level, start=opened[0][0], stop=opened[-1][1])
    results, phases, common = {"gate_latency_ps": [], "rfb_duty_pct": []}, {}, {}
    for start, stop, bpsk in opened:
        middle = (start + stop) / 2
        name = "high" if bpsk else "low"
        phases[bpsk] = edge_phases(time, wave["v(in)"], wave["v(rf_drv)"], level, middle, stop, period)
        common[bpsk] = common_mode(time, wave["v(xpa.na)"], wave["v(xpa.nb)"], start + RAMP, stop - period, vdd)
        results[f"pa_cm_{name}_pct"] = [common[bpsk]]
        results[f"drive_duty_{name}_pct"] = [duty(time, wave["v(rf_drv)"], start + RAMP, period, stop - period, vdd)]
        results[f"mux_duty_{name}_pct"] = [duty(time, wave["v(xsp.mux)"], start + RAMP, period, stop - period, vdd)]
        results["gate_latency_ps"].append(
            latency(time, wave["v(pc)"], wave["v(rf_drv)"], vdd, period, start - 1e-9, stop) * 1e12)

        results["rfb_duty_pct"].append(duty(time, wave["v(xsp.rfb)"], start, period, stop, vdd))
    results["pa_cm_pct"] = [farthest_from_half(common.values())]
    results["skew_ps"] = [skew(phases[1], phases[0], period) * 1e12]
    rising, falling = signed_skews(phases[1], phases[0], period)
    results["rise_skew_ps"], results["fall_skew_ps"] = [rising * 1e12], [falling * 1e12]
    results["in_duty_pct"] = [duty(time, wave["v(in)"], opened[0][0], period, opened[-1][1], vdd)]
    results.update(power(wave, vdd, period))
    return results


def power(wave, vdd, period):
    """Splitter energy a pulse, its larger supply charge of the two windows, and its idle current.

    A window runs from its release to just after the drive's last edge. The input stage also runs
    while the gate is low, for as long as the DCO runs, so that power, read once the drive has come to
    rest, is added for the rest of the DCO's time a pulse.
    """
    time, current = wave["time"], wave["i(vsplit)"]
    released = measure.windows(time, wave["v(pc)"], vdd / 2)
    if len(released) != 2:
        raise measure.MeasurementError(f"pc released {len(released)} times, 2 expected")
    (first_start, first_stop), (second_start, second_stop) = released
    second_end = settled(time, wave["v(rf_drv)"], vdd, second_stop, time[-1]) + EDGE_MARGIN
    window_charge = measure.integral(time, current, second_start, second_end)
    gap_start = settled(time, wave["v(rf_drv)"], vdd, first_stop, second_start) + EDGE_MARGIN
    if gap_start >= second_start:
        raise measure.MeasurementError("the drive is still running when the second window opens")
    first_charge = measure.integral(time, current, first_start, gap_start)
    cycles = math.floor((second_start - gap_start) / period)
    if cycles < 1:
        raise measure.MeasurementError("no whole period between the windows to read the running power")
    running = vdd * measure.average(time, current, gap_start, gap_start + cycles * period)
    span = second_end - second_start
    sleep = measure.average(time, current, time[-1] - SLEEP_SPAN, time[-1])
    return {"energy_pj": [(vdd * window_charge + running * max(DCO_RUN_PER_PULSE - span, 0)) * 1e12],
            "window_charge_pc": [max(first_charge, window_charge) * 1e12],
            "running_uw": [running * 1e6], "idle_ua": [sleep * 1e6]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        results = figures(read(Path(folder) / "splitter.dat"), float(vdd))
    except measure.MeasurementError as error:
        print(f"error: splitter: {error}", file=sys.stderr)
        return 1
    for name, values in results.items():
        for value in values:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
