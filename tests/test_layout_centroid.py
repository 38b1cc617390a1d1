# ============================================================================
# tests/test_layout_centroid.py      Centroids of the buffer core's matched pairs
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cislane.spectrum import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "cislane_buffer.gds"
PATTERNS = ROOT / "layout" / "patterns.tcl"

PAIRS = ("Q1", "Q2", "M1", "M3", "Cr", "Cs")
LIMIT_UM = 0.1

# ============================================================================
# Centroids
# ============================================================================


def centroid(points):
    if not points:
        raise MeasurementError("no units to take a centroid of")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def centroid_distance(side_p, side_n):
    return math.dist(centroid(side_p), centroid(side_n))


def pair_distances(devices, pairs=PAIRS):
    """Centroid distance and unit counts of each pair, from (pair, side, x, y) rows."""
    points = {(pair, side): [] for pair in pairs for side in "pn"}
    for pair, side, x, y in devices:
        if (pair, side) in points:
            points[(pair, side)].append((x, y))
    result = {}
    for pair in pairs:
        side_p, side_n = points[(pair, "p")], points[(pair, "n")]
        if not side_p or not side_n:
            raise MeasurementError(f"pair {pair} has {len(side_p)} units of side p and {len(side_n)} of side n")
        result[pair] = (centroid_distance(side_p, side_n), len(side_p), len(side_n))
    return result


def worst(distances):
    return max(distances.items(), key=lambda item: item[1][0])


# ============================================================================
# Devices of the drawn core
# ============================================================================

# Each unit's side is read from the drawn wiring, not from its instance
# name, which the script writes and LVS never compares. The flattened metal
# and vias are joined into nets named by the port labels, and each unit is
# known by the nets at its own terminals: Q1 by its base, Q2 by its collector,
# M3 by its drain on an output, Cr and Cs by their top plates. M1's drain net
# has no port, so it takes the side of the Q2 emitters that share it.

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS   = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT   = 25
METAL1, METAL2, METAL5, TOPMETAL1 = METALS[0], METALS[1], METALS[4], METALS[5]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()).to_dtype(layout.dbu))
        iterator.next()
    return found


def terminals(layout, cell):
    """Probe layers and points of a unit's terminals in its own coordinates."""
    if cell.name == "npn13G2":
        metal1 = sorted(shapes(layout, cell, METAL1), key=lambda box: box.center().y)
        emitter = shapes(layout, cell, METAL2)
        if len(metal1) < 2 or len(emitter) != 1:
            raise MeasurementError("npn13G2 has no base, collector and emitter metal")
        return {"base": (METAL1, metal1[0].center()), "collector": (METAL1, metal1[-1].center()),
                "emitter": (METAL2, emitter[0].center())}
    if cell.name in ("cislane_m1_unit", "cislane_m3_unit"):
        return {f"strip{index}": (METAL1, box.center())
                for index, box in enumerate(shapes(layout, cell, METAL1))}
    if cell.name == "cislane_cap_unit":
        bottom, top = shapes(layout, cell, METAL5), shapes(layout, cell, TOPMETAL1)
        if len(bottom) != 1 or len(top) != 1:
            raise MeasurementError("cislane_cap_unit has no single pair of plates")
        return {"bottom": (METAL5, bottom[0].center()), "top": (TOPMETAL1, top[0].center())}
    return None


def trace(layout):
    """Nets of the flattened top cell, named by the text labels on the metals."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    regions = {}
    for level, layer in enumerate(METALS):
        regions[layer] = extractor.make_layer(layout.layer(*layer), f"metal{level}")
        label = extractor.make_text_layer(layout.layer(layer[0], TEXT), f"label{level}")
        extractor.connect(regions[layer])
        extractor.connect(regions[layer], label)
    for level, layer in enumerate(VIAS):
        via = extractor.make_layer(layout.layer(*layer), f"via{level}")
        extractor.connect(via)
        extractor.connect(regions[METALS[level]], via)
        extractor.connect(via, regions[METALS[level + 1]])
    extractor.extract_netlist()
    return extractor, regions


def read_devices(path):
    """(pair, side, x, y) of every matched unit, dummies left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    units = []
    for instance in top.each_inst():
        probes = terminals(layout, instance.cell)
        if probes is None:
            continue
        transform = instance.dcplx_trans
        placed = {role: (layer, transform * point) for role, (layer, point) in probes.items()}
        units.append((instance.cell.name, instance.dbbox().center(), placed))
    if not units:
        raise MeasurementError(f"{path} holds no units of the buffer core")

    top.flatten(True)
    extractor, regions = trace(layout)
    classified = []
    for cell, centre, placed in units:
        nets = {}
        for role, (layer, point) in placed.items():
            net = extractor.probe_net(regions[layer], point)
            if net is None:
                raise MeasurementError(f"{cell} at {centre}: nothing drawn at its {role}")
            nets[role] = (net.name or "", net.cluster_id)
        classified.append((cell, centre, nets))

    # Q2 first, because its emitters name the M1 drain nets
    emitter_side = {}
    for cell, centre, nets in classified:
        if cell == "npn13G2" and nets["base"][0] == "vb2" and nets["collector"][0] in ("outp", "outn"):
            emitter_side.setdefault(nets["emitter"][1], set()).add(nets["collector"][0][-1])

    devices = []
    for cell, centre, nets in classified:
        names = {name for name, _ in nets.values()}
        where = f"{cell} at ({centre.x:.2f}, {centre.y:.2f})"
        if names == {"vss"}:
            continue
        if cell == "npn13G2":
            base, collector = nets["base"][0], nets["collector"][0]
            if base in ("inp", "inn"):
                devices.append(("Q1", base[-1], centre.x, centre.y))
            elif base == "vb2" and collector in ("outp", "outn"):
                devices.append(("Q2", collector[-1], centre.x, centre.y))
            else:
                raise MeasurementError(f"{where}: base on '{base}', collector on '{collector}'")
        elif cell == "cislane_cap_unit":
            top_plate = nets["top"][0]
            if top_plate in ("repp", "repn"):
                devices.append(("Cr", top_plate[-1], centre.x, centre.y))
            elif top_plate in ("holdp", "holdn"):
                devices.append(("Cs", top_plate[-1], centre.x, centre.y))
            else:
                raise MeasurementError(f"{where}: top plate on '{top_plate}'")
        else:
            drains = {net for net in nets.values() if net[0] != "vss"}
            if "vss" not in names or len(drains) != 1:
                raise MeasurementError(f"{where}: strips on {sorted(names)}")
            name, cluster = drains.pop()
            sides = emitter_side.get(cluster, set())
            if name in ("outp", "outn"):
                devices.append(("M3", name[-1], centre.x, centre.y))
            elif not name and len(sides) == 1:
                devices.append(("M1", next(iter(sides)), centre.x, centre.y))
            else:
                raise MeasurementError(f"{where}: drain on '{name}', a net of Q2 emitters of sides {sorted(sides)}")
    return devices


# ============================================================================
# Arithmetic
# ============================================================================

def test_abba_row_shares_its_centroid():
    side_p = [(0.0, 0.0), (21.3, 0.0)]
    side_n = [(7.1, 0.0), (14.2, 0.0)]
    assert centroid_distance(side_p, side_n) == pytest.approx(0.0, abs=1e-12)


def test_known_offset_in_two_dimensions():
    side_p = [(0.0, 0.0), (10.0, 0.0)]
    side_n = [(3.0, 4.0), (13.0, 4.0)]
    assert centroid_distance(side_p, side_n) == pytest.approx(5.0)


def test_one_swapped_unit_moves_the_centroids_apart():
    # p n n p with its last two units swapped: p at 0 and 2, n at 1 and 3 pitches
    side_p = [(0.0, 0.0), (20.2, 0.0)]
    side_n = [(10.1, 0.0), (30.3, 0.0)]
    assert centroid_distance(side_p, side_n) == pytest.approx(10.1)
    assert centroid_distance(side_n, side_p) == pytest.approx(10.1)


def test_pair_distances_and_worst_in_both_orders():
    rows = [("M1", "p", 0.0, 0.0), ("M1", "n", 2.0, 0.0), ("M3", "p", 0.0, 0.0), ("M3", "n", 0.0, 0.5)]
    distances = pair_distances(rows, pairs=("M1", "M3"))
    assert distances["M1"] == (pytest.approx(2.0), 1, 1)
    assert distances["M3"][0] == pytest.approx(0.5)
    assert worst(distances)[0] == "M1"
    assert worst(dict(reversed(list(distances.items()))))[0] == "M1"


def test_missing_side_or_pair_fails():
    rows = [("M1", "p", 0.0, 0.0), ("M1", "n", 2.0, 0.0), ("M3", "p", 0.0, 0.0)]
    with pytest.raises(MeasurementError, match="M3"):
        pair_distances(rows, pairs=("M1", "M3"))
    with pytest.raises(MeasurementError, match="Q2"):
        pair_distances(rows, pairs=("M1", "Q2"))
    with pytest.raises(MeasurementError):
        centroid([])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no layout"):
        read_devices(tmp_path / "cislane_buffer.gds")


# ============================================================================
# Tracing, on a two-unit layout
# ============================================================================

def two_units(path, label_second=True):
    """Two sampling units 20 um apart whose top plates reach holdp and holdn."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("cislane_cap_unit")
    unit.shapes(layout.layer(*METAL5)).insert(db.Box(0, 0, 8000, 8000))
    unit.shapes(layout.layer(*TOPMETAL1)).insert(db.Box(1000, 1000, 7000, 7000))
    top = layout.create_cell("cislane_buffer")
    for x in (0, 20000):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
    top.shapes(layout.layer(*METAL5)).insert(db.Box(7000, 3000, 21000, 5000))
    top.shapes(layout.layer(METAL5[0], TEXT)).insert(db.Text("vss", 10000, 4000))
    for x, name in ((0, "holdp"), (20000, "holdn")):
        top.shapes(layout.layer(133, 0)).insert(db.Box(x + 3000, 3000, x + 5000, 5000))
        top.shapes(layout.layer(134, 0)).insert(db.Box(x + 2000, 2000, x + 6000, 6000))
        if name == "holdp" or label_second:
            top.shapes(layout.layer(134, TEXT)).insert(db.Text(name, x + 4000, 4000))
    layout.write(str(path))
    return path


def test_sides_come_from_the_drawn_nets(tmp_path):
    devices = read_devices(two_units(tmp_path / "two.gds"))
    assert sorted(devices) == [("Cs", "n", 24.0, 4.0), ("Cs", "p", 4.0, 4.0)]
    assert pair_distances(devices, pairs=("Cs",))["Cs"][0] == pytest.approx(20.0)


def test_unit_on_an_unnamed_net_fails(tmp_path):
    with pytest.raises(MeasurementError, match="top plate"):
        read_devices(two_units(tmp_path / "two.gds", label_second=False))


# ============================================================================
# Orders of the layout script, for the counts the design may take
# ============================================================================

def pattern_arrays(commands):
    """Arrays that layout/patterns.tcl builds, each a list of rows bottom to top."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise MeasurementError("tclsh not found")
    # tclsh reading its standard input goes on after an error, so the script
    # stops itself with a nonzero status
    body = "".join(f"puts \"array {name}\"\nforeach row [{command}] {{puts \"row $row\"}}\n"
                   for name, command in commands)
    script = (f"if {{[catch {{\nsource {{{PATTERNS}}}\n{body}}} message]}} "
              "{\nputs stderr $message\nexit 1\n}\n")
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasurementError(f"tclsh: {result.stderr.strip()}")
    arrays = {}
    for line in result.stdout.splitlines():
        word, _, rest = line.partition(" ")
        if word == "array":
            current = arrays.setdefault(rest, [])
        elif word == "row":
            current.append(rest.split())
        else:
            raise MeasurementError(f"tclsh printed '{line}'")
    if set(arrays) != {name for name, _ in commands}:
        raise MeasurementError("tclsh printed fewer arrays than asked")
    return arrays


def grid_devices(rows, kinds):
    """(pair, side, column, row) of each unit, columns counted from the row's middle."""
    devices = []
    for row_index, row in enumerate(rows):
        middle = (len(row) - 1) / 2.0
        for column, kind in enumerate(row):
            if kind in kinds:
                devices.append((*kinds[kind], column - middle, float(row_index)))
    return devices


SINK_KINDS = {"A": ("M1", "p"), "B": ("M1", "n"), "C": ("M3", "p"), "D": ("M3", "n")}
CAP_KINDS = {"rp": ("Cr", "p"), "rn": ("Cr", "n"), "sp": ("Cs", "p"), "sn": ("Cs", "n")}
ROW_KINDS = {"p": ("Q", "p"), "n": ("Q", "n")}


def test_orders_are_common_centroid_for_every_count():
    commands = [("sink 15 3", "sink_rows 15 3 12")]
    commands += [(f"sink {m1} {m3}", f"sink_rows {m1} {m3} 12")
                 for m1 in range(2, 21, 2) for m3 in range(2, 21, 2)]
    commands += [(f"row {units}", f"list [abba_row {units}]") for units in range(2, 21, 2)]
    commands += [(f"cap {cr}", f"cap_rows {cr} 4") for cr in range(6, 10)]
    arrays = pattern_arrays(commands)

    for name, rows in arrays.items():
        kind, *counts = name.split()
        if kind == "sink":
            table, pairs, wanted = SINK_KINDS, ("M1", "M3"), dict(zip(("M1", "M3"), map(int, counts)))
        elif kind == "cap":
            table, pairs, wanted = CAP_KINDS, ("Cr", "Cs"), {"Cr": int(counts[0]), "Cs": 4}
        else:
            table, pairs, wanted = ROW_KINDS, ("Q",), {"Q": int(counts[0])}
        assert kind != "sink" or max(len(row) for row in rows) <= 12, name
        for pair, (distance, count_p, count_n) in pair_distances(grid_devices(rows, table), pairs).items():
            assert (count_p, count_n) == (wanted[pair], wanted[pair]), name
            assert distance == pytest.approx(0.0, abs=1e-9), name


def test_order_with_uneven_counts_is_refused():
    with pytest.raises(MeasurementError, match="same parity"):
        pattern_arrays([("sink 16 3", "sink_rows 16 3 12")])


# ============================================================================
# Drawn core
# ============================================================================

def test_drawn_core_is_common_centroid(capsys):
    distances = pair_distances(read_devices(GDS))
    with capsys.disabled():
        print(f"\ncentroid distances in {GDS.relative_to(ROOT)}")
        for pair, (distance, count_p, count_n) in distances.items():
            print(f"  {pair:<3} {count_p:>3} + {count_n:<3} units  {distance:8.4f} um")
    for pair, (distance, count_p, count_n) in distances.items():
        assert count_p == count_n, f"{pair}: {count_p} units of side p against {count_n} of side n"
        assert distance <= LIMIT_UM, f"{pair}: centroids {distance:.3f} um apart"
