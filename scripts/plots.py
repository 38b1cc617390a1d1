#!/usr/bin/env python3
# ============================================================================
# plots.py      Datasheet curves from a sign-off run
# ============================================================================

import argparse
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cislane import post_lane, spectrum, waveform  # noqa: E402

FIGURES = Path("doc/figures")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
TRIM_SAMPLES = 10

DPI = 100
LAYOUT_COLOURS = 32


def save(figure, name):
    figure.tight_layout()
    figure.savefig(FIGURES / name, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Held spectrum
# ----------------------------------------------------------------------------

def lane_spectrum(runs, corner="tt"):
    record = post_lane.held_record(runs / "lane" / corner / "held.txt")
    power = spectrum.power_spectrum(record)
    signal_bin = spectrum.alias_bin(post_lane.CYCLES, post_lane.POINTS)
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[signal_bin])
    frequency = np.arange(power.size) * 500.0 / post_lane.POINTS

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequency[1:], level[1:], basefmt=" ", bottom=-130)
    axes.set_xlabel("Frequency (MHz, aliased at 500 MS/s)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Held samples, 960.9375 MHz, {corner}, extracted buffer core (lane bench)", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, "lane_spectrum_tt.png")


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

def track_response(runs, corners=("tt", "slow_hot", "fast_cold")):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in corners:
        frequency, values = waveform.read_wrdata(runs / "track" / corner / "track_ac.txt", 2)
        axes.semilogx(frequency / 1e9, values[:, 0], label=corner)
    axes.axhline(-3, color="grey", linestyle=":")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Held / source (dB)")
    axes.set_ylim(-12, 2)
    axes.set_title("Source to held node, switch on, extracted buffer core (track bench)", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, "track_response.png")


# ----------------------------------------------------------------------------
# Trimmed offset
# ----------------------------------------------------------------------------

def row_values(runs, row):
    """Return {corner: [value of each sample]} of one row from the run's values.csv."""
    path = runs / "values.csv"
    found = {corner: {} for corner in CORNERS}
    with open(path, newline="") as table:
        for line in csv.DictReader(table):
            if line["row"] != row:
                continue
            corner, word, sample = line["where"].split()
            if word != "sample" or corner not in found:
                raise ValueError(f"{path}: unexpected place {line['where']!r} for row {row}")
            found[corner][int(sample)] = float(line["value"])
    for corner, samples in found.items():
        if sorted(samples) != list(range(1, TRIM_SAMPLES + 1)):
            raise ValueError(f"{path}: row {row} has samples {sorted(samples)} at {corner}")
    return {corner: [samples[index] for index in sorted(samples)] for corner, samples in found.items()}


def trim_offsets(runs):
    trimmed = row_values(runs, "offset_trimmed")
    corner_offset = row_values(runs, "offset_corner")
    positions = np.arange(len(CORNERS))
    spread = np.linspace(-0.08, 0.08, TRIM_SAMPLES)

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        label = index == 0
        axes.plot(positions[index] - 0.17 + spread, trimmed[corner], "o", color="C0", markersize=4,
                  label="offset_trimmed (27 C, nominal supplies)" if label else None)
        axes.plot(positions[index] + 0.17 + spread, corner_offset[corner], "s", color="C1", markersize=4,
                  label="offset_corner (same code at the corner)" if label else None)
    axes.axhline(1.0, color="C0", linestyle=":")
    axes.axhline(2.5, color="C1", linestyle=":")
    axes.set_xticks(positions)
    axes.set_xticklabels(CORNERS)
    axes.set_ylabel("Held offset after trim (mV)")
    axes.set_ylim(0, 2.7)
    axes.set_title("Trim bench, 10 samples per corner, extracted buffer core", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8, loc="upper left")
    save(figure, "trim_offsets.png")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layout_figure():
    # KLayout writes the layout as full-colour RGB (about 90 kB). A palette of
    # 32 colours keeps every layer colour and halves the file.
    path = FIGURES / "buffer_layout.png"
    image = Image.open(path)
    if image.mode != "P":
        image.convert("RGB").quantize(colors=LAYOUT_COLOURS).save(path, optimize=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a sign-off run.")
    parser.add_argument("--run", type=Path, default=Path(os.environ.get("CISLANE_RUN", "build/signoff")),
                        help="build/signoff folder of the run (default $CISLANE_RUN or build/signoff)")
    options = parser.parse_args(arguments)
    runs = options.run / "cislane" / "spec"
    if not runs.is_dir():
        print(f"plots: no sign-off tables in {runs}", file=sys.stderr)
        return 1

    FIGURES.mkdir(parents=True, exist_ok=True)
    lane_spectrum(runs)
    track_response(runs)
    trim_offsets(runs)
    layout_figure()
    return 0


if __name__ == "__main__":
    sys.exit(main())
