# ============================================================================
# tests/test_post_replica.py      HD3 of a synthetic cubic follower
# ============================================================================

import numpy as np
import pytest

from cislane import post_replica
from cislane.spectrum import MeasurementError


def write_follower(path, cubic, stop=41.625e-9):
    time = np.linspace(0.0, stop, 20001)
    drive = 0.4 * np.sin(2 * np.pi * post_replica.FREQUENCY * time)
    np.savetxt(path, np.column_stack([time, drive - cubic * drive ** 3]))


def expected_hd3_dbc(cubic, amplitude=0.4):
    fundamental = amplitude - 0.75 * cubic * amplitude ** 3
    third = 0.25 * cubic * amplitude ** 3
    return 20 * np.log10(third / fundamental)


def test_cubic_gives_its_known_hd3(tmp_path):
    write_follower(tmp_path / "follower.txt", 0.01)
    record = post_replica.follower_record(tmp_path / "follower.txt")
    assert post_replica.hd3_dbc(record) == pytest.approx(expected_hd3_dbc(0.01), abs=0.05)


def test_gain_sign_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_follower(tmp_path / "replica_on.txt", 0.001)
    write_follower(tmp_path / "replica_open.txt", 0.01)
    assert post_replica.main() == 0
    output = capsys.readouterr().out
    gain = float(output.split("hd3_gain_db = ")[1].split()[0])
    assert gain == pytest.approx(20.0, abs=0.1)

    write_follower(tmp_path / "replica_on.txt", 0.01)
    write_follower(tmp_path / "replica_open.txt", 0.001)
    assert post_replica.main() == 0
    output = capsys.readouterr().out
    gain = float(output.split("hd3_gain_db = ")[1].split()[0])
    assert gain == pytest.approx(-20.0, abs=0.1)


def test_short_transient_fails(tmp_path):
    write_follower(tmp_path / "follower.txt", 0.01, stop=20e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        post_replica.follower_record(tmp_path / "follower.txt")


def test_missing_open_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_follower(tmp_path / "replica_on.txt", 0.001)
    assert post_replica.main() == 1
    assert "missing" in capsys.readouterr().err
