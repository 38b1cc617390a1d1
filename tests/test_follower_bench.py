# ============================================================================
# tests/test_follower_bench.py      Follower copy of the core and its figures
# ============================================================================

import numpy as np
import pytest

from cislane import follower_bench, post_replica
from cislane.spectrum import MeasurementError

CORE = """* core
.subckt cislane_buffer inp inn repp repn outp outn holdp holdn vbn vb2 vcca vss
X116 colp vcca vss rppd l=1.3u w=10u b=0
X424 colp inp outp vss npn13g2 nx=1
X434 outp vb2 emitp vss npn13g2 nx=1
X1 emitp vbn vss vss sg13_lv_nmos w=0.0006 l=0.5u
+ ng=150
X39 outp vbn vss vss sg13_lv_nmos w=0.00012 l=0.5u ng=30
X38 repp emitp cap_cmim l=8.12u w=8.12u
X414 coln inn outn vss npn13g2 nx=1
X438 outn vb2 emitn vss npn13g2 nx=1
X0 emitn vbn vss vss sg13_lv_nmos w=0.0006 l=0.5u ng=150
X20 outn vbn vss vss sg13_lv_nmos w=0.00012 l=0.5u ng=30
Cw37 emitp outp 3.8e-15
.ends cislane_buffer
"""


def test_terminals_are_brought_out_by_node():
    text, found = follower_bench.follower_core(CORE)
    assert found == {"q1": 2, "q2": 2, "m1": 2, "m3": 2}
    lines = text.splitlines()
    assert lines[0].split()[-6:] == ["m1drainp", "m1drainn", "m3drainp", "m3drainn", "emitp", "emitn"]
    assert "X424 q1colp inp outp vss npn13g2 nx=1" in lines
    assert "X434 q2colp vb2 q2emitp vss npn13g2 nx=1" in lines
    assert lines.count("X1 m1drainp vbn vss vss sg13_lv_nmos w=0.0006 l=0.5u ng=150") == 1
    assert "X20 m3drainn vbn vss vss sg13_lv_nmos w=0.00012 l=0.5u ng=30" in lines
    assert "X38 repp emitp cap_cmim l=8.12u w=8.12u" in lines
    assert "Cw37 emitp outp 3.8e-15" in lines


def test_core_without_a_part_fails():
    with pytest.raises(MeasurementError, match="no q2"):
        follower_bench.follower_core(CORE.replace("outp vb2 emitp", "colp vb2 emitp")
                                     .replace("outn vb2 emitn", "coln vb2 emitn"))
    with pytest.raises(MeasurementError, match="cislane_buffer is missing"):
        follower_bench.follower_core(CORE.replace(".ends cislane_buffer", ""))


def test_whole_figures_from_a_known_record(tmp_path):
    time = np.linspace(0.0, 41.625e-9, 20001)
    phase = 2 * np.pi * post_replica.FREQUENCY * time
    drive = 0.2 * np.sin(phase)
    follower = drive - 0.01 * drive ** 3
    current = 2 * (80e-6 * np.cos(phase) + 3e-6 * np.cos(3 * phase))
    np.savetxt(tmp_path / "whole.txt", np.column_stack([time, follower, time, drive, time, current]))
    figures = follower_bench.whole_figures(tmp_path)
    expected = 20 * np.log10(0.25 * 0.01 * 0.2 ** 3 / (0.2 - 0.75 * 0.01 * 0.2 ** 3))
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["hd3_input_dbc"] < -100
    assert figures["dac_tone_ua"] == pytest.approx(80.0, rel=1e-3)
    assert figures["dac_h3_ua"] == pytest.approx(3.0, rel=1e-3)


def test_whole_figures_without_the_dac_column_fail(tmp_path):
    time = np.linspace(0.0, 41.625e-9, 2001)
    np.savetxt(tmp_path / "whole.txt", np.column_stack([time, time, time, time]))
    with pytest.raises(MeasurementError, match="columns"):
        follower_bench.whole_figures(tmp_path)
