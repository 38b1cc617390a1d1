# ============================================================================
# cislane/rawfile.py      Reading ngspice binary raw files
# ============================================================================

from pathlib import Path

import numpy as np

from cislane.spectrum import MeasurementError


def read_raw(path):
    """Vectors of the first plot of a real binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"raw file {path} has no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"raw file {path} is complex")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"raw file {path} has no variable or point count")
    if len(names) != count:
        raise MeasurementError(f"raw file {path} lists {len(names)} of {count} variables")
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size < count * points:
        raise MeasurementError(f"raw file {path} is cut short")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
