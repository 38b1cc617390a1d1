#!/usr/bin/env python3
# ============================================================================
# plots.py      Datasheet curves from the last sign-off run
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cislane import post_lane, spectrum, waveform  # noqa: E402

RUNS = Path("build/signoff/cislane/spec")
FIGURES = Path("doc/figures")


def lane_spectrum(corner="tt"):
    record = post_lane.held_record(RUNS / "lane" / corner / "held.txt")
    power = spectrum.power_spectrum(record)
    signal_bin = spectrum.alias_bin(post_lane.CYCLES, post_lane.POINTS)
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[signal_bin])
    frequency = np.arange(power.size) * 500.0 / post_lane.POINTS
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency[1:], level[1:], basefmt=" ", bottom=-130)
    axes.set_xlabel("Frequency (MHz, aliased at 500 MS/s)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Held samples, 960.9375 MHz, {corner}, extracted buffer core (lane bench)", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURES / "lane_spectrum_tt.png")


def track_response(corners=("tt", "slow_hot", "fast_cold")):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in corners:
        time, values = waveform.read_wrdata(RUNS / "track" / corner / "track_ac.txt", 2)
        axes.semilogx(time / 1e9, values[:, 0], label=corner)
    axes.axhline(-3, color="grey", linestyle=":")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Held / source (dB)")
    axes.set_ylim(-12, 2)
    axes.set_title("Source to held node, switch on, extracted buffer core (track bench)", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(FIGURES / "track_response.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    lane_spectrum()
    track_response()
    return 0


if __name__ == "__main__":
    sys.exit(main())
