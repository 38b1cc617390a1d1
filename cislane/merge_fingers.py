# ============================================================================
# cislane/merge_fingers.py      Parallel MOS fingers of an extraction merged
# ============================================================================

import re
import sys
from pathlib import Path

from cislane import netlist
from cislane.spectrum import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ng")
SIDE_PARAMETERS = {"ad": "as", "pd": "ps"}

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
      "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


# ============================================================================
# Netlist lines
# ============================================================================

def mos_device(line):
    """Name, nodes, model and parameters of an X line of a kit MOS, else None."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x" or len(fields) < 6:
        return None
    model = fields[5].lower()
    if model not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator:
            raise MeasurementError(f"MOS line has a field that is no parameter: {line}")
        parameters[key.lower()] = value
    parameters.setdefault("ng", "1")
    if parameters.get("m", "1") not in ("1", "1.0"):
        raise MeasurementError(f"MOS line already carries a multiplier: {line}")
    return fields[0], fields[1:5], model, parameters


def merge_key(nodes, model, parameters):
    """Devices merge when gate, bulk, model, length and the drain-source pair agree."""
    drain, gate, source, bulk = nodes
    fixed = tuple(sorted((key, value) for key, value in parameters.items()
                         if key not in SUMMED and key not in SIDE_PARAMETERS
                         and key not in SIDE_PARAMETERS.values()))
    return (model, gate, bulk, tuple(sorted((drain, source))), fixed)


# ============================================================================
# Merge
# ============================================================================

def merge(text):
    """The netlist with each group of parallel MOS fingers written as one device.

    Widths, finger counts and the drain and source areas and perimeters add up,
    with the areas of a finger drawn the other way round swapped, so the
    junctions are those of the layout. One device per group also draws one
    mismatch sample over the whole width, as the schematic does.
    """
    lines = netlist.logical_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = mos_device(line)
        if device is None:
            continue
        name, nodes, model, parameters = device
        key = merge_key(nodes, model, parameters)
        if key not in groups:
            groups[key] = {"index": index, "name": name, "nodes": nodes, "model": model,
                           "parameters": parameters, "totals": {}, "members": []}
            order.append(key)
        group = groups[key]
        flipped = nodes[0] != group["nodes"][0]
        for parameter in SUMMED:
            group["totals"][parameter] = group["totals"].get(parameter, 0.0) + number(parameters[parameter])
        for drain_side, source_side in SIDE_PARAMETERS.items():
            for own, other in ((drain_side, source_side), (source_side, drain_side)):
                if own not in parameters:
                    continue
                target = other if flipped else own
                group["totals"][target] = group["totals"].get(target, 0.0) + number(parameters[own])
        group["members"].append(index)

    replaced = {}
    for key in order:
        group = groups[key]
        parameters = dict(group["parameters"])
        for parameter, total in group["totals"].items():
            parameters[parameter] = f"{int(round(total))}" if parameter == "ng" else f"{total:.6g}"
        fields = [group["name"], *group["nodes"], group["model"]]
        fields += [f"{key}={value}" for key, value in parameters.items()]
        replaced[group["index"]] = " ".join(fields)
        for member in group["members"][1:]:
            replaced[member] = None

    merged = []
    for index, line in enumerate(lines):
        if index in replaced:
            if replaced[index] is not None:
                merged.append(replaced[index])
        else:
            merged.append(line)
    return "\n".join(merged) + "\n", len(lines) - len(merged)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m cislane.merge_fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        if not source.is_file():
            raise MeasurementError(f"extracted netlist {source} is missing")
        text, removed = merge(source.read_text())
        if ".subckt" not in text.lower():
            raise MeasurementError(f"{source} holds no subcircuit")
    except MeasurementError as error:
        print(f"merge fingers: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* {target.name}: written by cislane/merge_fingers.py from {source.name}, "
                      f"{removed} parallel fingers merged\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
