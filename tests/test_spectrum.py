import math

import numpy as np
import pytest

from honedslew.spectrum import (RECORD, SIGNAL_HZ, band_edge_bin, coherent_frequency, levels_from_bits, sndr_db,
                                sndr_from_levels, spectrum_dbfs)
from honedslew.waveform import MeasurementError

CLOCK = 32768.0
SAMPLES = 2 ** 14           # 2 Hz bins, band edge in bin 125
SIGNAL_BIN = 31


def tone(bin_index, amplitude, phase=0.0, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(samples) / samples + phase)


def bin_hz(bin_index, samples=SAMPLES):
    return bin_index * CLOCK / samples


# KNOWN TONES

def test_added_tone_sets_the_sndr():
    levels = tone(SIGNAL_BIN, 0.5) + tone(77, 0.005, 0.3)
    assert sndr_from_levels(levels, bin_hz(SIGNAL_BIN), CLOCK) == pytest.approx(40.0, abs=0.01)


def test_half_the_tone_gains_six_db():
    full = sndr_from_levels(tone(SIGNAL_BIN, 0.5) + tone(77, 0.01), bin_hz(SIGNAL_BIN), CLOCK)
    half = sndr_from_levels(tone(SIGNAL_BIN, 0.5) + tone(77, 0.005), bin_hz(SIGNAL_BIN), CLOCK)
    assert full == pytest.approx(33.98, abs=0.01)
    assert half - full == pytest.approx(20 * math.log10(2), abs=0.01)


def test_swapped_signal_bin_turns_the_ratio_over():
    levels = tone(SIGNAL_BIN, 0.5) + tone(77, 0.005)
    assert sndr_from_levels(levels, bin_hz(77), CLOCK) == pytest.approx(-40.0, abs=0.01)


def test_dc_is_left_out():
    levels = tone(SIGNAL_BIN, 0.5) + tone(77, 0.005)
    assert sndr_from_levels(levels + 0.2, bin_hz(SIGNAL_BIN), CLOCK) == pytest.approx(40.0, abs=0.01)


def test_band_edge_bin_is_counted():
    # The Hann lobe of a coherent tone puts 4 parts of its power in its own bin and 1 in each neighbour, so a tone
    # on the edge bin keeps 5 parts of 6 in band, and a tone one bin beyond keeps 1
    assert band_edge_bin(250.0, CLOCK, SAMPLES) == 125
    signal = tone(SIGNAL_BIN, 0.5)
    assert sndr_from_levels(signal + tone(124, 0.005), bin_hz(SIGNAL_BIN), CLOCK) == pytest.approx(40.0, abs=0.01)
    on_edge = sndr_from_levels(signal + tone(125, 0.005), bin_hz(SIGNAL_BIN), CLOCK)
    assert on_edge == pytest.approx(40.0 + 10 * math.log10(6 / 5), abs=0.01)
    beyond = sndr_from_levels(signal + tone(126, 0.005), bin_hz(SIGNAL_BIN), CLOCK)
    assert beyond == pytest.approx(40.0 + 10 * math.log10(6), abs=0.01)
    with pytest.raises(MeasurementError, match="noise power"):
        sndr_from_levels(signal + tone(127, 0.005), bin_hz(SIGNAL_BIN), CLOCK)


def test_spectrum_reads_a_tone_at_its_level():
    frequency, level = spectrum_dbfs(tone(SIGNAL_BIN, 0.5) + tone(77, 0.005), CLOCK)
    assert frequency[SIGNAL_BIN] == pytest.approx(62.0)
    assert level[SIGNAL_BIN] == pytest.approx(-6.02, abs=0.01)
    assert level[77] == pytest.approx(-46.02, abs=0.01)
    assert level[50] < -150


# COHERENCE

def test_coherent_frequency_is_an_odd_bin_at_both_clocks():
    for clock in (CLOCK, 2 * CLOCK):
        frequency = coherent_frequency(SIGNAL_HZ, clock)
        bin_index = frequency * RECORD / clock
        assert bin_index == int(bin_index) and int(bin_index) % 2 == 1
        assert abs(frequency - SIGNAL_HZ) <= clock / RECORD
    assert coherent_frequency(SIGNAL_HZ, CLOCK) == 60.5
    assert coherent_frequency(SIGNAL_HZ, 2 * CLOCK) == 61.0


@pytest.mark.parametrize("signal_hz", [bin_hz(32), bin_hz(31) + 0.3, bin_hz(1), bin_hz(125)])
def test_signal_off_an_odd_bin_or_outside_the_band_fails(signal_hz):
    with pytest.raises(MeasurementError):
        sndr_from_levels(tone(SIGNAL_BIN, 0.5) + tone(77, 0.005), signal_hz, CLOCK)


# BITSTREAMS

def test_bits_map_to_full_scale_levels():
    assert np.array_equal(levels_from_bits([0, 1, 1, 0]), [-1.0, 1.0, 1.0, -1.0])


@pytest.mark.parametrize("bits", [[0, 1, 2, 1], [], [[0, 1], [1, 0]]])
def test_garbled_bits_fail(bits):
    with pytest.raises(MeasurementError):
        sndr_db(bits, bin_hz(SIGNAL_BIN), CLOCK)


def test_garbled_levels_fail():
    levels = tone(SIGNAL_BIN, 0.5)
    levels[10] = np.nan
    with pytest.raises(MeasurementError):
        sndr_from_levels(levels, bin_hz(SIGNAL_BIN), CLOCK)
