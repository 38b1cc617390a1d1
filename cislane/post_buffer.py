# ============================================================================
# cislane/post_buffer.py      Buffer bench: spectrum of the hold nodes
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from cislane import spectrum, waveform

PERIOD = 2e-9
POINTS = 64
CYCLES = 123
START = 20e-9


def held_record(path):
    """The hold-node voltage at 64 read instants, 2 ns apart from 20 ns."""
    time, values = waveform.read_wrdata(path)
    return waveform.sample_at(time, values[:, 0], START + PERIOD * np.arange(POINTS))


def figures(record):
    return spectrum.held_figures(record, CYCLES)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(held_record(run_folder / "held.txt"))
    except spectrum.MeasurementError as error:
        print(f"buffer post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
