# ============================================================================
# tests/test_logic_bench.py      Figures read from the controller testbenches
# ============================================================================

from pathlib import Path

import pytest

from cislane import logic_bench
from cislane.spectrum import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

TESTBENCH_OUTPUT = """FAIL odd_even: code 31, expected 30 from 31 and 28 (cycle 246)
FAIL start_held: search ran again with start held high (cycle 1138)
checks = 952
failures = 2
cislane_trim_tb.sv:362: $finish called at 4410300 (1ps)
"""

RESET_OUTPUT = """FAIL in reset: start 2 cmp 2 clock 2 fuse 2: test x swap x trim xxxxxx code xxxxxx clamp x done x
checked = 216
unknown_outputs = 16
"""


def test_failures_are_read():
    assert logic_bench.testbench_figure(TESTBENCH_OUTPUT, "checks", "failures") == 2


def test_unknown_outputs_are_read():
    assert logic_bench.testbench_figure(RESET_OUTPUT, "checked", "unknown_outputs") == 16


def test_a_clean_run_reads_zero():
    text = "checks = 952\nfailures = 0\n"
    assert logic_bench.testbench_figure(text, "checks", "failures") == 0


def test_missing_figure_fails():
    # a run that ended before its last lines
    with pytest.raises(MeasurementError):
        logic_bench.testbench_figure("checks = 40\nFAIL even_even: no done\n", "checks", "failures")


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        logic_bench.testbench_figure("checks = 952\nfailures = x\n", "checks", "failures")


def test_repeated_figure_fails():
    # a time-out's figure followed by a second one must not pass
    with pytest.raises(MeasurementError):
        logic_bench.testbench_figure("checks = 9\nfailures = 1\nfailures = 0\n", "checks", "failures")


def test_run_without_checks_fails():
    with pytest.raises(MeasurementError):
        logic_bench.testbench_figure("checks = 0\nfailures = 0\n", "checks", "failures")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(MeasurementError):
        logic_bench.run_testbench(ROOT, tmp_path, "broken_tb", [str(broken)])


def test_testbench_ending_early_fails(tmp_path):
    early = tmp_path / "early_tb.sv"
    early.write_text("module early_tb; initial begin $display(\"checks = 3\"); $finish; end endmodule\n")
    text = logic_bench.run_testbench(ROOT, tmp_path, "early_tb", [str(early)])
    with pytest.raises(MeasurementError):
        logic_bench.testbench_figure(text, "checks", "failures")
