# ============================================================================
# cislane/post_replica.py      HD3 of the follower, replica on and open
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from cislane import spectrum, waveform

FREQUENCY = 960.9375e6
CYCLES = 32
POINTS = 1024
SETTLING_CYCLES = 8


def follower_record(path):
    """The last 32 periods of the follower output, resampled on 1024 points."""
    time, values = waveform.read_wrdata(path)
    start = SETTLING_CYCLES / FREQUENCY
    instants = start + np.arange(POINTS) * CYCLES / (FREQUENCY * POINTS)
    return waveform.sample_at(time, values[:, 0], instants)


def hd3_dbc(record):
    return spectrum.harmonic_dbc(record, CYCLES, 3, CYCLES)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        connected = hd3_dbc(follower_record(run_folder / "replica_on.txt"))
        open_plates = hd3_dbc(follower_record(run_folder / "replica_open.txt"))
    except spectrum.MeasurementError as error:
        print(f"replica post: {error}", file=sys.stderr)
        return 1
    print(f"hd3_on_dbc = {connected:.3f}")
    print(f"hd3_open_dbc = {open_plates:.3f}")
    print(f"hd3_gain_db = {open_plates - connected:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
