# ============================================================================
# tests/test_bench_times.py      Run times from run folders
# ============================================================================

import os

from cislane import bench_times


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_runs_add_up_per_bench(tmp_path):
    spec = tmp_path / "cislane" / "spec"
    make_run(spec / "lane" / "tt", 1000.0, 1090.0)
    make_run(spec / "lane" / "slow_cold", 1000.0, 1030.0)
    make_run(spec / "track" / "tt", 2000.0, 2012.0)
    table = bench_times.bench_table(spec)
    assert table == {"lane": (2, 120.0), "track": (1, 12.0)}


def test_run_without_log_is_not_counted(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("* deck\n")
    assert bench_times.run_seconds(folder) is None


def test_missing_run_tree_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no spec folder" in capsys.readouterr().err
