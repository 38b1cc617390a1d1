# ============================================================================
# cislane/device_check.py      Largest lv device voltage in a bench run
# ============================================================================

import os
import sys
from pathlib import Path

from cislane import netlist, rawfile
from cislane.spectrum import MeasurementError


def lv_peak(run_folder, raw_names, instance, scope):
    """Largest |Vgs|, |Vgd| or |Vds| over the lv devices under `scope` in every raw file."""
    text = (run_folder / "cells.spice").read_text() + "\n" + (run_folder / "run.sp").read_text()
    subckts = netlist.parse_subckts(text)
    nodes, master = netlist.instance_line(text, instance)
    devices = [device for device in netlist.lv_devices(subckts, master, nodes, instance)
               if device[0].startswith(scope)]
    if not devices:
        raise MeasurementError(f"no lv device under {scope}")
    peaks = []
    for raw_name in raw_names:
        vectors = rawfile.read_raw(run_folder / raw_name)
        voltage = {netlist.net_name(name): wave for name, wave in vectors.items()}
        peaks += netlist.device_voltages(devices, voltage)
    return max(peaks, key=lambda entry: entry[2])


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m cislane.device_check SCOPE RAW...", file=sys.stderr)
        return 2
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        device, pair, value = lv_peak(run_folder, arguments[1:], "xlane", arguments[0])
    except (MeasurementError, OSError) as error:
        print(f"device check: {error}", file=sys.stderr)
        return 1
    print(f"lv_vmax_v = {value:.4f}")
    print(f"lv_vmax_device: {device} {pair}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
