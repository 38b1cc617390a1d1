# ============================================================================
# tests/test_waveform.py      Held-sample extraction from wrdata files
# ============================================================================

import numpy as np
import pytest

from cislane import post_lane, waveform
from cislane.spectrum import MeasurementError


def write_table(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_held_instants_sit_before_each_edge():
    instants = waveform.held_instants(20e-9, 2e-9, 3, 50e-12)
    assert instants == pytest.approx([21.95e-9, 23.95e-9, 25.95e-9])


def test_sample_at_interpolates(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "ramp.txt", time, 2.0 * time / 1e-9)
    read_time, values = waveform.read_wrdata(tmp_path / "ramp.txt")
    assert waveform.sample_at(read_time, values[:, 0], [0.25e-9, 0.75e-9]) == pytest.approx([0.5, 1.5])


def test_lane_record_recovers_tone_of_held_staircase(tmp_path):
    period = post_lane.PERIOD
    edges = np.arange(0, 80) * period
    level = 0.3 * np.sin(2 * np.pi * 960.9375e6 * (edges + period / 2))
    time = np.repeat(edges, 2) + np.tile([0.0, period * 0.999], edges.size)
    write_table(tmp_path / "held.txt", time, np.repeat(level, 2))
    record = post_lane.held_record(tmp_path / "held.txt")
    results = post_lane.figures(record)
    assert results["amplitude_peak_mv"] == pytest.approx(300.0, rel=1e-6)
    assert results["sfdr_dbc"] > 200


def test_sampling_the_wrong_phase_changes_the_record(tmp_path):
    period = post_lane.PERIOD
    edges = np.arange(0, 80) * period
    level = np.arange(80, dtype=float)
    time = np.repeat(edges, 2) + np.tile([0.0, period * 0.999], edges.size)
    write_table(tmp_path / "held.txt", time, np.repeat(level, 2))
    record = post_lane.held_record(tmp_path / "held.txt")
    assert record[0] == pytest.approx(post_lane.SETTLING)
    assert record[-1] == pytest.approx(post_lane.SETTLING + post_lane.POINTS - 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        waveform.read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("0 1\nzero one\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        waveform.read_wrdata(tmp_path / "bad.txt")


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 10e-9, 50)
    write_table(tmp_path / "held.txt", time, np.sin(time * 1e9))
    with pytest.raises(MeasurementError, match="outside the record"):
        post_lane.held_record(tmp_path / "held.txt")


def test_post_script_fails_without_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_lane.main() == 1
    assert "missing" in capsys.readouterr().err
