import numpy as np
import pytest

from frotx import psd

CENTRE = 3494.4e6
SIGMA = 181e-12


def gaussian_tone(frequency, amplitude=1.0, sigma=SIGMA, start=0.0, stop=4e-9, step=5e-12):
    time = np.arange(start, stop, step)
    middle = (start + stop) / 2
    return time, amplitude * np.exp(-((time - middle) ** 2) / (2 * sigma ** 2)) * np.cos(2 * np.pi * frequency * (time - middle))


def closed_form_rejection(frequency, sigma=SIGMA):
    # Fourier transform of a Gaussian-windowed cosine, with its image at -f
    def density(f):
        return (np.exp(-2 * np.pi ** 2 * sigma ** 2 * (f - frequency) ** 2) +
                np.exp(-2 * np.pi ** 2 * sigma ** 2 * (f + frequency) ** 2)) ** 2
    low = max(density(f) for f in np.arange(960e6, 1610e6 + 1, 1e6))
    high = max(density(f) for f in np.arange(3245e6, 3744e6 + 1, 1e6))
    return 10 * np.log10(high / low)


def test_gaussian_tone_matches_closed_form():
    time, value = gaussian_tone(CENTRE)
    expected = closed_form_rejection(CENTRE)
    assert 15 < expected < 30
    assert psd.band_rejection(time, value) == pytest.approx(expected, abs=0.2)


def test_rejection_catches_a_wider_window():
    time, value = gaussian_tone(CENTRE, sigma=SIGMA / 2 ** 0.5)
    assert psd.band_rejection(time, value) == pytest.approx(closed_form_rejection(CENTRE, SIGMA / 2 ** 0.5), abs=0.2)
    assert abs(psd.band_rejection(time, value) - closed_form_rejection(CENTRE)) > 3


def test_exchanged_bands_flip_the_sign():
    time, high = gaussian_tone(CENTRE, sigma=1e-9, stop=12e-9)
    _, low = gaussian_tone(1285e6, sigma=1e-9, stop=12e-9)
    forward = psd.band_rejection(time, 1.0 * high + 0.1 * low)
    backward = psd.band_rejection(time, 0.1 * high + 1.0 * low)
    assert forward == pytest.approx(20.0, abs=0.1)
    assert backward == pytest.approx(-20.0, abs=0.1)


def test_main_frequency_of_a_tone():
    time, value = gaussian_tone(CENTRE)
    assert psd.main_frequency(time, value) == pytest.approx(CENTRE, abs=2e6)


def test_truncated_record_is_refused():
    time, value = gaussian_tone(CENTRE)
    with pytest.raises(psd.RecordError, match="truncated"):
        psd.band_rejection(time[: time.size // 2], value[: time.size // 2])


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-9, 100), np.linspace(0, 1, 99)),
    (np.linspace(0, 1e-9, 100), np.full(100, np.nan)),
    (np.linspace(1e-9, 0, 100), np.zeros(100)),
    (np.linspace(0, 1e-9, 100), np.zeros(100)),
])
def test_missing_or_garbled_record_is_refused(time, value):
    with pytest.raises(psd.RecordError):
        psd.band_rejection(time, value)


def test_record_longer_than_a_bin_period_is_refused():
    time = np.linspace(0, 2e-6, 1000)
    value = np.sin(np.pi * time / 2e-6) ** 2 * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(psd.RecordError):
        psd.spectrum(time, value)


def test_worst_picks_the_lowest_in_either_order():
    assert psd.worst([21.5, 16.0]) == 16.0
    assert psd.worst([16.0, 21.5]) == 16.0
    with pytest.raises(psd.RecordError):
        psd.worst([])
    with pytest.raises(psd.RecordError):
        psd.worst([20.0, float("nan")])
