# ============================================================================
# tests/test_merge_fingers.py      Parallel MOS fingers merged
# ============================================================================

import pytest

from cislane import merge_fingers
from cislane.spectrum import MeasurementError

NETLIST = """.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X4 a g vss vss cap_cmim l=8u w=8u
Cw0 a b 1f
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge_fingers.mos_device(line)
        if device:
            found[device[0]] = device
    return found


def test_parallel_fingers_add_width_and_fingers():
    text, removed = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert removed == 1
    assert set(merged) == {"X0", "X2", "X3"}
    parameters = merged["X0"][3]
    assert merge_fingers.number(parameters["w"]) == pytest.approx(8e-6)
    assert parameters["ng"] == "2"


def test_flipped_finger_adds_its_areas_to_the_right_side():
    text, _ = merge_fingers.merge(NETLIST)
    parameters = devices(text)["X0"][3]
    assert merge_fingers.number(parameters["ad"]) == pytest.approx(0.76e-12 + 0.76e-12)
    assert merge_fingers.number(parameters["as"]) == pytest.approx(0.5e-12 + 1.36e-12)
    assert merge_fingers.number(parameters["pd"]) == pytest.approx(4.38e-6 + 4.38e-6)
    assert merge_fingers.number(parameters["ps"]) == pytest.approx(3e-6 + 8.68e-6)


def test_other_drain_or_length_stays_apart():
    text, _ = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert merge_fingers.number(merged["X2"][3]["w"]) == pytest.approx(4e-6)
    assert merge_fingers.number(merged["X3"][3]["l"]) == pytest.approx(0.13e-6)
    assert "X4 a g vss vss cap_cmim" in text and "Cw0 a b 1f" in text


def test_continuation_lines_are_joined():
    text = NETLIST.replace(" l=0.5u pre_layout=0\nX1", "\n+ l=0.5u pre_layout=0\nX1", 1)
    merged, removed = merge_fingers.merge(text)
    assert removed == 1 and merge_fingers.number(devices(merged)["X0"][3]["w"]) == pytest.approx(8e-6)


def test_garbled_parameter_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        merge_fingers.merge(NETLIST.replace("w=4u l=0.5u", "w=four l=0.5u", 1))


def test_multiplied_device_fails():
    with pytest.raises(MeasurementError, match="multiplier"):
        merge_fingers.merge(NETLIST.replace("pre_layout=0\nX1", "pre_layout=0 m=2\nX1", 1))


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
