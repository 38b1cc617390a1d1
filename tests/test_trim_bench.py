# ============================================================================
# tests/test_trim_bench.py      Pass codes, header and corner reads of the trim bench
# ============================================================================

import numpy as np
import pytest

from cislane import trim_bench
from cislane.spectrum import MeasurementError

HEADER = """* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.option seed=3
.temp 105
.param vdd=1.26
.param vcca=1.89
"""


def search_record(crossing, comparator_offset):
    """Per-cycle record of an ideal two-pass search around a continuous crossing."""
    test, swap, trial, decision = [], [], [], []
    for crossed in (False, True):
        result = 0
        for bit in range(5, -1, -1):
            candidate = result | (1 << bit)
            held = crossing - candidate
            seen = (-held if crossed else held) + comparator_offset
            high = seen > 0
            keep = high != crossed
            test.append(True)
            swap.append(crossed)
            trial.append(candidate)
            decision.append(high)
            if keep:
                result = candidate
    return [np.array(values) for values in (test, swap, trial, decision)]


def test_pass_codes_straddle_the_crossing():
    first, second = trim_bench.pass_codes(*search_record(20.3, 1.2))
    assert (first, second) == (21, 19)
    assert trim_bench.averaged_code(first, second) == 20


def test_pass_codes_with_negative_comparator_offset():
    first, second = trim_bench.pass_codes(*search_record(20.3, -1.7))
    assert (first, second) == (18, 22)


def test_averaged_code_rounds_half_up_for_each_parity():
    assert trim_bench.averaged_code(21, 19) == 20
    assert trim_bench.averaged_code(19, 21) == 20
    assert trim_bench.averaged_code(20, 21) == 21
    assert trim_bench.averaged_code(21, 20) == 21
    assert trim_bench.averaged_code(0, 63) == 32


def test_bits_to_code_is_msb_first():
    levels = [[1.2], [0.0], [0.0], [0.0], [0.0], [1.2]]
    assert trim_bench.bits_to_code(np.array(levels)[:, 0], 0.6) == 33


def test_missing_second_pass_fails():
    test, swap, trial, decision = search_record(20.3, 0.0)
    with pytest.raises(MeasurementError, match="second pass"):
        trim_bench.pass_codes(test[:6], swap[:6], trial[:6], decision[:6])


def test_first_trial_cycles_are_the_end_of_the_code_32_wait():
    trial = np.array([0, 0, 32, 32, 32, 32, 32, 48, 48, 40, 32, 32, 32, 32, 32])
    test = np.array([False, False] + [True] * 13)
    swap = np.array([False] * 10 + [True] * 5)
    assert list(trim_bench.first_trial_cycles(test, swap, trial, 3)) == [4, 5, 6]


def test_first_trial_too_short_fails():
    trial = np.array([0, 32, 32, 16])
    test = np.array([False, True, True, True])
    swap = np.zeros(4, dtype=bool)
    with pytest.raises(MeasurementError, match="fewer than 4"):
        trim_bench.first_trial_cycles(test, swap, trial)


def test_search_without_code_32_fails():
    trial = np.array([0, 16, 16, 16, 16])
    with pytest.raises(MeasurementError, match="never tried"):
        trim_bench.first_trial_cycles(np.ones(5, dtype=bool), np.zeros(5, dtype=bool), trial)


def test_nominal_header_keeps_models_and_seed():
    text = trim_bench.nominal_header(HEADER)
    assert ".temp 27" in text and ".param vdd=1.2" in text and ".param vcca=1.8" in text
    assert ".option seed=3" in text and "mos_tt_mismatch" in text
    assert "105" not in text and "1.26" not in text


def test_header_without_temperature_fails():
    with pytest.raises(MeasurementError, match="2 of its"):
        trim_bench.nominal_header(HEADER.replace(".temp 105\n", ""))


# ----------------------------------------------------------------------------
# Corner deck records
# ----------------------------------------------------------------------------

def write_record(path, held_mv, settle_mv=0.0, cycles=12):
    """A wrdata file of holdp and holdn whose difference settles to held_mv."""
    time = np.arange(0, 2e-9 * cycles + 1e-12, 50e-12)
    held = 1e-3 * (held_mv + settle_mv * np.exp(-time / 1e-9))
    holdp = 0.55 + held / 2
    holdn = 0.55 - held / 2
    np.savetxt(path, np.column_stack([time, holdp, time, holdn]))


def test_corner_figures_read_offset_and_step(tmp_path):
    write_record(tmp_path / "trace.txt", -1.4, settle_mv=0.5)
    write_record(tmp_path / "code31.txt", 0.45, settle_mv=2.0, cycles=5)
    write_record(tmp_path / "code32.txt", 0.15, settle_mv=2.0, cycles=5)
    at_corner, step = trim_bench.corner_figures(tmp_path)
    assert at_corner == pytest.approx(-1.4, abs=1e-3)
    assert step == pytest.approx(0.30, abs=1e-3)


def test_corner_step_keeps_its_sign(tmp_path):
    write_record(tmp_path / "trace.txt", 0.2)
    write_record(tmp_path / "code31.txt", 0.10, cycles=5)
    write_record(tmp_path / "code32.txt", 0.35, cycles=5)
    assert trim_bench.corner_figures(tmp_path)[1] == pytest.approx(-0.25, abs=1e-3)


def test_corner_record_missing_fails(tmp_path):
    write_record(tmp_path / "trace.txt", 0.2)
    write_record(tmp_path / "code31.txt", 0.45, cycles=5)
    with pytest.raises(MeasurementError, match="missing"):
        trim_bench.corner_figures(tmp_path)


def test_corner_record_too_short_fails(tmp_path):
    write_record(tmp_path / "trace.txt", 0.2)
    write_record(tmp_path / "code31.txt", 0.45, cycles=3)
    write_record(tmp_path / "code32.txt", 0.15, cycles=5)
    with pytest.raises(MeasurementError, match="outside the record"):
        trim_bench.corner_figures(tmp_path)


def test_nominal_corner_is_recognised():
    settings = {"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCCA": "1.8"}
    assert trim_bench.is_nominal(settings)
    assert not trim_bench.is_nominal(dict(settings, SIGNOFF_VDD="1.14"))
    assert not trim_bench.is_nominal(dict(settings, SIGNOFF_TEMP="105"))


def test_garbled_corner_settings_fail():
    with pytest.raises(MeasurementError, match="garbled"):
        trim_bench.is_nominal({"SIGNOFF_TEMP": "warm", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCCA": "1.8"})
    with pytest.raises(MeasurementError, match="missing"):
        trim_bench.is_nominal({"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"})


def test_fuse_lines_give_each_bit_lsb_first():
    text = trim_bench.fuse_lines(37, steps=False)
    assert ".param trimmed_0 = {1 * vdd}" in text and ".param trimmed_1 = {0 * vdd}" in text
    assert ".param trimmed_5 = {1 * vdd}" in text and ".param trimmed_3 = {0 * vdd}" in text
    assert ".csparam step_runs = 0" in text
    assert ".csparam step_runs = 1" in trim_bench.fuse_lines(37, steps=True)
