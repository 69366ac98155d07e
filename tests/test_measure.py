import numpy as np
import pytest

from frotx import measure


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([2.75])
    assert measure.crossings(time, value, 0.5) == pytest.approx([0.25, 2.75])


def test_frequency_of_a_sine_catches_a_factor_of_two():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 3.4944e9 * time)
    assert measure.frequency(time, value, 0.9) == pytest.approx(3.4944e9, rel=1e-4)


def test_frequency_needs_whole_cycles():
    time = np.linspace(0, 1e-9, 1001)
    value = np.sin(2 * np.pi * 1.5e9 * time)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, value, 0.0)


def test_windows_give_width_of_each_pulse():
    time = np.linspace(0, 10, 10001)
    value = ((time > 1) & (time < 3)) * 1.0 + ((time > 5) & (time < 8.5)) * 1.0
    widths = [end - start for start, end in measure.windows(time, value, 0.5)]
    assert widths == pytest.approx([2.0, 3.5], abs=2e-3)


def test_windows_skip_a_pulse_cut_by_the_record_start():
    time = np.linspace(0, 10, 10001)
    value = (time < 2) * 1.0 + ((time > 4) & (time < 5)) * 1.0
    assert [round(end - start, 2) for start, end in measure.windows(time, value, 0.5)] == [1.0]


def test_integral_and_average_of_a_ramp():
    time = np.linspace(0, 4, 5)
    value = time * 2
    assert measure.integral(time, value, 1.0, 3.0) == pytest.approx(8.0)
    assert measure.average(time, value, 0.5, 2.5) == pytest.approx(3.0)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0], [1]),
])
def test_garbled_waveform_is_refused(time, value):
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, value, 0.5)


def test_average_outside_record_is_refused():
    with pytest.raises(measure.MeasurementError):
        measure.average([0, 1, 2], [1, 1, 1], 1, 3)
