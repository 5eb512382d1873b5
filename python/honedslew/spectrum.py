import math

import numpy as np

from .waveform import MeasurementError

RECORD = 2 ** 16
BAND_HZ = 250.0
SIGNAL_HZ = 61.0            # target, moved to the nearest odd bin at each clock
SIGNAL_SIDE_BINS = 1        # the Hann main lobe of a coherent tone covers its bin and one each side
DC_BINS = 3                 # bins 0 to 2 hold dc and its Hann skirt


def coherent_frequency(target_hz, clock_hz, samples=RECORD):
    """The frequency of the odd bin nearest target_hz, so that every sample falls on its own phase."""
    resolution = clock_hz / samples
    bin_index = 2 * int(round((target_hz / resolution - 1) / 2)) + 1
    return bin_index * resolution


def signal_bin(signal_hz, clock_hz, samples):
    position = signal_hz * samples / clock_hz
    bin_index = int(round(position))
    if abs(position - bin_index) > 1e-6:
        raise MeasurementError(f"a {signal_hz:g} Hz signal is not coherent with {samples} samples at {clock_hz:g} Hz "
                               f"(bin {position:.4f})")
    if bin_index % 2 == 0:
        raise MeasurementError(f"the signal sits in bin {bin_index}, and an even bin repeats samples of the same phase")
    return bin_index


def band_edge_bin(band_hz, clock_hz, samples):
    return int(math.floor(band_hz * samples / clock_hz + 1e-9))


def levels_from_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("the bitstream must be a non-empty sequence")
    if np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("the bitstream holds values other than 0 and 1")
    return 2.0 * bits - 1.0


def _windowed(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 16:
        raise MeasurementError("a spectrum needs a record of 16 samples or more")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("the record holds nan or inf")
    window = np.hanning(levels.size + 1)[:-1]
    return np.fft.rfft(levels * window), window


def spectrum_dbfs(levels, clock_hz):
    """Frequency and level of each bin against a full-scale sine, so that a coherent tone's bin reads its level."""
    transform, window = _windowed(levels)
    level = 10 * np.log10(np.maximum(np.abs(transform) ** 2, 1e-300) / (np.sum(window) / 2) ** 2)
    return np.arange(transform.size) * clock_hz / len(window), level


def sndr_from_levels(levels, signal_hz, clock_hz, band_hz=BAND_HZ):
    """Signal over noise and distortion in the band, in dB.

    The record is Hann windowed and the signal must be coherent in an odd bin. Signal power is the bins from
    signal - 1 to signal + 1. Noise and distortion are every other bin from DC_BINS up to the band edge bin,
    floor(band N / fs), inclusive.
    """
    levels = np.asarray(levels, dtype=float)
    samples = levels.size
    transform, _ = _windowed(levels)
    power = np.abs(transform) ** 2
    center = signal_bin(signal_hz, clock_hz, samples)
    edge = band_edge_bin(band_hz, clock_hz, samples)
    low, high = center - SIGNAL_SIDE_BINS, center + SIGNAL_SIDE_BINS
    if low < DC_BINS or high > edge:
        raise MeasurementError(f"the signal bins {low} to {high} must lie between the dc bins and the band edge bin {edge}")
    signal = float(np.sum(power[low:high + 1]))
    noise = float(np.sum(power[DC_BINS:edge + 1]) - signal)
    if signal <= 0 or noise <= 0:
        raise MeasurementError(f"signal power {signal:g} and noise power {noise:g} must both be positive")
    return 10 * math.log10(signal / noise)


def sndr_db(bits, signal_hz, clock_hz, band_hz=BAND_HZ):
    return sndr_from_levels(levels_from_bits(bits), signal_hz, clock_hz, band_hz)
