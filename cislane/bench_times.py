# ============================================================================
# cislane/bench_times.py      Run time of every bench in a sign-off run
# ============================================================================

import sys
from pathlib import Path

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "command.log", "post.log")


def run_seconds(folder):
    """Seconds between the deck being written and the last log line of one run."""
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    ends = [folder / name for name in ENDS if (folder / name).is_file()]
    if not starts or not ends:
        return None
    return max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)


def bench_table(spec_folder):
    table = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        seconds = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        seconds = [value for value in seconds if value is not None]
        table[bench.name] = (len(seconds), sum(seconds))
    return table


def main(arguments):
    root = Path(arguments[0]) if arguments else Path("build/signoff")
    spec_folders = sorted(root.glob("*/spec"))
    if not spec_folders:
        print(f"bench times: no spec folder under {root}", file=sys.stderr)
        return 1
    total = 0.0
    for spec_folder in spec_folders:
        print(f"bench run times in {spec_folder} (one ngspice thread a run)")
        for bench, (runs, seconds) in bench_table(spec_folder).items():
            total += seconds
            print(f"  {bench:10s} {runs:4d} runs {seconds / 60:8.1f} min")
    print(f"  all benches {total / 60:8.1f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
