# ============================================================================
# tests/test_post_lane_open.py      Held records at two instants of the hold
# ============================================================================

import numpy as np
import pytest

from cislane import post_lane, post_lane_open
from cislane.spectrum import MeasurementError

PERIOD = post_lane.PERIOD
FALL = 1.03e-9
STOP = 148e-9


def held_trace(cubic, vdd=1.2, amplitude=0.37, inverted=False):
    """Track high for the first half of each period; each held value settles on its
    tone sample before the fall and drifts to the sample less a cubic term by the
    next edge."""
    time = np.arange(0.0, STOP, 2e-12)
    phase = time % PERIOD
    period_index = np.floor(time / PERIOD)
    sample = amplitude * np.sin(2 * np.pi * post_lane.CYCLES * (period_index - post_lane.SETTLING)
                                / post_lane.POINTS)
    end = PERIOD - post_lane.READ_BEFORE_EDGE
    drift = np.clip((phase - FALL) / (end - FALL), 0.0, 1.0)
    held = np.where(phase < FALL - 100e-12, 0.0, sample - cubic * sample ** 3 * drift)
    track = vdd * np.clip((FALL - phase) / 20e-12 + 0.5, 0.0, 1.0)
    if inverted:
        track = vdd - track
    return time, held, track


def write_trace(path, *trace):
    time, held, track = trace
    np.savetxt(path, np.column_stack([time, held, time, track]))


def expected_hd3_dbc(cubic, amplitude=0.37):
    return 20 * np.log10(0.25 * cubic * amplitude ** 3 / (amplitude - 0.75 * cubic * amplitude ** 3))


def test_two_instants_give_their_own_hd3(tmp_path):
    write_trace(tmp_path / "held.txt", *held_trace(0.05))
    end_of_hold, sampled = post_lane_open.records(tmp_path / "held.txt", 1.2)
    assert post_lane.figures(end_of_hold)["hd3_dbc"] == pytest.approx(expected_hd3_dbc(0.05), abs=0.1)
    assert post_lane.figures(sampled)["hd3_dbc"] < -100


def test_falling_phase_is_the_track_edge():
    time, _, track = held_trace(0.0)
    assert post_lane_open.falling_phase(time, track, 0.6) == pytest.approx(FALL, abs=1e-12)


def test_rising_track_is_not_taken_for_the_fall():
    time, _, track = held_trace(0.0, inverted=True)
    try:
        phase = post_lane_open.falling_phase(time, track, 0.6)
    except MeasurementError:
        return
    assert abs(phase - FALL) > 0.5e-9


def test_track_that_never_falls_fails(tmp_path):
    time, held, track = held_trace(0.0)
    write_trace(tmp_path / "held.txt", time, held, np.full_like(track, 1.2))
    with pytest.raises(MeasurementError, match="fell 0 times"):
        post_lane_open.records(tmp_path / "held.txt", 1.2)


def test_missing_and_garbled_records_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post_lane_open.main() == 1
    assert "missing" in capsys.readouterr().err
    write_trace(tmp_path / "held.txt", *held_trace(0.05))
    with open(tmp_path / "held.txt", "a") as record:
        record.write("1.5e-07 garbled\n")
    assert post_lane_open.main() == 1
    assert "not numeric" in capsys.readouterr().err


def test_main_prints_both_instants(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_trace(tmp_path / "held.txt", *held_trace(0.05))
    assert post_lane_open.main() == 0
    output = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(output["hd3_dbc"]) == pytest.approx(expected_hd3_dbc(0.05), abs=0.1)
    assert float(output["hd3_sampling_dbc"]) < -100
