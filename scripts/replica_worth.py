#!/usr/bin/env python3
# ============================================================================
# replica_worth.py      Lane spectra with the replica plates joined and open
# ============================================================================

import re
import sys
from pathlib import Path

FIGURES = ["sfdr_dbc", "sinad_db", "hd3_dbc", "hd3_sampling_dbc"]


def figures(post_log):
    """The 'name = number' lines of one run's post script."""
    if not post_log.is_file():
        raise SystemExit(f"replica worth: {post_log} is missing")
    values = {}
    for line in post_log.read_text().splitlines():
        match = re.match(r"(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"replica worth: {post_log} has no {', '.join(missing)}")
    return values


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
