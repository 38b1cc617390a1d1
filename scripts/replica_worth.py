#!/usr/bin/env python3
# ============================================================================
# replica_worth.py      Lane spectra with the replica plates joined and open
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cislane.model_bench import read_figures             # noqa: E402
from cislane.spectrum import MeasurementError            # noqa: E402

FIGURES = ["sfdr_dbc", "sinad_db", "hd3_dbc", "hd3_sampling_dbc"]


def figures(post_log):
    """The 'name = number' lines of one run's post script."""
    try:
        return read_figures(post_log, FIGURES)
    except MeasurementError as error:
        raise SystemExit(f"replica worth: {error}")


def main(folder, corners):
    runs = Path(folder) / "spec" / "lane_open"
    print("| Corner | Plates | SFDR (dBc) | SINAD (dB) | HD3 end of hold (dBc) | HD3 sampling instant (dBc) |")
    print("|---|---|---|---|---|---|")
    for corner in corners:
        for plates, label in (("0", "joined"), ("1", "open")):
            matches = sorted(runs.glob(f"{corner}_plates_open_{plates}*/post.log"))
            if len(matches) != 1:
                raise SystemExit(f"replica worth: {len(matches)} runs of {corner} with plates {label} in {runs}")
            values = figures(matches[0])
            print(f"| {corner} | {label} | " + " | ".join(f"{values[name]:.1f}" for name in FIGURES) + " |")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: replica_worth.py RUN_FOLDER CORNER,CORNER")
    sys.exit(main(sys.argv[1], sys.argv[2].split(",")))
