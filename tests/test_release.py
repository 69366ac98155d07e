import numpy as np
import pytest

from frotx import measure, release

VDD = 1.8
CHARGE = 1e-12


def restore_current(time, begin, tau, charge=CHARGE):
    """An exponential restore current of CHARGE from BEGIN with time constant TAU: its centroid is BEGIN + TAU."""
    after = np.clip(time - begin, 0, None)
    return np.where(time > begin, charge / tau * np.exp(-after / tau), 0.0)


def record(restores, stop=12e-9):
    """The last group's enable, pc and the two restore currents of windows ending at END.

    restores holds (end, na_begin, na_tau, nb_begin, nb_tau), begins counted from END. pc rises 1.8 ns
    ahead of each END, so a restore is judged up to the next window's release.
    """
    time = np.linspace(0, stop, 120001)
    enable, pc = np.zeros_like(time), np.zeros_like(time)
    na, nb = np.zeros_like(time), np.zeros_like(time)
    for end, na_begin, na_tau, nb_begin, nb_tau in restores:
        enable += VDD * ((time > end - 1.5e-9) & (time < end))
        pc += VDD * ((time > end - 1.8e-9) & (time < end + 0.12e-9))
        na += restore_current(time, end + na_begin, na_tau)
        nb += restore_current(time, end + nb_begin, nb_tau)
    return time, enable, pc, VDD - pc, na, nb


def restores(time, enable, pc, pd, na, nb):
    return release.restores(time, enable, pc, pc, pd, na, nb, VDD)


def test_centroid_of_a_known_current():
    time = np.linspace(0, 4e-9, 40001)
    charge, mean = release.centroid(time, restore_current(time, 1e-9, 80e-12), 0.5e-9, 4e-9)
    assert charge == pytest.approx(CHARGE, rel=1e-3)
    assert mean == pytest.approx(1.08e-9, abs=0.2e-12)


def test_start_skew_in_both_orders():
    for na_begin, nb_begin in ((0.15e-9, 0.142e-9), (0.142e-9, 0.15e-9)):
        found, = restores(*record([(4e-9, na_begin, 60e-12, nb_begin, 60e-12)]))
        assert found.skew == pytest.approx(na_begin - nb_begin, abs=0.2e-12)
        assert found.na_charge == pytest.approx(CHARGE, rel=1e-3)


def test_rate_difference_in_both_orders():
    for na_tau, nb_tau in ((60e-12, 40e-12), (40e-12, 60e-12)):
        found, = restores(*record([(4e-9, 0.15e-9, na_tau, 0.15e-9, nb_tau)]))
        assert found.skew == pytest.approx(na_tau - nb_tau, abs=0.2e-12)


def test_each_restore_ends_at_the_next_release():
    found = restores(*record([(2e-9, 0.15e-9, 60e-12, 0.15e-9, 60e-12),
                                      (7e-9, 0.15e-9, 60e-12, 0.15e-9, 60e-12)]))
    assert [restore.stop for restore in found] == pytest.approx([5.2e-9, 12e-9], abs=2e-11)


def test_worst_skew_is_found_in_either_order():
    for first, second in ((3e-12, -9e-12), (-9e-12, 3e-12)):
        found = restores(*record([(2e-9, 0.15e-9 + first, 60e-12, 0.15e-9, 60e-12),
                                          (7e-9, 0.15e-9 + second, 60e-12, 0.15e-9, 60e-12)]))
        assert [restore.skew for restore in found] == pytest.approx([first, second], abs=0.2e-12)
        assert release.worst(found) == pytest.approx(-9e-12, abs=0.2e-12)


def test_garbled_or_missing_records_are_refused():
    time, enable, pc, pd, na, nb = record([(4e-9, 0.15e-9, 60e-12, 0.15e-9, 60e-12)])
    broken = na.copy()
    broken[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        release.restores(time, enable, pc, pc, pd, broken, nb, VDD)
    with pytest.raises(measure.MeasurementError):
        release.restores(time, enable, pc, pc, pd, na[:-1], nb, VDD)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        release.restores(time, np.zeros_like(time), pc, pc, pd, na, nb, VDD)
    with pytest.raises(measure.MeasurementError, match="no charge"):
        release.restores(time, enable, pc, pc, pd, na, np.zeros_like(time), VDD)
    with pytest.raises(measure.MeasurementError, match="no restore"):
        release.restores(time, enable, pc, np.full_like(pc, VDD), np.zeros_like(pd), na, nb, VDD)
    with pytest.raises(measure.MeasurementError):
        release.worst([])
