"""Waveform measurements shared by the benches: crossings, frequency, widths, energy."""

import numpy as np


class MeasurementError(ValueError):
    """The waveform does not hold what the measurement needs."""


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be 1-D arrays of one length, at least 2")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="both"):
    """Times where VALUE crosses LEVEL, linearly interpolated. edge: rise, fall or both."""
    time, value = _check(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise ValueError(f"edge must be rise, fall or both, not {edge}")
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    with np.errstate(invalid="ignore", divide="ignore"):
        share = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    return t0 + share * (t1 - t0)


def frequency(time, value, level, start=None, stop=None, cycles=3):
    """Mean frequency from the rising crossings inside [start, stop]; needs CYCLES whole cycles."""
    rises = crossings(time, value, level, "rise")
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if rises.size < cycles + 1:
        raise MeasurementError(f"only {rises.size} rising crossings of {level} V, {cycles + 1} needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def windows(time, value, level):
    """(start, end) of every interval where VALUE is above LEVEL, both ends crossed inside the record."""
    edges = crossings(time, value, level)
    time, value = _check(time, value)
    if value[0] >= level:
        edges = edges[1:]
    pairs = [(edges[index], edges[index + 1]) for index in range(0, edges.size - 1, 2)]
    return pairs


def average(time, value, start, stop):
    """Time average of VALUE over [start, stop], by the trapezoid rule on the record's own points."""
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"average over [{start}, {stop}] leaves the record [{time[0]}, {time[-1]}]")
    return integral(time, value, start, stop) / (stop - start)


def integral(time, value, start, stop):
    """Integral of VALUE over [start, stop], with the ends interpolated."""
    time, value = _check(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"integral over [{start}, {stop}] leaves the record [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def read_record(path):
    """Every vector of a wrdata file written with wr_singlescale and wr_vecnames, by its name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if names[:1] != ["time"] or table.shape[1] != len(names) or table.shape[0] < 2:
        raise MeasurementError(f"{path}: a header of time and {len(names) - 1} vectors over "
                               f"{table.shape[1]} columns and {table.shape[0]} rows")
    return dict(zip(names, table.T))
