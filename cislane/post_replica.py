# ============================================================================
# cislane/post_replica.py      Replica bench: follower HD3 and current swing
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

# Rc (rppd 10u/1.3u) and Cpd (cap_cmim 25u x 25u) at tt. The extracted core
# gives its parallel Q1 units no device names, so the collector current is
# taken from the collector node through the admittance that it drives.
RC_OHM = 40.78
CPD_FARAD = 0.941e-12
COLLECTOR_SIEMENS = abs(1.0 / RC_OHM + 2j * np.pi * FREQUENCY * CPD_FARAD)


def follower_record(path):
    """Follower output and Q1 collector node voltage, the last 32 periods on 1024 points."""
    time, values = waveform.read_wrdata(path, columns=2)
    start = SETTLING_CYCLES / FREQUENCY
    instants = start + np.arange(POINTS) * CYCLES / (FREQUENCY * POINTS)
    return waveform.sample_at(time, values, instants)


def hd3_dbc(record):
    return spectrum.harmonic_dbc(record, CYCLES, 3, CYCLES)


def swing_peak(record):
    """Peak amplitude of the tone in a coherent record of CYCLES periods."""
    power = spectrum.power_spectrum(record)
    if not 0 < CYCLES < power.size:
        raise spectrum.MeasurementError(f"record of {2 * (power.size - 1)} points is too short")
    return float(np.sqrt(2.0 * power[CYCLES]))


def collector_swing_ma(collector_node):
    """Peak collector current of the tone (mA) from the collector node voltage."""
    return 1e3 * COLLECTOR_SIEMENS * swing_peak(collector_node)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        connected = follower_record(run_folder / "replica_on.txt")
        open_plates = follower_record(run_folder / "replica_open.txt")
        hd3_on = hd3_dbc(connected[:, 0])
        hd3_open = hd3_dbc(open_plates[:, 0])
        swing_on = collector_swing_ma(connected[:, 1])
        swing_open = collector_swing_ma(open_plates[:, 1])
    except spectrum.MeasurementError as error:
        print(f"replica post: {error}", file=sys.stderr)
        return 1
    if swing_open <= 0:
        print("replica post: no collector current swing with the replica open", file=sys.stderr)
        return 1

    print(f"hd3_on_dbc = {hd3_on:.3f}")
    print(f"hd3_open_dbc = {hd3_open:.3f}")
    print(f"hd3_gain_db = {hd3_open - hd3_on:.3f}")
    print(f"collector_swing_on_ma = {swing_on:.4f}")
    print(f"collector_swing_open_ma = {swing_open:.4f}")
    print(f"collector_swing_ratio = {swing_on / swing_open:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
