# ============================================================================
# cislane/spectrum.py      Coherent FFT figures of held samples
# ============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


# ============================================================================
# Bins
# ============================================================================

def alias_bin(cycles, points):
    """Bin of a tone of `cycles` periods in `points` samples, folded into 0..points/2."""
    folded = cycles % points
    return min(folded, points - folded)


def harmonic_bin(order, cycles, points):
    return alias_bin(order * cycles, points)


# ============================================================================
# Spectrum
# ============================================================================

def power_spectrum(samples):
    """One-sided power per bin of a coherent record, DC removed, no window."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise MeasurementError(f"need a 1-D record of at least 8 samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds a value that is not finite")
    points = values.size
    if points % 2:
        raise MeasurementError(f"record length {points} is odd")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    spectrum[1:-1] *= 2.0
    return spectrum / points ** 2


def _check_signal(spectrum, signal_bin):
    if not 0 < signal_bin < spectrum.size:
        raise MeasurementError(f"signal bin {signal_bin} is outside 1..{spectrum.size - 1}")
    others = np.delete(spectrum[1:], signal_bin - 1)
    if spectrum[signal_bin] <= 0 or spectrum[signal_bin] < others.max():
        raise MeasurementError(f"bin {signal_bin} is not the largest tone of the record")
    return spectrum[signal_bin], others


def sfdr_dbc(samples, signal_bin):
    spectrum = power_spectrum(samples)
    signal, others = _check_signal(spectrum, signal_bin)
    return 10.0 * np.log10(signal / others.max())


def sinad_db(samples, signal_bin):
    spectrum = power_spectrum(samples)
    signal, others = _check_signal(spectrum, signal_bin)
    return 10.0 * np.log10(signal / others.sum())


def harmonic_dbc(samples, signal_bin, order, cycles):
    """Level of one harmonic against the fundamental; the harmonic must not alias onto it."""
    spectrum = power_spectrum(samples)
    signal, _ = _check_signal(spectrum, signal_bin)
    points = 2 * (spectrum.size - 1)
    target = harmonic_bin(order, cycles, points)
    if target in (0, signal_bin):
        raise MeasurementError(f"harmonic {order} folds onto bin {target}")
    return 10.0 * np.log10(spectrum[target] / signal)


def peak_amplitude(samples, signal_bin):
    """Peak amplitude of the tone in one bin; the one-sided bin power is its mean square."""
    return float(np.sqrt(2.0 * power_spectrum(samples)[signal_bin]))


def held_figures(record, cycles):
    """SINAD, SFDR, HD2, HD3 and the peak amplitude of a coherent record of `cycles` tone periods."""
    signal_bin = alias_bin(cycles, len(record))
    return {
        "sinad_db": sinad_db(record, signal_bin),
        "sfdr_dbc": sfdr_dbc(record, signal_bin),
        "hd2_dbc": harmonic_dbc(record, signal_bin, 2, cycles),
        "hd3_dbc": harmonic_dbc(record, signal_bin, 3, cycles),
        "amplitude_peak_mv": 1e3 * peak_amplitude(record, signal_bin),
    }
