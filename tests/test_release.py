import numpy as np
import pytest

from frotx import measure, pwgen

VDD = 1.8
TAU = 60e-12


def record(restores, start=0.9, moved=0.0, stop=12e-9):
    """pa_en, na and nb for windows ending at END, each node restored DELAY after END with time constant TAU.

    restores holds (end, na_delay, nb_delay). Both nodes sit at START at pa_en's fall and move together
    by MOVED over the next 50 ps, as PA units that are not yet off make them, until their restore.
    """
    time = np.linspace(0, stop, 60001)
    pa_en = np.zeros_like(time)
    na = np.full_like(time, VDD)
    nb = np.zeros_like(time)
    for end, na_delay, nb_delay in restores:
        opened = time > end - 2e-9
        pa_en = np.where(opened, VDD * np.clip((end - time) / 20e-12 + 0.5, 0, 1), pa_en)
        level = start + moved * np.clip((time - end) / 50e-12, 0, 1)
        held = start + moved
        after_a = time - end - na_delay
        after_b = time - end - nb_delay
        na = np.where(opened, np.where(after_a > 0, VDD - (VDD - held) * np.exp(-np.clip(after_a, 0, None) / TAU), level), na)
        nb = np.where(opened, np.where(after_b > 0, held * np.exp(-np.clip(after_b, 0, None) / TAU), level), nb)
    return time, pa_en, na, nb


def test_known_skew_in_both_orders():
    for na_delay, nb_delay in ((100e-12, 92e-12), (92e-12, 100e-12)):
        time, pa_en, na, nb = record([(4e-9, na_delay, nb_delay)])
        restore, = pwgen.release_skew(time, pa_en, na, nb, VDD)
        halfway = TAU * np.log(2)
        assert restore.na_delay == pytest.approx(na_delay + halfway, abs=1e-12)
        assert restore.nb_delay == pytest.approx(nb_delay + halfway, abs=1e-12)
        assert restore.skew == pytest.approx(na_delay - nb_delay, abs=0.5e-12)


def test_worst_window_is_found_in_either_order():
    for first, second in ((3e-12, -9e-12), (-9e-12, 3e-12)):
        time, pa_en, na, nb = record([(4e-9, 100e-12 + first, 100e-12), (9e-9, 100e-12 + second, 100e-12)])
        skews = [restore.skew for restore in pwgen.release_skew(time, pa_en, na, nb, VDD)]
        assert skews == pytest.approx([first, second], abs=0.5e-12)
        assert max(abs(skew) for skew in skews) == pytest.approx(9e-12, abs=0.5e-12)


def test_start_value_does_not_move_the_halfway_time():
    for start in (0.5, 1.3):
        time, pa_en, na, nb = record([(4e-9, 100e-12, 100e-12)], start=start)
        restore, = pwgen.release_skew(time, pa_en, na, nb, VDD)
        assert restore.skew == pytest.approx(0, abs=0.5e-12)


def test_origin_takes_the_value_at_the_restore():
    time, pa_en, na, nb = record([(4e-9, 150e-12, 150e-12)], moved=0.3)
    moved, = pwgen.release_skew(time, pa_en, na, nb, VDD)
    assert abs(moved.skew) > 20e-12
    held, = pwgen.release_skew(time, pa_en, na, nb, VDD, origins=[4.1e-9])
    assert held.skew == pytest.approx(0, abs=0.5e-12)


def test_garbled_records_are_refused():
    time, pa_en, na, nb = record([(4e-9, 100e-12, 100e-12)])
    broken = na.copy()
    broken[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        pwgen.release_skew(time, pa_en, broken, nb, VDD)
    with pytest.raises(measure.MeasurementError):
        pwgen.release_skew(time, pa_en, na[:-1], nb, VDD)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        pwgen.release_skew(time, np.zeros_like(time), na, nb, VDD)
    with pytest.raises(measure.MeasurementError, match="record ends"):
        cut = time < 4.5e-9
        pwgen.release_skew(time[cut], pa_en[cut], na[cut], nb[cut], VDD)
    with pytest.raises(measure.MeasurementError):
        pwgen.release_skew(time, pa_en, na, np.full_like(time, 0.9), VDD)
    with pytest.raises(measure.MeasurementError, match="origins"):
        pwgen.release_skew(time, pa_en, na, nb, VDD, origins=[4.1e-9, 5e-9])
