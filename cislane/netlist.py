# ============================================================================
# cislane/netlist.py      Flattening SPICE subcircuits to kit devices
# ============================================================================

import re

import numpy as np

from cislane.spectrum import MeasurementError

LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(text):
    """Lines with continuations joined, comments and control blocks dropped."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """Subcircuits of a netlist: name -> (ports, instances); instances are (name, nodes, master)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if current is not None and keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise MeasurementError(f"instance line '{line}' has no master")
            current[2].append((keyword, positional[:-1], positional[-1]))
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return subckts


def flatten(subckts, master, nets, path, found):
    """Kit devices under one instance: appends (path, model, nodes)."""
    if master not in subckts:
        found.append((path, master, nets))
        return
    ports, instances = subckts[master]
    if len(ports) != len(nets):
        raise MeasurementError(f"{path} has {len(nets)} nodes for the {len(ports)} ports of {master}")
    binding = dict(zip(ports, nets))
    for name, nodes, child in instances:
        child_nets = [binding.get(node, f"{path}.{node}") for node in nodes]
        flatten(subckts, child, child_nets, f"{path}.{name}", found)


def lv_devices(subckts, master, nets, path):
    """lv MOS devices under an instance, each as (path, {d, g, s, b: flat net})."""
    found = []
    flatten(subckts, master, [net.lower() for net in nets], path, found)
    devices = []
    for device_path, model, nodes in found:
        if model in LV_MOS:
            if len(nodes) != 4:
                raise MeasurementError(f"{device_path} has {len(nodes)} terminals")
            devices.append((device_path, dict(zip("dgsb", nodes))))
    return devices


def ground(net):
    return net in ("0", "gnd", "vss!")


def device_voltages(devices, voltage):
    """Largest |Vgs|, |Vgd| and |Vds| of each device over the record.

    `voltage` maps a flat net to its waveform. A device whose nets are not all
    in it is an error, because the check must not pass by leaving it out.
    """
    largest = []
    for device_path, nodes in devices:
        waves = {}
        for terminal in "dgs":
            net = nodes[terminal]
            if ground(net):
                waves[terminal] = 0.0
            elif net in voltage:
                waves[terminal] = np.asarray(voltage[net], dtype=float)
            else:
                raise MeasurementError(f"net {net} of {device_path} was not saved")
        pairs = {"gs": waves["g"] - waves["s"], "gd": waves["g"] - waves["d"], "ds": waves["d"] - waves["s"]}
        peaks = {pair: float(np.max(np.abs(value))) for pair, value in pairs.items()}
        worst = max(peaks, key=peaks.get)
        largest.append((device_path, worst, peaks[worst]))
    return largest


def instance_line(text, name):
    """Nodes and master of a top-level instance of a deck."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == name:
            positional = [word.lower() for word in words[1:] if "=" not in word]
            return positional[:-1], positional[-1]
    raise MeasurementError(f"deck has no instance {name}")


def net_name(vector):
    match = re.fullmatch(r"v\((.*)\)", vector.strip().lower())
    return match.group(1) if match else vector.strip().lower()
