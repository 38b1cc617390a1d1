# ============================================================================
# cislane/post_replica.py      Replica bench: follower HD3, currents, codes
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from cislane import netlist, spectrum, waveform

FREQUENCY = 960.9375e6
CYCLES = 32
POINTS = 1024
SETTLING_CYCLES = 8

# the two input amplitudes of the HD3 runs
LARGE_VPPD = 0.8
SMALL_VPPD = 0.4

# Rc (rppd 10u/1.6u) and Cpd (cap_cmim 25u x 25u) at tt. The extracted core
# gives its parallel Q1 units no device names, so the collector current is
# taken from the collector node through the admittance that it drives.
RC_OHM = 48.55
CPD_FARAD = 0.941e-12
COLLECTOR_SIEMENS = abs(1.0 / RC_OHM + 2j * np.pi * FREQUENCY * CPD_FARAD)

# records written by the deck, with their vectors
RECORDS = {
    "on":       ("replica_on.txt", 4),
    "open":     ("replica_open.txt", 2),
    "on_0v4":   ("replica_on_0v4.txt", 1),
    "open_0v4": ("replica_open_0v4.txt", 1),
    "code0":    ("replica_code0.txt", 1),
    "code63":   ("replica_code63.txt", 1),
}
UNITS_FILE = "replica_units.ngs"


# ============================================================================
# Replica units in the simulated netlist
# ============================================================================

def subckt_cards(text, name):
    """Element cards of one subcircuit, continuation lines joined, lower case."""
    cards = []
    inside = False
    for line in netlist.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0] in (".ends", ".end"):
            if inside:
                return cards
            continue
        if inside:
            cards.append(" ".join(words))
    raise spectrum.MeasurementError(f"subcircuit {name} is missing or has no .ends")


def instance(card):
    """Name, nodes and model of an X card, parameters dropped."""
    words = [word for word in card.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def replica_units(text, side="p", instance_path="xbuf"):
    """Vectors of the Q2 collector currents and of the replica capacitor currents of one side.

    Q2 is every npn13G2 with its collector on the output and its emitter on
    the Q2 emitter node. The replica is every capacitor from the plate to
    that node, drawn units and wiring alike; a unit written the other way
    round carries its current negated, so it is listed apart.
    """
    output, emitter, plate = f"out{side}", f"emit{side}", f"rep{side}"
    q2, forward, backward = [], [], []
    for card in subckt_cards(text, "cislane_buffer"):
        if card.startswith("x"):
            name, nodes, model = instance(card)
            if model == "npn13g2" and len(nodes) >= 3 and nodes[0] == output and nodes[2] == emitter:
                q2.append(f"@q.{instance_path}.{name}.qnpn13g2[ic]")
            elif model == "cap_cmim" and len(nodes) == 2 and set(nodes) == {plate, emitter}:
                vector = f"@c.{instance_path}.{name}.c1[i]"
                (forward if nodes[0] == plate else backward).append(vector)
        elif card.startswith("c"):
            words = card.split()
            if set(words[1:3]) == {plate, emitter}:
                vector = f"@c.{instance_path}.{words[0]}[i]"
                (forward if words[1] == plate else backward).append(vector)
    if not q2:
        raise spectrum.MeasurementError(f"no npn13G2 from {output} to {emitter} in cislane_buffer")
    if not forward + backward:
        raise spectrum.MeasurementError(f"no capacitor from {plate} to {emitter} in cislane_buffer")
    return q2, forward, backward


def units_script(text):
    q2, forward, backward = replica_units(text)
    return "\n".join([
        "*ng_script",
        f"set q2_units = ( {' '.join(q2)} )",
        f"set cr_forward = ( {' '.join(forward)} )",
        f"set cr_backward = ( {' '.join(backward)} )",
        "",
    ])


def check_units(path):
    """The units file that the deck sourced must name Q2 and the replica."""
    path = Path(path)
    if not path.is_file():
        raise spectrum.MeasurementError(f"units file {path} is missing")
    lists = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "set" and words[2] == "=":
            lists[words[1]] = [word for word in words[3:] if word not in "()"]
    if not lists.get("q2_units") or not lists.get("cr_forward", []) + lists.get("cr_backward", []):
        raise spectrum.MeasurementError(f"units file {path} names no Q2 unit or no replica capacitor")
    return lists


# ============================================================================
# Records
# ============================================================================

def follower_record(path, columns=2):
    """The deck's vectors, the last 32 periods on 1024 points."""
    time, values = waveform.read_wrdata(path, columns=columns)
    start = SETTLING_CYCLES / FREQUENCY
    instants = start + np.arange(POINTS) * CYCLES / (FREQUENCY * POINTS)
    return waveform.sample_at(time, values, instants)


def hd3_dbc(record):
    return spectrum.harmonic_dbc(record, CYCLES, 3, CYCLES)


def hd3_slope(hd3_large, hd3_small, large=LARGE_VPPD, small=SMALL_VPPD):
    """HD3 growth in dB per dB of input; a lone cubic term gives 2."""
    if not large > small > 0:
        raise spectrum.MeasurementError(f"amplitudes {large} and {small} are not ordered")
    return (hd3_large - hd3_small) / (20.0 * np.log10(large / small))


def tone(record):
    """Complex amplitude of the tone bin of a coherent record (peak, phase of a cosine)."""
    values = np.asarray(record, dtype=float)
    spectrum.power_spectrum(values)
    if not 0 < CYCLES < values.size // 2:
        raise spectrum.MeasurementError(f"record of {values.size} points is too short")
    return 2.0 * np.fft.rfft(values - values.mean())[CYCLES] / values.size


def swing_peak(record):
    """Peak amplitude of the tone in a coherent record of CYCLES periods."""
    return float(abs(tone(record)))


def collector_swing_ma(collector_node):
    """Peak collector current of the tone (mA) from the collector node voltage."""
    return 1e3 * COLLECTOR_SIEMENS * swing_peak(collector_node)


def q2_against_replica(q2_collector, replica):
    """Q2's collector current against the replica capacitor current, as magnitude and phase.

    The replica current enters the Q2 emitter and Q2 draws that much less
    from the output, so the ideal is -1; the result is -Ic(Q2)/I(Cr), whose
    magnitude is the share that reaches the output and whose phase (degrees)
    is the lag of that share.
    """
    reference = tone(replica)
    if abs(reference) <= 0:
        raise spectrum.MeasurementError("the replica capacitor carries no current at the tone")
    ratio = -tone(q2_collector) / reference
    if abs(ratio) <= 0:
        raise spectrum.MeasurementError("Q2 carries no collector current at the tone")
    return float(abs(ratio)), float(np.degrees(np.angle(ratio)))


# ============================================================================
# Figures
# ============================================================================

def figures(run_folder):
    records = {key: follower_record(run_folder / name, columns) for key, (name, columns) in RECORDS.items()}
    check_units(run_folder / UNITS_FILE)
    result = {
        "hd3_on_dbc": hd3_dbc(records["on"][:, 0]),
        "hd3_open_dbc": hd3_dbc(records["open"][:, 0]),
        "hd3_on_0v4_dbc": hd3_dbc(records["on_0v4"][:, 0]),
        "hd3_open_0v4_dbc": hd3_dbc(records["open_0v4"][:, 0]),
        "hd3_on_code0_dbc": hd3_dbc(records["code0"][:, 0]),
        "hd3_on_code63_dbc": hd3_dbc(records["code63"][:, 0]),
    }
    result["hd3_gain_db"] = result["hd3_open_dbc"] - result["hd3_on_dbc"]
    result["hd3_on_slope"] = hd3_slope(result["hd3_on_dbc"], result["hd3_on_0v4_dbc"])
    result["hd3_open_slope"] = hd3_slope(result["hd3_open_dbc"], result["hd3_open_0v4_dbc"])

    swing_on = collector_swing_ma(records["on"][:, 1])
    swing_open = collector_swing_ma(records["open"][:, 1])
    if swing_open <= 0:
        raise spectrum.MeasurementError("no collector current swing with the replica open")
    result["collector_swing_on_ma"] = swing_on
    result["collector_swing_open_ma"] = swing_open
    result["collector_swing_ratio"] = swing_on / swing_open

    result["q2_share"], result["q2_phase_deg"] = q2_against_replica(records["on"][:, 2], records["on"][:, 3])
    return result


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments

    # the deck asks for the unit names before its transients; ngspice's shell
    # takes a redirection as its own, so the script writes the file itself
    if arguments[:1] == ["units"]:
        try:
            if len(arguments) != 3:
                raise spectrum.MeasurementError("usage: post_replica units NETLIST SCRIPT")
            netlist = Path(arguments[1])
            if not netlist.is_file():
                raise spectrum.MeasurementError(f"netlist {netlist} is missing")
            Path(arguments[2]).write_text(units_script(netlist.read_text()))
        except spectrum.MeasurementError as error:
            print(f"replica units: {error}", file=sys.stderr)
            return 1
        return 0

    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(run_folder)
    except spectrum.MeasurementError as error:
        print(f"replica post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
