import numpy as np
import pytest

from frotx import measure, pwgen

VDD = 1.8
EDGE = 20e-12


def pulse(time, start, end, high=True):
    """A rail-to-rail pulse with linear 20 ps edges centred on START and END."""
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((time - end) / EDGE + 0.5, 0, 1)
    level = VDD * (rise - fall)
    return level if high else VDD - level


def record(windows, trig_edges, skew=0.0):
    """trig, pa_en, pa_enb, pc, pd for windows given as (trigger, t_on, width, t_off)."""
    time = np.linspace(0, 20e-9, 40001)
    trig = np.zeros_like(time)
    level = 0.0
    for edge in trig_edges:
        step = np.clip((time - edge) / EDGE + 0.5, 0, 1) * VDD
        trig = trig + (step if level == 0 else -step)
        level = VDD - level
    pa_en, pa_enb, pc, pd = (np.zeros_like(time), np.full_like(time, VDD), np.zeros_like(time), np.full_like(time, VDD))
    for trigger, t_on, width, t_off in windows:
        release = trigger + 0.3e-9
        start, end = release + t_on, release + t_on + width
        restore = end + t_off
        pc = pc + pulse(time, release, restore)
        pd = pd - pulse(time, release + skew, restore + skew)
        pa_en = pa_en + pulse(time, start, end)
        pa_enb = pa_enb - pulse(time, start, end)
    return time, trig, pa_en, pa_enb, pc, pd


def test_known_windows_are_measured_for_both_trig_edges():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, 50e-12, 2.0e-9, 70e-12), (10e-9, 40e-12, 1.9e-9, 60e-12)],
                                               [2e-9, 10e-9])
    found = pwgen.windows(time, trig, pa_en, pc, pd, pa_enb, VDD)
    assert [window.edge for window in found] == ["rise", "fall"]
    assert [window.width for window in found] == pytest.approx([2.0e-9, 1.9e-9], abs=2e-12)
    assert [window.t_on for window in found] == pytest.approx([50e-12, 40e-12], abs=2e-12)
    assert [window.t_off for window in found] == pytest.approx([70e-12, 60e-12], abs=2e-12)
    assert found[0].enable_skew == pytest.approx(0, abs=1e-12)


def test_release_and_restore_skew_keep_their_sign():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, 50e-12, 2.0e-9, 70e-12)], [2e-9], skew=8e-12)
    window, = pwgen.windows(time, trig, pa_en, pc, pd, pa_enb, VDD)
    assert window.release_skew == pytest.approx(-8e-12, abs=1e-12)
    assert window.restore_skew == pytest.approx(-8e-12, abs=1e-12)
    assert window.t_on == pytest.approx(42e-12, abs=2e-12)


def test_pa_en_ahead_of_the_release_is_refused():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, -30e-12, 2.0e-9, 70e-12)], [2e-9])
    with pytest.raises(measure.MeasurementError, match="out of order"):
        pwgen.windows(time, trig, pa_en, pc, pd, pa_enb, VDD)


def test_restore_before_pa_en_falls_is_refused():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, 50e-12, 2.0e-9, -40e-12)], [2e-9])
    with pytest.raises(measure.MeasurementError, match="out of order"):
        pwgen.windows(time, trig, pa_en, pc, pd, pa_enb, VDD)


def test_missing_pd_window_is_refused():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, 50e-12, 2.0e-9, 70e-12)], [2e-9])
    with pytest.raises(measure.MeasurementError):
        pwgen.windows(time, trig, pa_en, pc, np.full_like(time, VDD), pa_enb, VDD)


def test_window_with_no_trig_edge_is_refused():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, 50e-12, 2.0e-9, 70e-12)], [])
    with pytest.raises(measure.MeasurementError, match="no trig edge"):
        pwgen.windows(time, trig, pa_en, pc, pd, pa_enb, VDD)


def test_garbled_waveforms_are_refused():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, 50e-12, 2.0e-9, 70e-12)], [2e-9])
    broken = pc.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        pwgen.windows(time, trig, pa_en, broken, pd, pa_enb, VDD)
    with pytest.raises(measure.MeasurementError):
        pwgen.windows(time, trig[:-1], pa_en, pc, pd, pa_enb, VDD)
    with pytest.raises(measure.MeasurementError):
        pwgen.windows(time, trig, pa_en, pc, pd, np.full_like(time, VDD / 2), VDD)


def test_output_not_at_rest_is_refused():
    time, trig, pa_en, pa_enb, pc, pd = record([(2e-9, 50e-12, 2.0e-9, 70e-12)], [2e-9])
    with pytest.raises(measure.MeasurementError, match="rest"):
        pwgen.windows(time, trig, VDD - pa_en, pc, pd, None, VDD)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-9, 20001)
    value = np.where(time < 1e-9, 0.0, 0.7 * (1 - np.exp(-(time - 1e-9) / 0.5e-9)))
    # within 1% of the swing after ln(100) time constants
    assert pwgen.settle_time(time, value, 1e-9, 19e-9) == pytest.approx(0.5e-9 * np.log(100), rel=0.01)
    with pytest.raises(measure.MeasurementError):
        pwgen.settle_time(time, np.zeros_like(time), 1e-9, 19e-9)
