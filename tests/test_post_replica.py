# ============================================================================
# tests/test_post_replica.py      Replica post script on synthetic followers
# ============================================================================

import numpy as np
import pytest

from cislane import post_replica
from cislane.spectrum import MeasurementError

STOP = 41.625e-9
UNITS = """*ng_script
set q2_units = ( @q.xbuf.x434.qnpn13g2[ic] )
set cr_forward = ( @c.xbuf.x38.c1[i] )
set cr_backward = (  )
"""


def follower(amplitude, cubic, time):
    drive = amplitude * np.sin(2 * np.pi * post_replica.FREQUENCY * time)
    return drive - cubic * drive ** 3


def write_record(path, columns, stop=STOP):
    time = np.linspace(0.0, stop, 20001)
    table = np.column_stack([value for column in columns for value in (time, column(time))])
    np.savetxt(path, table)


def collector_volts(current_ma):
    return 1e-3 * current_ma / post_replica.COLLECTOR_SIEMENS


def write_joined(path, cubic, current_ma=0.5, share=0.85, phase_deg=-5.0, amplitude=0.2):
    omega = 2 * np.pi * post_replica.FREQUENCY
    lag = np.radians(phase_deg)
    write_record(path, [
        lambda t: follower(amplitude, cubic, t),
        lambda t: 1.66 + collector_volts(current_ma) * np.cos(omega * t),
        lambda t: 2.2e-3 - share * 0.9e-3 * np.cos(omega * t + lag),
        lambda t: 0.9e-3 * np.cos(omega * t),
    ])


def write_run(folder, on_cubic=0.001, open_cubic=0.01, small_on_cubic=None, small_open_cubic=None,
              on_ma=0.2, open_ma=0.8, **joined):
    write_joined(folder / "replica_on.txt", on_cubic, current_ma=on_ma, **joined)
    omega = 2 * np.pi * post_replica.FREQUENCY
    write_record(folder / "replica_open.txt", [
        lambda t: follower(0.2, open_cubic, t),
        lambda t: 1.66 + collector_volts(open_ma) * np.cos(omega * t),
    ])
    small_on = on_cubic if small_on_cubic is None else small_on_cubic
    small_open = open_cubic if small_open_cubic is None else small_open_cubic
    write_record(folder / "replica_on_0v4.txt", [lambda t: follower(0.1, small_on, t)])
    write_record(folder / "replica_open_0v4.txt", [lambda t: follower(0.1, small_open, t)])
    write_record(folder / "replica_code0.txt", [lambda t: follower(0.2, 0.002, t)])
    write_record(folder / "replica_code63.txt", [lambda t: follower(0.2, 0.004, t)])
    (folder / post_replica.UNITS_FILE).write_text(UNITS)


def expected_hd3_dbc(cubic, amplitude=0.2):
    fundamental = amplitude - 0.75 * cubic * amplitude ** 3
    third = 0.25 * cubic * amplitude ** 3
    return 20 * np.log10(third / fundamental)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


# ============================================================================
# HD3, slope and swing
# ============================================================================

def test_cubic_gives_its_known_hd3(tmp_path):
    write_joined(tmp_path / "follower.txt", 0.01)
    record = post_replica.follower_record(tmp_path / "follower.txt", columns=4)
    assert post_replica.hd3_dbc(record[:, 0]) == pytest.approx(expected_hd3_dbc(0.01), abs=0.05)


def test_slope_of_a_lone_cubic_is_two():
    assert post_replica.hd3_slope(expected_hd3_dbc(0.01, 0.2), expected_hd3_dbc(0.01, 0.1)) == \
        pytest.approx(2.0, abs=0.01)


def test_slope_of_a_cancellation_is_known(tmp_path, monkeypatch, capsys):
    # HD3 set to -90 dBc at 0.8 Vppd and -95 dBc at 0.4 Vppd: 5 dB over 6.02 dB
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    large = 4 * 10 ** (-90 / 20) / 0.2 ** 2
    small = 4 * 10 ** (-95 / 20) / 0.1 ** 2
    write_run(tmp_path, on_cubic=0.005, open_cubic=large, small_open_cubic=small)
    assert post_replica.main([]) == 0
    result = figures(capsys.readouterr().out)
    assert result["hd3_open_dbc"] == pytest.approx(-90.0, abs=0.05)
    assert result["hd3_open_0v4_dbc"] == pytest.approx(-95.0, abs=0.05)
    assert result["hd3_open_slope"] == pytest.approx(5.0 / 6.0206, abs=0.01)
    assert result["hd3_on_slope"] == pytest.approx(2.0, abs=0.01)


def test_amplitudes_out_of_order_fail():
    with pytest.raises(MeasurementError, match="not ordered"):
        post_replica.hd3_slope(-70.0, -80.0, large=0.4, small=0.8)


def test_swing_is_the_peak_of_the_tone(tmp_path):
    write_joined(tmp_path / "follower.txt", 0.0, current_ma=0.8)
    record = post_replica.follower_record(tmp_path / "follower.txt", columns=4)
    assert post_replica.collector_swing_ma(record[:, 1]) == pytest.approx(0.8, rel=1e-3)


def test_collector_admittance_of_rc_and_cpd():
    # 1/48.55 ohm and 5.68 mS of 0.941 pF at 960.9375 MHz, in quadrature
    assert post_replica.COLLECTOR_SIEMENS == pytest.approx(21.37e-3, rel=2e-3)


# ============================================================================
# Q2 against the replica current
# ============================================================================

@pytest.mark.parametrize("phase_deg", [-20.0, 20.0])
def test_q2_share_and_phase_in_both_signs(tmp_path, phase_deg):
    write_joined(tmp_path / "follower.txt", 0.0, share=0.8, phase_deg=phase_deg)
    record = post_replica.follower_record(tmp_path / "follower.txt", columns=4)
    share, phase = post_replica.q2_against_replica(record[:, 2], record[:, 3])
    assert share == pytest.approx(0.8, rel=1e-3)
    assert phase == pytest.approx(phase_deg, abs=0.05)


def test_q2_in_phase_with_the_replica_is_half_a_turn(tmp_path):
    # Q2 drawing more while the replica feeds more is the wrong sign, 180 degrees
    write_joined(tmp_path / "follower.txt", 0.0, share=-1.0, phase_deg=0.0)
    record = post_replica.follower_record(tmp_path / "follower.txt", columns=4)
    share, phase = post_replica.q2_against_replica(record[:, 2], record[:, 3])
    assert share == pytest.approx(1.0, rel=1e-3)
    assert abs(phase) == pytest.approx(180.0, abs=0.05)


def test_replica_without_current_fails(tmp_path):
    write_joined(tmp_path / "follower.txt", 0.0)
    record = post_replica.follower_record(tmp_path / "follower.txt", columns=4)
    with pytest.raises(MeasurementError, match="no current"):
        post_replica.q2_against_replica(record[:, 2], np.zeros(len(record)))


# ============================================================================
# Whole run
# ============================================================================

def test_gain_ratio_and_codes_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, on_cubic=0.001, open_cubic=0.01, on_ma=0.2, open_ma=0.8, share=0.85, phase_deg=-5.0)
    assert post_replica.main([]) == 0
    result = figures(capsys.readouterr().out)
    assert result["hd3_gain_db"] == pytest.approx(20.0, abs=0.1)
    assert result["collector_swing_on_ma"] == pytest.approx(0.2, rel=1e-3)
    assert result["collector_swing_open_ma"] == pytest.approx(0.8, rel=1e-3)
    assert result["collector_swing_ratio"] == pytest.approx(0.25, rel=1e-3)
    assert result["hd3_on_code0_dbc"] == pytest.approx(expected_hd3_dbc(0.002), abs=0.05)
    assert result["hd3_on_code63_dbc"] == pytest.approx(expected_hd3_dbc(0.004), abs=0.05)
    assert result["q2_share"] == pytest.approx(0.85, rel=1e-3)
    assert result["q2_phase_deg"] == pytest.approx(-5.0, abs=0.05)

    write_run(tmp_path, on_cubic=0.01, open_cubic=0.001, on_ma=0.8, open_ma=0.2)
    assert post_replica.main([]) == 0
    result = figures(capsys.readouterr().out)
    assert result["hd3_gain_db"] == pytest.approx(-20.0, abs=0.1)
    assert result["collector_swing_ratio"] == pytest.approx(4.0, rel=1e-3)


def test_short_transient_fails(tmp_path):
    write_record(tmp_path / "follower.txt", [lambda t: follower(0.2, 0.01, t)], stop=20e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        post_replica.follower_record(tmp_path / "follower.txt", columns=1)


def test_record_without_its_currents_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    table = np.loadtxt(tmp_path / "replica_on.txt")
    np.savetxt(tmp_path / "replica_on.txt", table[:, :4])
    assert post_replica.main([]) == 1
    assert "columns" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    with open(tmp_path / "replica_code63.txt", "a") as record:
        record.write("4.2e-08 nan-ish\n")
    assert post_replica.main([]) == 1
    assert "replica_code63.txt" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    (tmp_path / "replica_open_0v4.txt").unlink()
    assert post_replica.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_units_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    (tmp_path / post_replica.UNITS_FILE).unlink()
    assert post_replica.main([]) == 1
    assert "units file" in capsys.readouterr().err


# ============================================================================
# Units in the simulated netlist
# ============================================================================

NETLIST = """* cells
.subckt cislane_buffer inp inn repp repn outp outn holdp holdn vbn vb2 vcca vss
X424 colp inp outp vss npn13g2 nx=1
X434 outp vb2 emitp vss npn13g2 nx=1
X435 outp vb2
+ emitp vss npn13g2 nx=1
X438 outn vb2 emitn vss npn13g2 nx=1
X38 repp emitp cap_cmim l=8.12u w=8.12u
X39 emitp repp cap_cmim l=8.12u w=8.12u
X40 repn emitn cap_cmim l=8.12u w=8.12u
Cw39 emitp repp 5.07e-15
Cw40 emitp vss 1.2e-13
.ends cislane_buffer
.subckt cislane_trimdac outp emitp
X1 outp vb2 emitp vss npn13g2 nx=1
.ends
"""


def test_units_by_their_nodes_and_orientation():
    q2, forward, backward = post_replica.replica_units(NETLIST)
    assert q2 == ["@q.xbuf.x434.qnpn13g2[ic]", "@q.xbuf.x435.qnpn13g2[ic]"]
    assert forward == ["@c.xbuf.x38.c1[i]"]
    assert backward == ["@c.xbuf.x39.c1[i]", "@c.xbuf.cw39[i]"]


def test_units_script_is_sourced_as_a_script(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert post_replica.main(["units", str(netlist), str(tmp_path / "units.ngs")]) == 0
    lists = post_replica.check_units(tmp_path / "units.ngs")
    assert (tmp_path / "units.ngs").read_text().startswith("*ng_script\n")
    assert len(lists["q2_units"]) == 2 and len(lists["cr_backward"]) == 2


def test_core_without_q2_fails():
    text = NETLIST.replace("X434 outp", "X434 colp").replace("X435 outp", "X435 colp")
    with pytest.raises(MeasurementError, match="no npn13G2"):
        post_replica.replica_units(text)


def test_netlist_without_the_core_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("cislane_buffer", "cislane_other"))
    assert post_replica.main(["units", str(netlist), str(tmp_path / "units.ngs")]) == 1
    assert "cislane_buffer" in capsys.readouterr().err
    assert not (tmp_path / "units.ngs").exists()
