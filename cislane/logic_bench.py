# ============================================================================
# cislane/logic_bench.py      Trim controller testbenches in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from cislane.spectrum import MeasurementError

RTL = ["rtl/cislane_trim.sv", "rtl/cislane_trim_select.sv"]

# Each testbench: its sources after the RTL, and the figures it must print
TESTBENCHES = {
    "cislane_trim_tb": {
        "sources": ["tests/logic/cislane_trim_signed.sv", "tests/logic/cislane_lane_model.sv",
                    "tests/logic/cislane_trim_tb.sv"],
        "count": "checks",
        "figure": "failures",
    },
    "cislane_trim_reset_tb": {
        "sources": ["tests/logic/cislane_trim_reset_tb.sv"],
        "count": "checked",
        "figure": "unknown_outputs",
    },
}


# ============================================================================
# Output
# ============================================================================

def read_figure(text, name):
    """The one value printed as 'name = N'; a missing, repeated or garbled line fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise MeasurementError(f"expected one '{name} = N' line, found {len(lines)}")
    found = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not found:
        raise MeasurementError(f"garbled line: {lines[0]!r}")
    return int(found.group(1))


def testbench_figure(text, count, figure):
    """The figure of one testbench's output, which must have checked something."""
    checked = read_figure(text, count)
    if checked == 0:
        raise MeasurementError(f"the testbench made no checks ({count} = 0)")
    return read_figure(text, figure)


# ============================================================================
# Runs
# ============================================================================

def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def run_testbench(root, folder, top, sources):
    compiled = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(compiled)]
        + [str(root / source) for source in RTL + sources], folder / f"{top}.compile.log")
    return run(["vvp", "-n", str(compiled)], folder / f"{top}.log")


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for top, testbench in TESTBENCHES.items():
        text = run_testbench(root, folder, top, testbench["sources"])
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{top}: {line}")
        figures[testbench["figure"]] = testbench_figure(text, testbench["count"], testbench["figure"])
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
