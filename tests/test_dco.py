import pytest

from frotx import dco

MHZ = 1e6


def ramp(drv, start_hz, step_hz, caps):
    return {(drv, cap): start_hz - cap * step_hz for cap in caps}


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


# CODE LINES AND TRIM
def test_code_lines_are_read_and_dead_codes_left_out():
    text = "noise\ndco_code 3 10 3.5e9\ndco_code 3 11 3.49e9\ndco_code 0 63 -1\nf = 2\n"
    assert dco.read_codes(text) == {(3, 10): 3.5e9, (3, 11): 3.49e9}


@pytest.mark.parametrize("text", [
    "",
    "dco_code 3 10\n",
    "dco_code 3 ten 3.5e9\n",
    "dco_code 3.5 10 3.5e9\n",
    "dco_code 9 10 3.5e9\n",
    "dco_code 3 10 3.5e9\ndco_code 3 10 3.6e9\n",
])
def test_missing_or_garbled_code_lines_fail(text):
    with pytest.raises(ValueError):
        dco.read_codes(text)


def test_nearest_code_in_both_orders():
    table = {(3, 10): 3.4900e9, (3, 11): 3.4980e9, (4, 40): 3.4700e9}
    assert dco.nearest(table) == (3, 11)
    table = {(3, 10): 3.4980e9, (3, 11): 3.4900e9, (4, 40): 3.5200e9}
    assert dco.nearest(table) == (3, 10)
