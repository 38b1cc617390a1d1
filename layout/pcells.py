# ============================================================================
# layout/pcells.py      Kit PCells of the buffer core, one GDS
# ============================================================================
#
# klayout -zz -r layout/pcells.py -rd out=build/layout/pcells.gds

import pya

DEVICES = [
    ("cislane_sink_unit", "nmos", {"model": "sg13_lv_nmos", "w": "40u", "l": "0.5u", "ng": "10"}),
    ("cislane_cap_unit",  "cmim", {"model": "cap_cmim", "w": "8.12u", "l": "8.12u"}),
    ("cislane_cap_decap", "cmim", {"model": "cap_cmim", "w": "25u", "l": "25u"}),
    ("cislane_rc",        "rppd", {"model": "res_rppd", "w": "10u", "l": "1.3u", "b": "0"}),
]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# One PCell at a time, each made static under its own name
for name, pcell, parameters in DEVICES:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"PCell {pcell} not found in SG13_dev")
    static = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    layout.cell(static).name = name

layout.write(out)
