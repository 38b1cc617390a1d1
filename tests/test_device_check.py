# ============================================================================
# tests/test_device_check.py      Flattening and lv device voltages
# ============================================================================

import numpy as np
import pytest

from cislane import device_check, netlist, rawfile
from cislane.spectrum import MeasurementError

CELLS = """* cells
.subckt leaf a b vdd vss
XM1 a g1 b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 g1 vdd
+ a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XQ1 vdd a vss vss npn13G2 Nx=1
.ends
"""

DECK = """* deck
.subckt top in out vdd vss
xleaf in out vdd vss leaf
.ends top
xlane in out vdd 0 top
.control
tran 1n 10n
.endc
"""


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: test",
        "Date: today",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def lane_folder(tmp_path, vectors):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    write_raw(tmp_path / "nodes.raw", vectors)
    return tmp_path


def test_flatten_finds_lv_devices_with_parent_nets():
    text = CELLS + DECK
    subckts = netlist.parse_subckts(text)
    nodes, master = netlist.instance_line(text, "xlane")
    devices = dict(netlist.lv_devices(subckts, master, nodes, "xlane"))
    assert devices["xlane.xleaf.xm1"] == {"d": "in", "g": "xlane.xleaf.g1", "s": "out", "b": "0"}
    assert devices["xlane.xleaf.xm2"] == {"d": "xlane.xleaf.g1", "g": "vdd", "s": "in", "b": "vdd"}
    assert "xlane.xleaf.xq1" not in devices


def test_largest_voltage_in_either_order(tmp_path):
    time = np.linspace(0, 1e-8, 5)
    base = {"time": time, "v(in)": np.full(5, 0.5), "v(out)": np.full(5, 0.2),
            "v(vdd)": np.full(5, 1.2), "v(xlane.xleaf.g1)": np.array([0.0, 1.9, 0.0, 0.0, 0.0])}
    folder = lane_folder(tmp_path, base)
    device, pair, value = device_check.lv_peak(folder, ["nodes.raw"], "xlane", "xlane.xleaf")
    assert (device, pair, value) == ("xlane.xleaf.xm1", "gs", pytest.approx(1.7))

    swapped = dict(base)
    swapped["v(xlane.xleaf.g1)"] = np.zeros(5)
    swapped["v(vdd)"] = np.array([1.2, 1.2, 1.2, 2.5, 1.2])
    folder = lane_folder(tmp_path, swapped)
    device, pair, value = device_check.lv_peak(folder, ["nodes.raw"], "xlane", "xlane.xleaf")
    assert (device, pair, value) == ("xlane.xleaf.xm2", "gd", pytest.approx(2.5))


def test_unsaved_net_fails(tmp_path):
    time = np.linspace(0, 1e-8, 5)
    folder = lane_folder(tmp_path, {"time": time, "v(in)": np.zeros(5), "v(out)": np.zeros(5),
                                    "v(vdd)": np.ones(5)})
    with pytest.raises(MeasurementError, match="not saved"):
        device_check.lv_peak(folder, ["nodes.raw"], "xlane", "xlane.xleaf")


def test_truncated_raw_fails(tmp_path):
    time = np.linspace(0, 1e-8, 5)
    write_raw(tmp_path / "nodes.raw", {"time": time, "v(in)": np.zeros(5)})
    data = (tmp_path / "nodes.raw").read_bytes()
    (tmp_path / "nodes.raw").write_bytes(data[:-16])
    with pytest.raises(MeasurementError, match="cut short"):
        rawfile.read_raw(tmp_path / "nodes.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        rawfile.read_raw(tmp_path / "absent.raw")


def test_scope_with_no_device_fails(tmp_path):
    time = np.linspace(0, 1e-8, 5)
    folder = lane_folder(tmp_path, {"time": time})
    with pytest.raises(MeasurementError, match="no lv device"):
        device_check.lv_peak(folder, ["nodes.raw"], "xlane", "xlane.xother")
