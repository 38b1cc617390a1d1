# ============================================================================
# layout/pcells.py      Kit PCells of the buffer core, one GDS
# ============================================================================
#
# klayout -zz -r layout/pcells.py -rd out=build/layout/pcells.gds
#
# The finger geometry of each MOS unit and the upper terminal of Rc are
# written to pcells.tcl beside the GDS, and the placement script reads them,
# so a new W, L or ng, or a new length of Rc, needs no edit of
# layout/cislane_buffer.tcl.

import os

import pya

DEVICES = [
    ("cislane_m1_unit",   "nmos", {"model": "sg13_lv_nmos", "w": "40u", "l": "0.5u", "ng": "10"}),
    ("cislane_m3_unit",   "nmos", {"model": "sg13_lv_nmos", "w": "40u", "l": "0.5u", "ng": "10"}),
    ("cislane_cap_unit",  "cmim", {"model": "cap_cmim", "w": "8.12u", "l": "8.12u"}),
    ("cislane_cap_decap", "cmim", {"model": "cap_cmim", "w": "25u", "l": "25u"}),
    ("cislane_rc",        "rppd", {"model": "res_rppd", "w": "10u", "l": "1.6u", "b": "0"}),
]

ACTIV   = (1, 0)
GATPOLY = (5, 0)
METAL1  = (8, 0)


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(index).each()),
                  key=lambda box: box.left)


def unit_geometry(layout, cell):
    """Tcl lines with the size, gates and source-drain strips of a MOS unit."""
    name = cell.name
    active = max(boxes(layout, cell, ACTIV), key=lambda box: box.width() * box.height())
    gates = [box for box in boxes(layout, cell, GATPOLY) if box.height() > active.height()]
    strips = [box for box in boxes(layout, cell, METAL1) if box.height() >= active.height()]
    if not gates or len(strips) != len(gates) + 1:
        raise SystemExit(f"{name}: {len(gates)} gates and {len(strips)} strips, not a row of fingers")
    if active.left != 0 or active.bottom != 0:
        raise SystemExit(f"{name}: active area does not start at the cell origin")

    def values(numbers):
        return "{" + " ".join(f"{number:.3f}" for number in numbers) + "}"

    return [
        f"set unit({name},width)       {active.width():.3f}",
        f"set unit({name},height)      {active.height():.3f}",
        f"set unit({name},length)      {gates[0].width():.3f}",
        f"set unit({name},poly_bottom) {gates[0].bottom:.3f}",
        f"set unit({name},gates)       {values(box.center().x for box in gates)}",
        f"set unit({name},strips)      {values(box.center().x for box in strips)}",
    ]


def resistor_geometry(layout, cell):
    """Tcl line with the lower edge of a resistor's upper terminal strip."""
    strips = sorted(boxes(layout, cell, METAL1), key=lambda box: box.bottom)
    if len(strips) != 2:
        raise SystemExit(f"{cell.name}: {len(strips)} Metal1 strips, not two terminals")
    return [f"set unit({cell.name},top_terminal) {strips[1].bottom:.3f}"]


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# One PCell at a time, each made static under its own name
geometry = []
for name, pcell, parameters in DEVICES:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"PCell {pcell} not found in SG13_dev")
    static = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    layout.cell(static).name = name
    if pcell == "nmos":
        geometry += unit_geometry(layout, layout.cell(static))
    elif pcell == "rppd":
        geometry += resistor_geometry(layout, layout.cell(static))

layout.write(out)
with open(os.path.splitext(out)[0] + ".tcl", "w") as tcl:
    tcl.write("# Written by layout/pcells.py with " + os.path.basename(out) + "\n")
    tcl.write("\n".join(geometry) + "\n")
