#!/usr/bin/env python3
# ============================================================================
# crossed_table.py      Crossed-corner results page from signoff sim runs
# ============================================================================

import os
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossed/cislane_crossed.toml")
RUNS = Path("build/signoff")


def corner_settings():
    table = tomllib.loads(CONFIG.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def describe(corner):
    passives = corner.get("res", "typ")
    return (f"{corner['process']}, passives {passives}, {corner['temp']} C, "
            f"VDD {corner['vdd']} V, VCCA {corner['params']['vcca']} V")


def main(samples, names):
    settings = corner_settings()
    # CROSSED_COMMIT names the commit the runs were made on, where the page is
    # written after later commits
    commit = os.environ.get("CROSSED_COMMIT") or subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = "" if os.environ.get("CROSSED_COMMIT") else subprocess.run(
        ["git", "status", "--porcelain", "--untracked-files=no"],
        capture_output=True, text=True, check=True).stdout.strip()
    lines = [
        "# Cislane at crossed corners",
        "",
        "These corners cross the process, passive, temperature and supply settings that the "
        "specification's ranges allow but the five sign-off corners do not combine. "
        f"Every figure comes from `make crossed` on commit {commit}"
        f"{' with uncommitted changes' if dirty else ''}, which runs `signoff sim` on "
        f"`{CONFIG}` one corner at a time, once with the benches track, startup, lane and "
        "dacstep and once with the comparator bench, with the buffer core simulated from its "
        "extracted layout and every other cell from its schematic. "
        f"The comparator rows use {samples} mismatch samples per corner and "
        "describe the comparator cell of that commit. The tables are the runs' own "
        "spec/table.md, and a row that misses its limit is listed as missed. These corners "
        "are not part of the sign-off.",
        "",
    ]
    for number, name in enumerate(names, start=1):
        if name not in settings:
            raise SystemExit(f"corner {name} is not in {CONFIG}")
        lines += [f"## {number} {name}", "", f"Corner {name} is {describe(settings[name])}.", ""]
        for folder in (RUNS / f"crossed.{name}", RUNS / f"crossed.{name}.comp"):
            table = folder / "spec" / "table.md"
            if not table.is_file():
                raise SystemExit(f"{table} is missing: the run in {folder} did not finish")
            lines += [f"Run `{folder}`:", "", table.read_text().strip(), ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main(int(sys.argv[1]), sys.argv[2:])
