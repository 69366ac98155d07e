"""Parameters of the Verilog-A model from the block runs, and the model's figures."""

import numpy as np

from frotx import measure

UNIT_WEIGHTS = (1, 1, 2, 2, 4, 4, 8, 8)   # unit0 to unit7
ALL_WEIGHTS = sum(UNIT_WEIGHTS)


def weight(bits):
    """Sum of the unit weights enabled by the 8-bit code BITS."""
    if not 0 <= bits <= 255:
        raise measure.MeasurementError(f"unit code {bits} is not 8 bits")
    return sum(w for index, w in enumerate(UNIT_WEIGHTS) if bits >> index & 1)


def dco_law(points):
    """g0, gu and cu of f = (g0 + drv*gu) / (1 + cap*cu), least squares over POINTS of (drv, cap, f).

    Multiplied out, f = g0 + drv*gu - f*cap*cu is linear in the three parameters.
    """
    points = np.asarray(points, float)
    if points.ndim != 2 or points.shape[1] != 3 or not np.all(np.isfinite(points)):
        raise measure.MeasurementError("DCO points must be rows of drv, cap and a frequency")
    drv, cap, f = points.T
    if np.any(f <= 0):
        raise measure.MeasurementError("a DCO point has no frequency")
    # solved in GHz, where the three columns are of one size
    ghz = f / 1e9
    system = np.column_stack([np.ones_like(ghz), drv, -ghz * cap])
    if np.linalg.matrix_rank(system) < 3:
        raise measure.MeasurementError("the DCO points do not fix three parameters")
    (g0, gu, cu), *_ = np.linalg.lstsq(system, ghz, rcond=None)
    g0, gu = g0 * 1e9, gu * 1e9
    if not (g0 > 0 and gu >= 0 and cu >= 0):
        raise measure.MeasurementError(f"DCO fit g0 {g0:.4g}, gu {gu:.4g}, cu {cu:.4g} is not physical")
    return float(g0), float(gu), float(cu)


def dco_frequency(law, drv, cap):
    """The model's frequency at a code, from the three parameters of dco_law."""
    g0, gu, cu = law
    return (g0 + drv * gu) / (1 + cap * cu)


def start_delay(time, enable, output, level):
    """Time from ENABLE's first rise to OUTPUT's first rising edge after it."""
    starts = measure.crossings(time, enable, level, "rise")
    if starts.size == 0:
        raise measure.MeasurementError("the enable never rises")
    rises = measure.crossings(time, output, level, "rise")
    rises = rises[rises > starts[0]]
    if rises.size == 0:
        raise measure.MeasurementError("the DCO gives no rising edge after its enable")
    return float(rises[0] - starts[0])


def model_ring(cycles, sharp):
    """The model ring's output over VDD at CYCLES past its start, as model/frotx_dco.va writes it."""
    cycles = np.asarray(cycles, float)
    running = 0.5 * (1 + np.tanh(8 * cycles))
    return 0.5 * running * (1 + np.tanh(sharp * np.sin(2 * np.pi * cycles)) / np.tanh(sharp))


def first_rise(sharp):
    """Cycles from the model ring's start to its first rise through half the supply.

    The ring rests low and rises at once, so the start offset is a small fraction of a cycle. A fit
    of n_start takes f*delay less this offset.
    """
    cycles = np.linspace(-0.5, 1.0, 150001)
    above = model_ring(cycles, sharp) >= 0.5
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise measure.MeasurementError(f"the model ring never rises at sharpness {sharp}")
    return float(cycles[index[0] + 1])


def edge_delays(time, value, level, sources, direction):
    """Delay of each edge of VALUE in DIRECTION from the source time it follows, one a source time."""
    edges = measure.crossings(time, value, level, direction)
    sources = np.asarray(sources, float)
    found = []
    for index, source in enumerate(sources):
        later = edges[edges > source]
        following = sources[index + 1] if index + 1 < sources.size else np.inf
        if later.size == 0 or later[0] >= following:
            raise measure.MeasurementError(f"no {direction} edge follows the source edge at {source:.4g} s")
        found.append(later[0] - source)
    return np.array(found)


def rejection_error(model_db, transistor_db):
    """|model - transistors| in dB, both the worst window of their own run."""
    if model_db is None or transistor_db is None:
        raise measure.MeasurementError("a band rejection is missing")
    return abs(float(model_db) - float(transistor_db))
