import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from frotx import measure

spec = importlib.util.spec_from_file_location("splitter_post", Path(__file__).resolve().parents[1] / "benches" / "splitter_post.py")
splitter_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(splitter_post)

PERIOD = 286e-12
VDD = 1.8


def square(time, delay, duty=0.5):
    return np.where(((time - delay) % PERIOD) < duty * PERIOD, VDD, 0.0)


def record(delay_rise, delay_fall, inverting, step=0.5e-12):
    """An input square wave and an output whose rising and falling edges lag by the given delays."""
    time = np.arange(0, 20 * PERIOD, step)
    source = square(time, 0.0)
    drive = np.zeros_like(time)
    start = PERIOD / 2 if inverting else 0.0
    for period in range(-2, 22):
        up = period * PERIOD + start + delay_rise
        down = period * PERIOD + start + PERIOD / 2 + delay_fall
        drive[(time >= up) & (time < down)] = VDD
    return time, source, drive


def phases(rise, fall, inverting):
    time, source, drive = record(rise, fall, inverting)
    return splitter_post.edge_phases(time, source, drive, VDD / 2, 5 * PERIOD, 15 * PERIOD, PERIOD)


# SKEW
def test_equal_paths_read_zero():
    inverting = phases(150e-12, 150e-12, True)
    through = phases(150e-12, 150e-12, False)
    assert splitter_post.skew(inverting, through, PERIOD) == pytest.approx(0, abs=1.5e-12)


@pytest.mark.parametrize("late", [6e-12, -6e-12])
def test_a_late_inverting_path_reads_its_delay_either_way(late):
    inverting = phases(150e-12 + late, 150e-12 + late, True)
    through = phases(150e-12, 150e-12, False)
    assert splitter_post.skew(inverting, through, PERIOD) == pytest.approx(6e-12, abs=1.5e-12)
    rising, falling = splitter_post.signed_skews(inverting, through, PERIOD)
    assert rising == pytest.approx(late, abs=1.5e-12) and falling == pytest.approx(late, abs=1.5e-12)


@pytest.mark.parametrize("rise, fall", [(158e-12, 150e-12), (150e-12, 158e-12)])
def test_worst_edge_direction_is_taken_in_both_orders(rise, fall):
    inverting = phases(rise, fall, True)
    through = phases(150e-12, 150e-12, False)
    assert splitter_post.skew(inverting, through, PERIOD) == pytest.approx(8e-12, abs=1.5e-12)


def test_a_delay_past_one_period_is_not_a_skew():
    inverting = phases(150e-12 + PERIOD, 150e-12 + PERIOD, True)
    through = phases(150e-12, 150e-12, False)
    assert splitter_post.skew(inverting, through, PERIOD) == pytest.approx(0, abs=1.5e-12)


def test_the_input_duty_is_not_read_as_skew():
    """Both outputs at 50 % from a 45 % input: a half-period flip that reads 0."""
    time = np.arange(0, 20 * PERIOD, 0.5e-12)
    source = square(time, 0.0, 0.45)
    through = square(time, 150e-12)
    inverting = square(time, 150e-12 + PERIOD / 2)
    found = [splitter_post.edge_phases(time, source, drive, VDD / 2, 5 * PERIOD, 15 * PERIOD, PERIOD)
             for drive in (inverting, through)]
    assert splitter_post.skew(*found, PERIOD) == pytest.approx(0, abs=1.5e-12)


def test_no_output_edges_fail():
    time, source, _ = record(150e-12, 150e-12, False)
    with pytest.raises(measure.MeasurementError):
        splitter_post.edge_phases(time, source, np.zeros_like(time), VDD / 2, 5 * PERIOD, 15 * PERIOD, PERIOD)


def test_a_stopped_reference_fails():
    time, source, drive = record(150e-12, 150e-12, False)
    source[time > 3 * PERIOD] = 0.0
    with pytest.raises(measure.MeasurementError):
        splitter_post.edge_phases(time, source, drive, VDD / 2, 5 * PERIOD, 15 * PERIOD, PERIOD)


# COMMON MODE
@pytest.mark.parametrize("low, high", [(0.3, 0.5), (0.5, 0.3)])
def test_common_mode_is_the_mean_of_the_pair(low, high):
    """na and nb as square waves of unequal duty: the mean of both, not of either."""
    time = np.arange(0, 20 * PERIOD, 0.5e-12)
    na, nb = square(time, 0.0, low), square(time, 40e-12, high)
    found = splitter_post.common_mode(time, na, nb, 2 * PERIOD, 12 * PERIOD, VDD)
    assert found == pytest.approx(100 * (low + high) / 2, abs=0.3)


def test_common_mode_needs_a_span():
    time = np.arange(0, 20 * PERIOD, 0.5e-12)
    with pytest.raises(measure.MeasurementError):
        splitter_post.common_mode(time, square(time, 0.0), square(time, 0.0), 5 * PERIOD, 5 * PERIOD, VDD)


@pytest.mark.parametrize("values, worst", [([47.0, 51.0], 47.0), ([51.0, 47.0], 47.0), ([49.0, 53.5], 53.5),
                                           ([53.5, 49.0], 53.5)])
def test_the_polarity_farther_from_half_is_taken(values, worst):
    assert splitter_post.farthest_from_half(values) == worst


def test_no_or_broken_common_mode_fails():
    with pytest.raises(measure.MeasurementError):
        splitter_post.farthest_from_half([])
    with pytest.raises(measure.MeasurementError):
        splitter_post.farthest_from_half([50.0, math.nan])


# DUTY
@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_duty_of_a_square_wave(duty):
    time = np.arange(0, 20 * PERIOD, 0.5e-12)
    value = square(time, 0.0, duty)
    assert splitter_post.duty(time, value, 3 * PERIOD, PERIOD, 6.5 * PERIOD, VDD) == pytest.approx(100 * duty, abs=0.3)


def test_duty_needs_a_whole_period():
    time = np.arange(0, 20 * PERIOD, 0.5e-12)
    with pytest.raises(measure.MeasurementError):
        splitter_post.duty(time, square(time, 0.0), 3 * PERIOD, PERIOD, 3.5 * PERIOD, VDD)


# GATE LATENCY
def gated(release, first_full, runt=None, step=0.5e-12):
    """A gate rising at release and a drive that runs at full swing from first_full, with an optional
    runt pulse (its start and its peak in parts of VDD) before it."""
    time = np.arange(0, 30 * PERIOD, step)
    gate = np.clip((time - release) / 20e-12 + 0.5, 0, 1) * VDD
    drive = np.where((time >= first_full) & (((time - first_full) % PERIOD) < PERIOD / 2), VDD, 0.0)
    if runt is not None:
        start, peak = runt
        drive[(time >= start) & (time < start + PERIOD / 4)] = peak * VDD
    return time, gate, drive


@pytest.mark.parametrize("delay", [300e-12, 600e-12])
def test_latency_of_a_clean_start(delay):
    time, gate, drive = gated(2e-9, 2e-9 + delay)
    found = splitter_post.latency(time, gate, drive, VDD, PERIOD, 1e-9, 7e-9)
    assert found == pytest.approx(delay, abs=2e-12)


def test_a_runt_before_the_first_full_cycle_is_not_counted():
    time, gate, drive = gated(2e-9, 2e-9 + 500e-12, runt=(2e-9 + 200e-12, 0.7))
    found = splitter_post.latency(time, gate, drive, VDD, PERIOD, 1e-9, 7e-9)
    assert found == pytest.approx(500e-12, abs=2e-12)


def test_a_missed_cycle_moves_the_latency_past_it():
    time, gate, drive = gated(2e-9, 2e-9 + 300e-12)
    gap = (time >= 2e-9 + 300e-12 + 2 * PERIOD) & (time < 2e-9 + 300e-12 + 3 * PERIOD)
    drive[gap] = 0.0
    found = splitter_post.latency(time, gate, drive, VDD, PERIOD, 1e-9, 7e-9)
    assert found == pytest.approx(300e-12 + 3 * PERIOD, abs=2e-12)


def test_no_full_swing_or_no_gate_fails():
    time, gate, drive = gated(2e-9, 2e-9 + 300e-12)
    with pytest.raises(measure.MeasurementError):
        splitter_post.latency(time, gate, 0.6 * drive, VDD, PERIOD, 1e-9, 7e-9)
    with pytest.raises(measure.MeasurementError):
        splitter_post.latency(time, np.zeros_like(gate), drive, VDD, PERIOD, 1e-9, 7e-9)


def test_settled_takes_the_last_edge_inside_its_span():
    time, _, drive = gated(2e-9, 2e-9 + 300e-12)
    drive[time > 4e-9] = 0.0
    last = splitter_post.settled(time, drive, VDD, 3e-9, 8e-9)
    assert 4e-9 - PERIOD / 2 - 1e-12 <= last <= 4e-9 + 1e-12
    assert splitter_post.settled(time, drive, VDD, 5e-9, 8e-9) == 5e-9


# FILE
def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        splitter_post.read(tmp_path / "splitter.dat")
    (tmp_path / "splitter.dat").write_text("time v(in)\n0 1\n")
    with pytest.raises(measure.MeasurementError):
        splitter_post.read(tmp_path / "splitter.dat")
    names = " ".join(["time"] + splitter_post.SIGNALS)
    rows = "\n".join(" ".join(["1e-12"] + ["x"] * len(splitter_post.SIGNALS)) for _ in range(200))
    (tmp_path / "splitter.dat").write_text(names + "\n" + rows + "\n")
    with pytest.raises(measure.MeasurementError):
        splitter_post.read(tmp_path / "splitter.dat")
