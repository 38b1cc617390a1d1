# ============================================================================
# tests/test_post_buffer.py      Buffer post script on synthetic records
# ============================================================================

import numpy as np
import pytest

from cislane import post_buffer
from cislane.spectrum import MeasurementError

FREQUENCY = 960.9375e6


def write_held(path, hd2=0.0, hd3=0.0, amplitude=0.38, stop=150e-9):
    time = np.linspace(0.0, stop, 60001)
    phase = 2 * np.pi * FREQUENCY * time + 0.2
    held = amplitude * (np.sin(phase) + hd2 * np.sin(2 * phase + 0.4) + hd3 * np.sin(3 * phase + 1.1))
    np.savetxt(path, np.column_stack([time, held]))


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post_buffer.main()
    output = capsys.readouterr()
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.out.splitlines()}
    return status, values, output.err


def test_known_third_harmonic(tmp_path, monkeypatch, capsys):
    write_held(tmp_path / "held.txt", hd3=1e-3)
    status, values, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["sfdr_dbc"] == pytest.approx(60.0, abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert values["amplitude_peak_mv"] == pytest.approx(380.0, rel=1e-3)


@pytest.mark.parametrize("hd2, hd3, worst", [(3e-3, 1e-3, 50.46), (1e-3, 3e-3, 50.46)])
def test_worst_spur_in_both_orders(tmp_path, monkeypatch, capsys, hd2, hd3, worst):
    write_held(tmp_path / "held.txt", hd2=hd2, hd3=hd3)
    status, values, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["sfdr_dbc"] == pytest.approx(worst, abs=0.05)


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    write_held(tmp_path / "held.txt", stop=100e-9)
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "outside the record" in error


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "missing" in error


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "held.txt").write_text("0.0 0.1\n1e-9 nan\n")
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not finite" in error


def test_read_instants_are_two_nanoseconds_apart(tmp_path):
    time = np.linspace(0.0, 150e-9, 1501)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, time]))
    record = post_buffer.held_record(tmp_path / "held.txt")
    assert record[0] == pytest.approx(20e-9)
    assert np.diff(record) == pytest.approx(np.full(63, 2e-9))
