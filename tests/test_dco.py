import math

import pytest

from frotx import dco, measure

MHZ = 1e6


def ramp(drv, start_hz, step_hz, caps):
    return {(drv, cap): start_hz - cap * step_hz for cap in caps}


def model(base_hz, base=9.0, slope=0.0035):
    return lambda drv, cap: base_hz * (base + drv) / base / (1 + cap * slope)


def simulator(frequency, log=None):
    def simulate(codes, lowest_hz):
        if log is not None:
            log.extend(codes)
        values = [frequency(*code) for code in codes]
        if any(value < floor for value, floor in zip(values, lowest_hz)):
            raise measure.MeasurementError("transient too short for a code it was asked for")
        return values
    return simulate


def full_table(frequency):
    return {(drv, cap): frequency(drv, cap) for drv in range(dco.DRIVES) for cap in range(dco.CAPS)}


# FINE STEP
def test_fine_step_of_an_even_ramp():
    table = ramp(3, 3.605e9, 10 * MHZ, range(0, 22))
    assert dco.fine_step(table) / MHZ == pytest.approx(10.0)


def test_gap_between_drive_codes_fails():
    table = ramp(3, 3.62e9, 10 * MHZ, range(0, 8))
    table.update(ramp(4, 3.50e9, 10 * MHZ, range(0, 12)))
    assert dco.fine_step(table) / MHZ == pytest.approx(50.0)


def test_band_edges_are_counted():
    table = ramp(3, 3.60e9, 10 * MHZ, range(0, 16))
    assert min(table.values()) == pytest.approx(3.45e9)
    assert dco.fine_step(table) / MHZ == pytest.approx(50.0)
    assert dco.band_gap(table) / MHZ == pytest.approx(50.0)


@pytest.mark.parametrize("where", [1, 17])
def test_largest_cap_step_is_found_wherever_it_is(where):
    table = ramp(2, 3.61e9, 10 * MHZ, range(0, 23))
    for cap in range(where + 1, 23):
        table[(2, cap)] -= 14 * MHZ
    assert dco.cap_steps(table) / MHZ == pytest.approx(24.0)
    assert dco.fine_step(table) / MHZ == pytest.approx(24.0)


def test_a_step_up_counts_like_a_step_down():
    table = ramp(2, 3.61e9, 10 * MHZ, range(0, 23))
    table[(2, 9)] += 25 * MHZ
    assert dco.cap_steps(table) / MHZ == pytest.approx(35.0)


def test_a_step_across_the_whole_band_counts():
    table = {(5, 10): 3.62e9, (5, 11): 3.38e9, (6, 0): 3.70e9}
    assert dco.cap_steps(table) / MHZ == pytest.approx(240.0)
    assert dco.fine_step(table) / MHZ == pytest.approx(240.0)


def test_steps_outside_the_band_are_ignored():
    table = ramp(3, 3.605e9, 10 * MHZ, range(0, 22))
    table.update({(0, 0): 3.0e9, (0, 1): 2.9e9, (7, 0): 4.5e9, (7, 1): 4.3e9})
    assert dco.fine_step(table) / MHZ == pytest.approx(10.0)


def test_no_code_in_the_band_fails_with_the_band_width():
    table = {(0, 63): 3.1e9, (0, 62): 3.11e9, (7, 0): 3.35e9}
    assert dco.fine_step(table) / MHZ == pytest.approx(200.0)


@pytest.mark.parametrize("table", [
    {},
    {(3, 10): float("nan")},
    {(3, 10): -3.5e9},
    {(3, 10): "3.5e9"},
    {(8, 10): 3.5e9},
    {(3, 64): 3.5e9},
])
def test_empty_or_garbled_table_is_refused(table):
    with pytest.raises(ValueError):
        dco.fine_step(table)


# CODE SEARCH
@pytest.mark.parametrize("base_hz", [2.2e9, 2.6e9, 3.0e9, 3.4e9])
def test_nearest_code_on_a_monotonic_table(base_hz):
    frequency = model(base_hz)
    asked = []
    drv, cap, value = dco.nearest_code(simulate=simulator(frequency, asked))
    assert value == frequency(drv, cap)
    best_at_level = min(abs(frequency(drv, other) - dco.TARGET_HZ) for other in range(dco.CAPS))
    assert abs(value - dco.TARGET_HZ) == pytest.approx(best_at_level)
    assert abs(value - dco.TARGET_HZ) < 8 * MHZ
    assert len(asked) <= 12


def test_nearest_code_finds_a_target_off_the_slope_guess():
    frequency = model(2.6e9, base=5.0, slope=0.008)
    drv, cap, value = dco.nearest_code(simulate=simulator(frequency))
    best = min(abs(f - dco.TARGET_HZ) for f in full_table(frequency).values())
    assert abs(value - dco.TARGET_HZ) < best + 30 * MHZ


def test_nearest_code_beyond_the_range_gives_the_end_code():
    frequency = model(1.5e9)
    assert dco.nearest_code(simulate=simulator(frequency))[:2] == (dco.DRIVES - 1, 0)


@pytest.mark.parametrize("base_hz", [2.3e9, 2.9e9, 3.3e9])
def test_band_table_matches_the_full_table(base_hz):
    frequency = model(base_hz)
    asked = []
    table = dco.band_table(simulate=simulator(frequency, asked))
    full = full_table(frequency)
    assert dco.fine_step(table) == pytest.approx(dco.fine_step(full))
    assert min(table.values()) == min(full.values())
    assert max(table.values()) == max(full.values())
    assert len(asked) < len(full) / 4


def test_a_code_that_speeds_up_inside_the_band_fails_the_row():
    def frequency(drv, cap):
        return model(2.9e9)(drv, cap) * (1.05 if cap in (20, 21) else 1.0)
    assert dco.fine_step(dco.band_table(simulate=simulator(frequency))) > 100 * MHZ


def test_search_refuses_a_cap_code_that_speeds_up():
    table = dco.Table(simulator(model(3.0e9)))
    table.values.update({(2, 10): 3.45e9, (2, 30): 3.55e9})
    with pytest.raises(dco.SearchError):
        table.boundary(2, 3.5e9)
