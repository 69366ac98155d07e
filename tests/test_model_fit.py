import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from frotx import measure, model_fit


def square(time, period, delay=0.0, vdd=1.8):
    return vdd * (np.sin(2 * np.pi * (time - delay) / period) > 0)


def test_weight_counts_each_unit_once():
    assert model_fit.weight(255) == 30
    assert model_fit.weight(0b10101010) == 15
    assert model_fit.weight(0b00001111) == 6
    assert model_fit.weight(0b10000000) == 8 and model_fit.weight(0b00000001) == 1


def test_weight_refuses_a_code_over_8_bits():
    with pytest.raises(measure.MeasurementError):
        model_fit.weight(256)


def test_dco_law_recovers_its_parameters():
    law = (2.4e9, 0.35e9, 0.0071)
    codes = [(3, 41), (3, 40), (3, 42), (2, 41), (4, 41)]
    points = [(drv, cap, model_fit.dco_frequency(law, drv, cap)) for drv, cap in codes]
    assert model_fit.dco_law(points) == pytest.approx(law, rel=1e-9)


def test_dco_law_tells_drive_from_capacitance():
    # doubling the drive step must not read as halving the capacitor step
    slow = model_fit.dco_law([(d, c, model_fit.dco_frequency((2e9, 0.2e9, 0.01), d, c))
                              for d, c in [(3, 41), (3, 40), (2, 41), (4, 41)]])
    fast = model_fit.dco_law([(d, c, model_fit.dco_frequency((2e9, 0.4e9, 0.01), d, c))
                              for d, c in [(3, 41), (3, 40), (2, 41), (4, 41)]])
    assert fast[1] == pytest.approx(2 * slow[1])
    assert fast[2] == pytest.approx(slow[2])


def test_dco_law_refuses_points_at_one_code():
    with pytest.raises(measure.MeasurementError):
        model_fit.dco_law([(3, 41, 3.49e9)] * 4)


def test_dco_law_refuses_a_missing_frequency():
    with pytest.raises(measure.MeasurementError):
        model_fit.dco_law([(3, 41, 3.49e9), (3, 40, -1), (2, 41, 3.1e9), (4, 41, 3.8e9)])
    with pytest.raises(measure.MeasurementError):
        model_fit.dco_law([(3, 41), (2, 41)])


def test_start_delay_is_the_first_rise_after_the_enable():
    time = np.linspace(0, 4e-9, 40001)
    enable = 1.8 * (time > 0.5e-9)
    # rests high, falls first, rises 0.2 ns after the enable and every 0.3 ns after that
    output = np.where(time < 0.6e-9, 1.8, 1.8 * (((time - 0.6e-9) % 0.3e-9) > 0.1e-9))
    assert model_fit.start_delay(time, enable, output, 0.9) == pytest.approx(0.2e-9, abs=1e-12)


def test_start_delay_refuses_an_enable_that_never_rises():
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(measure.MeasurementError):
        model_fit.start_delay(time, 0 * time, square(time, 0.3e-9), 0.9)


def test_edge_delays_pair_each_source_with_its_own_edge():
    time = np.linspace(0, 20e-9, 200001)
    sources = np.array([1e-9, 9e-9])
    pulse = np.zeros_like(time)
    for source in sources:
        pulse[(time > source + 0.7e-9) & (time < source + 2.7e-9)] = 1.8
    assert model_fit.edge_delays(time, pulse, 0.9, sources, "rise") == pytest.approx([0.7e-9, 0.7e-9], abs=1e-12)
    assert model_fit.edge_delays(time, pulse, 0.9, sources, "fall") == pytest.approx([2.7e-9, 2.7e-9], abs=1e-12)


def test_edge_delays_refuse_a_missing_window():
    time = np.linspace(0, 20e-9, 200001)
    pulse = 1.8 * ((time > 1.7e-9) & (time < 3.7e-9))
    with pytest.raises(measure.MeasurementError):
        model_fit.edge_delays(time, pulse, 0.9, [1e-9, 9e-9], "rise")


def test_rejection_error_in_both_orders_and_missing():
    assert model_fit.rejection_error(18.5, 16.5) == pytest.approx(2.0)
    assert model_fit.rejection_error(16.5, 18.5) == pytest.approx(2.0)
    with pytest.raises(measure.MeasurementError):
        model_fit.rejection_error(None, 16.5)


def test_first_rise_of_the_model_ring_is_a_small_fraction_of_a_cycle():
    offset = model_fit.first_rise(4)
    assert 0.01 < offset < 0.06
    assert model_fit.model_ring(offset - 0.002, 4) < 0.5 < model_fit.model_ring(offset + 0.002, 4)


def test_compiled_model_rises_first_at_f_times_delay(tmp_path):
    root = Path(__file__).resolve().parents[1]
    subprocess.run(["openvaf", str(root / "model" / "frotx_dco.va"), "-o", str(tmp_path / "frotx_dco.osdi")],
                   check=True, capture_output=True)
    deck = tmp_path / "model_dco_start.sp"
    deck.write_text((root / "tests" / "cases" / "model_dco_start.sp").read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, text=True)
    times = dict(re.findall(r"^(enabled|first_rise)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    assert set(times) == {"enabled", "first_rise"}, run.stdout
    frequency = model_fit.dco_frequency((1.5e9, 0.4e9, 0.01), 4, 32)
    delay = float(times["first_rise"]) - float(times["enabled"])
    assert frequency * delay - model_fit.first_rise(4) == pytest.approx(0.9, abs=0.01)
