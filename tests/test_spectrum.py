# ============================================================================
# tests/test_spectrum.py      Known answers for the FFT figures
# ============================================================================

import numpy as np
import pytest

from cislane import spectrum
from cislane.spectrum import MeasurementError

POINTS = 64
CYCLES = 123
SIGNAL_BIN = 5


def tone(amplitude, cycles=CYCLES, phase=0.3):
    index = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * cycles * index / POINTS + phase)


# ============================================================================
# Bins
# ============================================================================

def test_fundamental_and_harmonics_fold_as_planned():
    assert spectrum.alias_bin(CYCLES, POINTS) == SIGNAL_BIN
    bins = [spectrum.harmonic_bin(order, CYCLES, POINTS) for order in range(2, 10)]
    assert bins == [10, 15, 20, 25, 30, 29, 24, 19]


# ============================================================================
# Known answers
# ============================================================================

def test_peak_amplitude_of_pure_tone():
    assert spectrum.peak_amplitude(tone(0.4), SIGNAL_BIN) == pytest.approx(0.4, rel=1e-9)


def test_peak_amplitude_is_not_the_rms_value():
    rms = 0.4 / np.sqrt(2)
    assert abs(spectrum.peak_amplitude(tone(0.4), SIGNAL_BIN) - rms) > 0.1


def test_sfdr_of_set_third_harmonic():
    record = tone(0.4) + tone(0.4e-3, 3 * CYCLES, 1.1)
    assert spectrum.sfdr_dbc(record, SIGNAL_BIN) == pytest.approx(60.0, abs=0.01)
    assert spectrum.harmonic_dbc(record, SIGNAL_BIN, 3, CYCLES) == pytest.approx(-60.0, abs=0.01)


def test_sfdr_picks_largest_spur_in_either_order():
    small, large = 0.4e-3, 1.27e-3
    first = tone(0.4) + tone(small, 2 * CYCLES) + tone(large, 3 * CYCLES)
    second = tone(0.4) + tone(large, 2 * CYCLES) + tone(small, 3 * CYCLES)
    expected = 20 * np.log10(0.4 / large)
    assert spectrum.sfdr_dbc(first, SIGNAL_BIN) == pytest.approx(expected, abs=0.01)
    assert spectrum.sfdr_dbc(second, SIGNAL_BIN) == pytest.approx(expected, abs=0.01)


def test_sinad_adds_all_spurs():
    record = tone(0.4) + tone(0.4e-3, 2 * CYCLES) + tone(0.4e-3, 3 * CYCLES)
    assert spectrum.sinad_db(record, SIGNAL_BIN) == pytest.approx(60.0 - 10 * np.log10(2), abs=0.01)


def test_sinad_of_white_noise_matches_its_power():
    generator = np.random.default_rng(7)
    noise = generator.normal(0.0, 1e-3, 4096)
    index = np.arange(4096)
    record = 0.4 * np.sin(2 * np.pi * 1003 * index / 4096) + noise
    expected = 10 * np.log10((0.4 ** 2 / 2) / 1e-6)
    assert spectrum.sinad_db(record, 1003) == pytest.approx(expected, abs=0.3)


def test_harmonic_sign_of_level():
    record = tone(0.4) + tone(4e-3, 2 * CYCLES)
    assert spectrum.harmonic_dbc(record, SIGNAL_BIN, 2, CYCLES) == pytest.approx(-40.0, abs=0.01)


def test_dc_offset_is_not_a_spur():
    record = tone(0.4) + 0.05
    assert spectrum.sfdr_dbc(record + tone(4e-4, 2 * CYCLES), SIGNAL_BIN) == pytest.approx(60.0, abs=0.01)


# ============================================================================
# Bad input
# ============================================================================

def test_wrong_signal_bin_fails():
    with pytest.raises(MeasurementError, match="not the largest"):
        spectrum.sfdr_dbc(tone(0.4), 6)


def test_nan_fails():
    record = tone(0.4)
    record[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        spectrum.sinad_db(record, SIGNAL_BIN)


def test_short_or_empty_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.sfdr_dbc([], SIGNAL_BIN)
    with pytest.raises(MeasurementError):
        spectrum.sfdr_dbc(np.ones(5), 1)


def test_odd_length_fails():
    with pytest.raises(MeasurementError, match="odd"):
        spectrum.power_spectrum(np.ones(63))
