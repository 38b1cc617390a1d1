# ============================================================================
# cislane/waveform.py      Reading ngspice wrdata files
# ============================================================================

from pathlib import Path

import numpy as np

from cislane.spectrum import MeasurementError


def read_wrdata(path, columns=1):
    """Time and value columns of a wrdata file with `columns` vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"waveform file {path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"waveform file {path} has a line that is not numeric: {error}")
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasurementError(f"waveform file {path} has shape {table.shape}, expected {2 * columns} columns")
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"waveform file {path} holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"time in {path} goes backwards")
    return time, table[:, 1::2]


def sample_at(time, values, instants):
    """Values at the given instants, interpolated; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"sample instants {instants.min():.4g}..{instants.max():.4g} s lie outside the record "
            f"{time[0]:.4g}..{time[-1]:.4g} s")
    values = np.asarray(values)
    if values.ndim == 1:
        return np.interp(instants, time, values)
    return np.column_stack([np.interp(instants, time, column) for column in values.T])


def held_instants(first_edge, period, count, before_edge):
    """The read instant of each held sample: `before_edge` ahead of the next track edge."""
    return first_edge + period * (np.arange(count) + 1) - before_edge
