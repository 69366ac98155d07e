import numpy as np
import pytest

from frotx import measure, pulses

F0 = 3494.4e6
STEP = 5e-12


def burst(time, start, sign=1, amplitude=0.3, width=2.003e-9, frequency=F0):
    inside = (time >= start) & (time < start + width)
    return sign * amplitude * np.sin(2 * np.pi * frequency * (time - start)) * inside


def train(signs, spacing=8e-9, **options):
    time = np.arange(0, spacing * (len(signs) + 1), STEP)
    value = sum(burst(time, spacing * (k + 0.5), sign, **options) for k, sign in enumerate(signs))
    return time, value


def test_swing_crossings_need_200_mvpp():
    time = np.arange(0, 2e-9, STEP)
    assert pulses.swing_crossings(time, 0.15 * np.sin(2 * np.pi * 2.5e9 * time)) == 9
    assert pulses.swing_crossings(time, 0.09 * np.sin(2 * np.pi * 2.5e9 * time)) == 0


def test_four_pulses_following_the_bits():
    time, value = train([1, -1, 1, -1])
    found, windows = pulses.count(time, value, [1, 0, 1, 0])
    assert found == 4 and len(windows) == 4


def test_wrong_polarity_is_not_a_pulse_in_either_order():
    time, value = train([1, 1, -1, -1])
    assert pulses.count(time, value, [1, 0, 1, 0])[0] == 2
    time, value = train([-1, 1, -1, -1])
    assert pulses.count(time, value, [1, 0, 1, 0])[0] == 3
    time, value = train([-1, -1, 1, 1])
    assert pulses.count(time, value, [1, 0, 1, 0])[0] == 2


def test_common_mode_steps_are_not_pulses():
    time = np.arange(0, 40e-9, STEP)
    value = np.zeros_like(time)
    for k in range(4):
        start = 4e-9 + 8e-9 * k
        value += 0.3 * np.exp(-(time - start) / 150e-12) * (time >= start)
        value -= 0.3 * np.exp(-(time - start - 2e-9) / 150e-12) * (time >= start + 2e-9)
    found, windows = pulses.count(time, value, [1, 0, 1, 0])
    assert found == 0 and len(windows) >= 4


def test_off_channel_tone_is_not_a_pulse():
    time, value = train([1, -1, 1, -1], frequency=2.6e9)
    assert pulses.count(time, value, [1, 0, 1, 0])[0] == 0


def test_small_swing_is_not_a_pulse():
    time, value = train([1, -1, 1, -1], amplitude=0.09)
    assert pulses.count(time, value, [1, 0, 1, 0])[0] == 0


def test_extra_window_is_counted():
    time, value = train([1, -1, 1, -1, 1])
    assert pulses.count(time, value, [1, 0, 1, 0])[0] == 5


def test_garbled_waveform_is_refused():
    with pytest.raises(measure.MeasurementError):
        pulses.count(np.array([0.0, 1.0]), np.array([0.0, np.nan]), [1])


def test_anchors_fix_the_phase_when_first_lobes_differ():
    # each window starts at its trigger plus a delay that differs by most of a period, as a
    # stretched first lobe makes it; aligned on the triggers the polarity still reads right
    time = np.arange(0, 40e-9, STEP)
    triggers = [4e-9 + 8e-9 * k for k in range(4)]
    signs = [1, -1, 1, -1]
    value = np.zeros_like(time)
    for trigger, sign in zip(triggers, signs):
        inside = (time >= trigger) & (time < trigger + 2.003e-9)
        tone = np.sin(2 * np.pi * F0 * (time - triggers[0]))
        value += sign * 0.3 * tone * inside * np.where(time < trigger + (0.2e-9 if sign > 0 else 0.05e-9), 0.2, 1)
    assert pulses.count(time, value, [1, 0, 1, 0], anchors=triggers)[0] == 4


def test_a_window_before_every_anchor_is_refused():
    time, value = train([1, -1])
    with pytest.raises(measure.MeasurementError):
        pulses.count(time, value, [1, 0], anchors=[30e-9])


def test_window_that_does_not_come_to_rest_is_not_a_pulse():
    time, value = train([1, -1, 1, -1])
    value = value + 0.2 * (time > 27e-9)
    found, windows = pulses.count(time, value, [1, 0, 1, 0])
    assert found == 3
    assert not windows[-1]["good"] and np.isnan(windows[-1]["frequency"])


def test_release_step_ahead_of_the_rf_stays_in_the_record():
    time, value = train([1, -1, 1, -1])
    for k in range(4):
        release = 8e-9 * (k + 0.5) - 0.7e-9
        after = time >= release
        value = value + 0.01 * np.exp(-(time - release) / 1e-9) * after
    found, windows = pulses.count(time, value, [1, 0, 1, 0])
    assert found == 4
    assert all(abs(window["frequency"] - F0) < 20e6 for window in windows)


def anchored(signs, missing, spacing=8e-9):
    """A train whose windows in MISSING send nothing, with the trigger edge of every window."""
    time = np.arange(0, spacing * (len(signs) + 1), STEP)
    value = sum(burst(time, spacing * (k + 0.5), sign) for k, sign in enumerate(signs) if k not in missing)
    return time, value, [spacing * (k + 0.5) - 0.5e-9 for k in range(len(signs))]


def test_a_missing_middle_window_shifts_no_later_bit():
    time, value, triggers = anchored([1, -1, 1, -1], missing={1})
    found, windows = pulses.count(time, value, [1, 0, 1, 0], anchors=triggers)
    assert found == 3 and [window["edge"] for window in windows] == [0, 2, 3]
    time, value, triggers = anchored([-1, 1, -1, 1], missing={2})
    assert pulses.count(time, value, [0, 1, 0, 1], anchors=triggers)[0] == 3


def test_a_missing_first_window_leaves_a_later_reference():
    time, value, triggers = anchored([1, -1, 1, -1], missing={0})
    assert pulses.count(time, value, [1, 0, 1, 0], anchors=triggers)[0] == 3
    time, value, triggers = anchored([1, 1, -1, -1], missing={0})
    assert pulses.count(time, value, [1, 1, 0, 0], anchors=triggers)[0] == 3


def test_a_refused_middle_window_shifts_no_later_bit():
    time, value, triggers = anchored([1, -1, 1, -1], missing=set())
    value = value + 0.2 * ((time > 12.3e-9) & (time < 14e-9))
    found, windows = pulses.count(time, value, [1, 0, 1, 0], anchors=triggers)
    assert found == 3 and not windows[1]["good"]
    time, value, triggers = anchored([1, -1, 1, -1], missing=set())
    value = value + 0.2 * ((time > 20.3e-9) & (time < 22e-9))
    found, windows = pulses.count(time, value, [1, 0, 1, 0], anchors=triggers)
    assert found == 3 and not windows[2]["good"]


def test_a_wrong_window_after_a_missing_one_is_still_wrong():
    time, value, triggers = anchored([1, -1, -1, -1], missing={1})
    assert pulses.count(time, value, [1, 0, 1, 0], anchors=triggers)[0] == 2
