# ============================================================================
# cislane/post_lane.py      Spectrum figures of the lane bench
# ============================================================================

import os
import sys
from pathlib import Path

from cislane import device_check, spectrum, waveform

PERIOD = 2e-9
POINTS = 64
CYCLES = 123
SETTLING = 10
READ_BEFORE_EDGE = 50e-12


def held_record(path, first_edge=0.0):
    time, values = waveform.read_wrdata(path)
    instants = waveform.held_instants(first_edge + SETTLING * PERIOD, PERIOD, POINTS, READ_BEFORE_EDGE)
    return waveform.sample_at(time, values[:, 0], instants)


def figures(record):
    return spectrum.held_figures(record, CYCLES)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = held_record(run_folder / "held.txt")
        results = figures(record)
        device, pair, results["lv_vmax_v"] = device_check.lv_peak(
            run_folder, ["lane_nodes.raw"], "xlane", "xlane.xsamp")
    except (spectrum.MeasurementError, OSError) as error:
        print(f"lane post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"lv_vmax_device: {device} {pair}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
