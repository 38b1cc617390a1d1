# ============================================================================
# tests/test_post_replica.py      Replica post script on synthetic followers
# ============================================================================

import numpy as np
import pytest

from cislane import post_replica
from cislane.spectrum import MeasurementError


def write_follower(path, cubic, current_ma=0.5, stop=41.625e-9):
    time = np.linspace(0.0, stop, 20001)
    phase = 2 * np.pi * post_replica.FREQUENCY * time
    drive = 0.4 * np.sin(phase)
    volts = 1e-3 * current_ma / post_replica.COLLECTOR_SIEMENS
    collector = 1.66 + volts * np.cos(phase) + 0.1 * volts * np.cos(2 * phase)
    np.savetxt(path, np.column_stack([time, drive - cubic * drive ** 3, time, collector]))


def expected_hd3_dbc(cubic, amplitude=0.4):
    fundamental = amplitude - 0.75 * cubic * amplitude ** 3
    third = 0.25 * cubic * amplitude ** 3
    return 20 * np.log10(third / fundamental)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_cubic_gives_its_known_hd3(tmp_path):
    write_follower(tmp_path / "follower.txt", 0.01)
    record = post_replica.follower_record(tmp_path / "follower.txt")
    assert post_replica.hd3_dbc(record[:, 0]) == pytest.approx(expected_hd3_dbc(0.01), abs=0.05)


def test_swing_is_the_peak_of_the_tone(tmp_path):
    write_follower(tmp_path / "follower.txt", 0.0, current_ma=0.8)
    record = post_replica.follower_record(tmp_path / "follower.txt")
    assert post_replica.collector_swing_ma(record[:, 1]) == pytest.approx(0.8, rel=1e-3)


def test_collector_admittance_of_rc_and_cpd():
    # 1/40.78 ohm and 5.68 mS of 0.941 pF at 960.9375 MHz, in quadrature
    assert post_replica.COLLECTOR_SIEMENS == pytest.approx(25.17e-3, rel=2e-3)


def test_gain_and_ratio_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_follower(tmp_path / "replica_on.txt", 0.001, current_ma=0.2)
    write_follower(tmp_path / "replica_open.txt", 0.01, current_ma=0.8)
    assert post_replica.main() == 0
    result = figures(capsys.readouterr().out)
    assert result["hd3_gain_db"] == pytest.approx(20.0, abs=0.1)
    assert result["collector_swing_on_ma"] == pytest.approx(0.2, rel=1e-3)
    assert result["collector_swing_open_ma"] == pytest.approx(0.8, rel=1e-3)
    assert result["collector_swing_ratio"] == pytest.approx(0.25, rel=1e-3)

    write_follower(tmp_path / "replica_on.txt", 0.01, current_ma=0.8)
    write_follower(tmp_path / "replica_open.txt", 0.001, current_ma=0.2)
    assert post_replica.main() == 0
    result = figures(capsys.readouterr().out)
    assert result["hd3_gain_db"] == pytest.approx(-20.0, abs=0.1)
    assert result["collector_swing_ratio"] == pytest.approx(4.0, rel=1e-3)


def test_short_transient_fails(tmp_path):
    write_follower(tmp_path / "follower.txt", 0.01, stop=20e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        post_replica.follower_record(tmp_path / "follower.txt")


def test_record_without_current_fails(tmp_path):
    write_follower(tmp_path / "follower.txt", 0.01)
    table = np.loadtxt(tmp_path / "follower.txt")
    np.savetxt(tmp_path / "follower.txt", table[:, :2])
    with pytest.raises(MeasurementError, match="columns"):
        post_replica.follower_record(tmp_path / "follower.txt")


def test_missing_open_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_follower(tmp_path / "replica_on.txt", 0.001)
    assert post_replica.main() == 1
    assert "missing" in capsys.readouterr().err
