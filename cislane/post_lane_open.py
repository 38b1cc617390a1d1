# ============================================================================
# cislane/post_lane_open.py      Lane spectra at the sampling instant and end of hold
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from cislane import post_lane, spectrum, waveform
from cislane.spectrum import MeasurementError


def falling_phase(time, track, threshold, period=post_lane.PERIOD):
    """Median instant within the clock period at which the track phase falls through threshold."""
    above = track > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size < post_lane.SETTLING + post_lane.POINTS:
        raise MeasurementError(f"track phase fell {index.size} times, expected at least "
                               f"{post_lane.SETTLING + post_lane.POINTS}")
    crossing = time[index] + (threshold - track[index]) / (track[index + 1] - track[index]) * (
        time[index + 1] - time[index])
    phases = crossing % period
    if np.ptp(phases) > 0.1 * period:
        raise MeasurementError(f"track phase falls over {1e12 * np.ptp(phases):.0f} ps of the period")
    return float(np.median(phases))


def records(path, vdd):
    """Held samples at the end of hold, as the lane bench reads them, and at the sampling instant."""
    time, values = waveform.read_wrdata(path, columns=2)
    held, track = values[:, 0], values[:, 1]
    start = post_lane.SETTLING * post_lane.PERIOD
    end_of_hold = waveform.held_instants(start, post_lane.PERIOD, post_lane.POINTS, post_lane.READ_BEFORE_EDGE)
    sampling = start + np.arange(post_lane.POINTS) * post_lane.PERIOD + falling_phase(time, track, vdd / 2)
    return waveform.sample_at(time, held, end_of_hold), waveform.sample_at(time, held, sampling)


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        held, sampled = records(run_folder / "held.txt", vdd)
        results = post_lane.figures(held)
        at_sampling = post_lane.figures(sampled)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"lane_open post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"hd3_sampling_dbc = {at_sampling['hd3_dbc']:.4f}")
    print(f"sfdr_sampling_dbc = {at_sampling['sfdr_dbc']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
