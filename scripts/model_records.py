# ============================================================================
# scripts/model_records.py      Model records beside lane runs
# ============================================================================

import json
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib                                       # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                         # noqa: E402

from cislane import model, model_bench, post_lane, spectrum   # noqa: E402
from cislane.spectrum import MeasurementError                 # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP_CYCLES = range(7, 128, 2)
DRAWS = 10000
SEED = 2
TABLE_CYCLES = [7, 15, 31, 47, 63, 79, 95, 111, 123, 127]


def tone_hz(cycles):
    return cycles * model.SAMPLE_HZ / model.POINTS


# ============================================================================
# Lane runs at a few tones
# ============================================================================

def lane_point(model_run, cycles):
    """Lane SFDR at one coherent tone, from the header and netlist of the model run."""
    folder = ROOT / "build" / "records" / f"lane_{cycles}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("header.spice", "cells.spice", "lane.spice", ".spiceinit"):
        source = model_run / "track" / name
        if not source.is_file():
            raise MeasurementError(f"{source} is missing")
        shutil.copyfile(source, folder / name)
    (folder / "tone.spice").write_text(f".param fin = {tone_hz(cycles):.6f}\n")
    start = resource_children()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "model_lane_tone.sp")],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource_children() - start
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed at {cycles} cycles, see {folder / 'ngspice.log'}")
    record = post_lane.held_record(folder / "held.txt")
    return spectrum.held_figures(record, cycles), cpu


def resource_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ============================================================================
# Model records
# ============================================================================

def sweep(parameters):
    rows = []
    for cycles in SWEEP_CYCLES:
        record = model.held_record(parameters, tone_hz(cycles), cycles)
        figures = spectrum.held_figures(record, cycles)
        rows.append((cycles, tone_hz(cycles), figures["sfdr_dbc"], figures["hd3_dbc"]))
    return rows


def offsets(parameters):
    step, noise = parameters["step_v"], parameters["held_noise_v"]
    noisy = model.trimmed_offsets(DRAWS, step, noise, np.random.default_rng(SEED))
    quiet = model.trimmed_offsets(DRAWS, step, 0.0, np.random.default_rng(SEED))
    lanes = model.trimmed_offsets(DRAWS * model.LANES, step, noise, np.random.default_rng(SEED + 1))
    spurs = np.array([model.worst_spur(group)[1] for group in lanes.reshape(DRAWS, model.LANES)])
    return noisy, quiet, spurs


def statistics(values):
    magnitude = np.abs(values) * 1e3
    return {
        "sigma_mv": 1e3 * float(np.std(values)),
        "p99_mv": float(np.percentile(magnitude, 99)),
        "max_mv": float(magnitude.max()),
        "over_1mv": int(np.sum(magnitude > 1.0)),
    }


# ============================================================================
# Page and figures
# ============================================================================

def plot_sweep(rows, points, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    axes.plot([row[1] / 1e6 for row in rows], [row[2] for row in rows], "-", label="model")
    measured = [(tone_hz(cycles) / 1e6, figures["sfdr_dbc"]) for cycles, figures, _ in points if figures]
    if measured:
        axes.plot(*zip(*measured), "o", label="lane, extracted core")
    axes.axhline(50, color="grey", linestyle=":", label="specification, 50 dBc")
    axes.set_xlabel("Input frequency (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title("Held-sample SFDR at tt, 0.8 Vppd, 500 MS/s")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_offsets(noisy, quiet, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    bins = np.linspace(-1.2, 1.2, 97)
    axes.hist(1e3 * quiet, bins=bins, histtype="step", label="without decision noise")
    axes.hist(1e3 * noisy, bins=bins, histtype="step", label="with decision noise")
    axes.axvline(-1.0, color="grey", linestyle=":")
    axes.axvline(1.0, color="grey", linestyle=":", label="specification, 1.0 mV")
    axes.set_xlabel("Held offset after trim (mV)")
    axes.set_ylabel(f"Draws of {DRAWS}")
    axes.set_title("Trimmed offset at tt, model")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def page(parameters, rows, points, noisy, quiet, spurs, commit, command):
    lines = [
        "# Cislane model records",
        "",
        "This page is generated by `scripts/model_records.py` through `make records`, outside CI.",
        f"It was made by `{command}` at commit {commit}.",
        "The model's parameters come from the block runs of the model bench at tt (extracted buffer core, "
        "every other cell from its schematic), and the lane points are the lane's mission-mode deck "
        "(`benches/model_lane_tone.sp`) at tt with the same header and netlist, extracted core.",
        "The model is described in `cislane/model.py`, which lists the terms that are simulated and those "
        "carried from the budget.",
        "",
        "## 1 SFDR against input frequency",
        "",
        "The model's held-sample SFDR and the lane's are given in the following table for 0.8 Vppd at "
        "500 MS/s and a 64-point coherent record.",
        "The hold term of the model is fitted at 960.9375 MHz and is applied at every tone through its "
        "dependence on the held voltage and its slope.",
        "",
        "| Tone | Frequency | Model SFDR | Model HD3 | Lane SFDR (extracted core) | Lane HD3 | Model less lane |",
        "|---|---|---|---|---|---|---|",
    ]
    measured = {cycles: (figures, note) for cycles, figures, note in points}
    misses = []
    for cycles, frequency, sfdr, hd3 in rows:
        if cycles not in TABLE_CYCLES and cycles not in measured:
            continue
        if cycles in measured and measured[cycles][0]:
            lane = measured[cycles][0]
            difference = sfdr - lane["sfdr_dbc"]
            lane_text = f"{lane['sfdr_dbc']:.1f} dBc | {lane['hd3_dbc']:.1f} dBc | {difference:+.1f} dB"
            if abs(difference) > 3.0:
                misses.append(f"{frequency / 1e6:.1f} MHz ({difference:+.1f} dB)")
        elif cycles in measured:
            lane_text = f"failed: {measured[cycles][1]} | | "
        else:
            lane_text = "not run | | "
        lines.append(f"| {cycles} cycles | {frequency / 1e6:.1f} MHz | {sfdr:.1f} dBc | {hd3:.1f} dBc | "
                     f"{lane_text} |")
    lane_count = sum(1 for _, figures, _ in points if figures)
    if misses:
        lines += ["", f"The model is more than 3 dB from the lane at {len(misses)} of {lane_count} tones: "
                  f"{', '.join(misses)}."]
    else:
        lines += ["", f"The model is within 3 dB of the lane at all {lane_count} tones that ran."]
    lines += [
        "",
        "The whole sweep is drawn in `doc/figures/model_sfdr_sweep.png` (model line, lane points marked).",
        "",
        "![Model SFDR sweep](figures/model_sfdr_sweep.png)",
        "",
        "## 2 Trimmed offset",
        "",
        f"The trimmed offset of one lane was drawn {DRAWS} times (seed {SEED}) from the model's trim search: "
        "two successive-approximation passes with the comparator offset reversed, the rounded mean of the "
        "two codes, and the budget's other residual terms.",
        f"The step ({1e3 * parameters['step_v']:.3f} mV, code 31 against code 32) and the held-node noise "
        f"({1e6 * parameters['held_noise_v']:.0f} uVrms, .noise estimate) come from the model bench's block run at tt, "
        "and the comparator noise (150 uVrms) is carried from the budget.",
        "The results are given in the following table.",
        "",
        "| Draws | Sigma | 99th percentile of magnitude | Largest magnitude | Over 1.0 mV |",
        "|---|---|---|---|---|",
    ]
    for label, values in (("with decision noise", noisy), ("without decision noise", quiet)):
        stats = statistics(values)
        lines.append(f"| {label} | {stats['sigma_mv']:.3f} mV | {stats['p99_mv']:.3f} mV | "
                     f"{stats['max_mv']:.3f} mV | {stats['over_1mv']} of {DRAWS} |")
    lines += [
        "",
        f"For the interleave, {DRAWS} sets of four lanes were drawn with decision noise (seed {SEED + 1}).",
        f"The worst offset spur at 500 MHz or 1 GHz of the 2 GS/s output has a median of "
        f"{np.median(spurs):.1f} dBFS, a 99th percentile of {np.percentile(spurs, 99):.1f} dBFS and a largest "
        f"value of {spurs.max():.1f} dBFS, and {int(np.sum(spurs > -60))} of {DRAWS} sets exceed the "
        "specification's -60 dBFS.",
        "",
        "![Trimmed offset distribution](figures/trimmed_offset_distribution.png)",
        "",
        "## 3 Lane runs",
        "",
        "The lane runs are given in the following table.",
        "",
        "| Tone | Result | CPU time |",
        "|---|---|---|",
    ]
    for cycles, figures, note in points:
        result = f"SFDR {figures['sfdr_dbc']:.2f} dBc, SINAD {figures['sinad_db']:.2f} dB" if figures else \
            f"failed: {note}"
        lines.append(f"| {cycles} cycles ({tone_hz(cycles) / 1e6:.1f} MHz) | {result} | {note if figures else '-'} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 2:
        print("usage: model_records.py MODEL_RUN_FOLDER CYCLES...", file=sys.stderr)
        return 2
    model_run = Path(arguments[0])
    saved = model_run / "model_parameters.json"
    if not saved.is_file():
        print(f"records: {saved} is missing; the model bench did not finish", file=sys.stderr)
        return 1
    parameters = model_bench.loaded(json.loads(saved.read_text()))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    points = []
    for cycles in [int(value) for value in arguments[1:]]:
        try:
            figures, cpu = lane_point(model_run, cycles)
            points.append((cycles, figures, f"{cpu / 60:.1f} CPU minutes"))
        except (MeasurementError, OSError) as error:
            points.append((cycles, None, str(error)))
        print(f"lane at {cycles} cycles: {points[-1][1]} {points[-1][2]}")

    rows = sweep(parameters)
    noisy, quiet, spurs = offsets(parameters)
    figure_folder = ROOT / "doc" / "figures"
    plot_sweep(rows, points, figure_folder / "model_sfdr_sweep.png")
    plot_offsets(noisy, quiet, figure_folder / "trimmed_offset_distribution.png")
    command = "make records"
    (ROOT / "doc" / "records.md").write_text(page(parameters, rows, points, noisy, quiet, spurs, commit, command))
    return 1 if any(result is None for _, result, _ in points) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
