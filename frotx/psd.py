"""Band rejection of a UWB pulse: in-band peak PSD against the 960-1610 MHz band."""

import numpy as np

IN_BAND = (3244.8e6, 3744.0e6)
LOW_BAND = (960e6, 1610e6)
BIN_HZ = 1e6
SAMPLE_HZ = 100e9
REST = 0.01


class RecordError(ValueError):
    """The record cannot give a spectrum: missing, garbled or truncated."""


def spectrum(time, value, bin_hz=BIN_HZ, sample_hz=SAMPLE_HZ):
    """One-sided PSD of a record that starts and ends at rest, on a uniform grid of bin_hz bins."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise RecordError("time and value must be 1-D of one length, at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise RecordError("record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time is not strictly increasing")
    peak = np.max(np.abs(value))
    if peak == 0:
        raise RecordError("record is flat")
    if abs(value[0]) > REST * peak or abs(value[-1]) > REST * peak:
        raise RecordError("record does not start and end at rest: truncated")
    length = int(round(sample_hz / bin_hz))
    if time[-1] - time[0] >= length / sample_hz:
        raise RecordError(f"record of {time[-1] - time[0]:.3g} s is longer than one bin period")

    # RESAMPLE AND PAD
    uniform = time[0] + np.arange(int(np.floor((time[-1] - time[0]) * sample_hz)) + 1) / sample_hz
    samples = np.interp(uniform, time, value)
    transform = np.fft.rfft(samples, n=length) / sample_hz
    frequency = np.fft.rfftfreq(length, 1 / sample_hz)
    return frequency, 2 * np.abs(transform) ** 2


def band_peak(frequency, power, band):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise RecordError(f"no bin inside {band[0]:.4g}-{band[1]:.4g} Hz")
    return np.max(power[inside])


def band_rejection(time, value):
    """In-band peak PSD over the peak in 960-1610 MHz, in dB."""
    frequency, power = spectrum(time, value)
    low = band_peak(frequency, power, LOW_BAND)
    high = band_peak(frequency, power, IN_BAND)
    if low <= 0:
        return np.inf
    return 10 * np.log10(high / low)


def main_frequency(time, value):
    """Frequency of the PSD's peak, above 100 MHz."""
    frequency, power = spectrum(time, value)
    above = frequency > 100e6
    return float(frequency[above][np.argmax(power[above])])


def worst(rejections):
    """The lowest rejection of several windows."""
    values = [float(value) for value in rejections]
    if not values or not all(np.isfinite(value) or value == np.inf for value in values):
        raise RecordError("no rejection to pick from, or one is not a number")
    return min(values)
