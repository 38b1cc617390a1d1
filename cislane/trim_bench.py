# ============================================================================
# cislane/trim_bench.py      Trim search at 27 C, offset read at the corner
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from cislane import waveform
from cislane.spectrum import MeasurementError

PERIOD = 2e-9
READ_BEFORE_EDGE = 50e-12
NOMINAL = {"temp": 27.0, "vdd": 1.2, "vcca": 1.8}

SEARCH_COLUMNS = ["holdp", "holdn", "cmp", "test", "swap", "done", "clamp",
                  "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                  "code5", "code4", "code3", "code2", "code1", "code0"]
CORNER_COLUMNS = ["holdp", "holdn"]

# Cycles whose held samples are averaged (sample k is read just before edge k+1)
PRETRIM_READS = 4
FIRST_TRIAL = 32

# The corner deck runs each code from its own operating point, counting
# cycles from zero in each of its three records.
CORNER_CYCLES = range(4, 12)
CODE31_CYCLES = range(3, 5)
CODE32_CYCLES = range(3, 5)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
"""


# ============================================================================
# Decks
# ============================================================================

def nominal_header(text):
    """The corner's header with 27 C and nominal supplies; models and seed are kept."""
    replaced = 0
    lines = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".temp"):
            line, replaced = f".temp {NOMINAL['temp']:g}", replaced + 1
        elif re.match(r"\.param\s+vdd\s*=", lowered):
            line, replaced = f".param vdd={NOMINAL['vdd']:g}", replaced + 1
        elif re.match(r"\.param\s+vcca\s*=", lowered):
            line, replaced = f".param vcca={NOMINAL['vcca']:g}", replaced + 1
        lines.append(line)
    if replaced != 3:
        raise MeasurementError(f"header has {replaced} of its .temp, vdd and vcca lines")
    return "\n".join(lines) + "\n"


def prepare(folder, header_text, netlist, root):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    (folder / "header.spice").write_text(header_text)
    shutil.copyfile(netlist, folder / "cells.spice")
    shutil.copyfile(root / "spice" / "cislane.spice", folder / "lane.spice")


def run_deck(folder, deck):
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice failed in {folder} (exit {result.returncode}), see {log}")


def read_trace(path, columns):
    time, values = waveform.read_wrdata(path, len(columns))
    return time, {name: values[:, index] for index, name in enumerate(columns)}


def at_cycles(time, values, cycles):
    instants = waveform.held_instants(0.0, PERIOD, max(cycles) + 1, READ_BEFORE_EDGE)
    return waveform.sample_at(time, values, instants[list(cycles)])


def held_mv(time, trace, cycles):
    return 1e3 * float(np.mean(at_cycles(time, trace["holdp"] - trace["holdn"], cycles)))


def corner_figures(folder, steps=True):
    """Held offset with the trimmed code, and code 31 less code 32, from the corner deck."""
    at_corner = held_mv(*read_trace(folder / "trace.txt", CORNER_COLUMNS), CORNER_CYCLES)
    if not steps:
        return at_corner, None
    code31 = held_mv(*read_trace(folder / "code31.txt", CORNER_COLUMNS), CODE31_CYCLES)
    code32 = held_mv(*read_trace(folder / "code32.txt", CORNER_COLUMNS), CODE32_CYCLES)
    return at_corner, code31 - code32


# ============================================================================
# Search record
# ============================================================================

def bits_to_code(levels, threshold):
    weights = 2 ** np.arange(5, -1, -1)
    return weights @ (np.asarray(levels) > threshold).astype(int)


def pass_codes(test, swap, trial, decision):
    """Codes of the two passes from the per-cycle record of the search.

    The last cycle of a pass tries bit 0. A high decision keeps the bit in
    the first pass; the second pass inverts the decision.
    """
    codes = []
    for crossed in (False, True):
        cycles = np.flatnonzero(test & (swap == crossed))
        if cycles.size == 0:
            raise MeasurementError(f"the {'second' if crossed else 'first'} pass never ran")
        last = cycles[-1]
        keep = bool(decision[last]) != crossed
        if trial[last] % 2 != 1:
            raise MeasurementError(f"last trial {trial[last]} of a pass does not try bit 0")
        codes.append(int(trial[last]) if keep else int(trial[last]) - 1)
    return codes


def first_trial_cycles(test, swap, trial, count=PRETRIM_READS):
    """The last `count` cycles of the first trial, code 32 with the inputs straight.

    Code 32 is the untrimmed mid-scale and is tried first, so the held offset at
    the end of its wait is the offset before trim.
    """
    cycles = np.flatnonzero(test & ~swap & (trial == FIRST_TRIAL))
    if cycles.size == 0:
        raise MeasurementError(f"the search never tried code {FIRST_TRIAL}")
    breaks = np.flatnonzero(np.diff(cycles) != 1)
    run = cycles[:breaks[0] + 1] if breaks.size else cycles
    if run.size < count:
        raise MeasurementError(f"the first trial lasted {run.size} cycles, fewer than {count}")
    return run[-count:]


def averaged_code(first, second):
    return (first + second + 1) // 2


def search_figures(time, trace, vdd):
    threshold = vdd / 2
    cycles = range(int(round(time[-1] / PERIOD)) - 1)
    level = {name: at_cycles(time, trace[name], cycles) for name in trace}
    test = level["test"] > threshold
    swap = level["swap"] > threshold
    decision = level["cmp"] > threshold
    trial = bits_to_code([level[f"trim{bit}"] for bit in range(5, -1, -1)], threshold)
    first, second = pass_codes(test, swap, trial, decision)
    pretrim = first_trial_cycles(test, swap, trial)
    final = [level[f"code{bit}"][-1] for bit in range(5, -1, -1)]
    code = int(bits_to_code(np.array(final)[:, None], threshold)[0])
    if code != averaged_code(first, second):
        raise MeasurementError(f"controller code {code} is not the rounded mean of {first} and {second}")
    if level["done"][-1] < threshold:
        raise MeasurementError("the search did not finish")
    return {
        "pass1_code": first,
        "pass2_code": second,
        "code": code,
        "clamp": int(level["clamp"][-1] > threshold),
        "pretrim_cycles": pretrim,
    }


# ============================================================================
# Bench
# ============================================================================

def is_nominal(environment):
    """True where the corner's own temperature and supplies are the search's."""
    try:
        values = {"temp": float(environment["SIGNOFF_TEMP"]), "vdd": float(environment["SIGNOFF_VDD"]),
                  "vcca": float(environment["SIGNOFF_VCCA"])}
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"corner settings missing or garbled: {error}")
    return all(abs(values[name] - NOMINAL[name]) < 1e-9 for name in NOMINAL)


def fuse_lines(code, steps):
    bits = [(code >> bit) & 1 for bit in range(6)]
    lines = [f".param trimmed_{bit} = {{{value} * vdd}}\n" for bit, value in enumerate(bits)]
    return "".join(lines) + f".csparam step_runs = {int(steps)}\n"


def fused_code_run(folder, header, netlist, root, code, steps=True):
    """Held offset with `code`, and the step at codes 31 and 32, each from its operating point."""
    prepare(folder, header, netlist, root)
    (folder / "fuse.spice").write_text(fuse_lines(code, steps))
    run_deck(folder, root / "benches" / "trim_corner.sp")
    return corner_figures(folder, steps)


def main():
    root = Path.cwd()
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    controller = root / "build" / "rtl" / "cislane_trim.vvp"
    if not controller.is_file():
        raise MeasurementError(f"{controller} is missing; run make rtl")

    # search at 27 C, nominal supplies
    search = run_folder / "search"
    nominal = nominal_header(header_text)
    prepare(search, nominal, netlist, root)
    (search / "controller.spice").write_text(
        f'.model cislane_trim_model d_cosim simulation="ivlng" sim_args=["{controller}"]\n')
    run_deck(search, root / "benches" / "trim_search.sp")
    time, trace = read_trace(search / "trace.txt", SEARCH_COLUMNS)
    figures = search_figures(time, trace, NOMINAL["vdd"])
    pretrim = held_mv(time, trace, figures.pop("pretrim_cycles"))

    # The fused code is read from the operating point, as after power-up in
    # mission mode, so no self-heating tail of the last code change is left.
    at_nominal = is_nominal(os.environ)
    trimmed, trimmed_step = fused_code_run(run_folder / "trimmed", nominal, netlist, root,
                                           figures["code"], steps=at_nominal)
    if at_nominal:
        at_corner, step = trimmed, trimmed_step
    else:
        at_corner, step = fused_code_run(run_folder / "corner", header_text, netlist, root,
                                         figures["code"])

    results = dict(figures)
    results.update({
        "offset_pretrim_mv": pretrim,
        "offset_trimmed_signed_mv": trimmed,
        "offset_trimmed_mv": abs(trimmed),
        "offset_corner_signed_mv": at_corner,
        "offset_corner_mv": abs(at_corner),
        "step_mv": step,
    })
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
