# ============================================================================
# cislane/follower_bench.py      Follower HD3 on a linear load, outside CI
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

from cislane import netlist, post_replica
from cislane.spectrum import MeasurementError
from cislane.trim_bench import SPICEINIT, run_deck

INPUT_CMS = (1.3, 1.4, 1.5)
AMPLITUDES = (0.8, 0.4)
TRIAL_REPLICA_F = 400e-15
RAISED_COLLECTOR_V = 0.4
SWITCH_OHM = 50.0
SOURCE_OHM = 50.0
STIFF_SOURCE_OHM = 1e-3
SIDES = ("p", "n")


# ============================================================================
# Follower copy of the core
# ============================================================================

def buffer_cards(text):
    """The cislane_buffer subcircuit as cards, continuation lines joined, case kept."""
    cards, inside, header = [], False, None
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "cislane_buffer":
            inside, header = True, words
            continue
        if inside and words[0].lower() == ".ends":
            return header, cards
        if inside:
            cards.append(line)
    raise MeasurementError("cislane_buffer is missing from the netlist or has no .ends")


def follower_core(text):
    """cislane_buffer with the terminals that the linear-load decks move brought out.

    The copy is read by node, not by device name, so it follows a changed
    core: Q1 is every npn13G2 from an input to an output, Q2 every npn13G2
    from an output to a Q2 emitter, M1 every MOS drain on a Q2 emitter and
    M3 every MOS drain on an output, both with their gates on vbn. Their
    collectors, Q2's emitters and the drains become ports, and the deck
    joins them again.
    """
    header, cards = buffer_cards(text)
    kept, found = [], {"q1": 0, "q2": 0, "m1": 0, "m3": 0}
    for card in cards:
        if card[0] not in "xX":
            kept.append(card)
            continue
        name, nodes, model = post_replica.instance(card.lower())
        words = card.split()
        if model == "npn13g2" and len(nodes) >= 3:
            collector, base, emitter = nodes[:3]
            if collector in ("outp", "outn") and emitter in ("emitp", "emitn"):
                words[1], words[3] = "q2col" + emitter[-1], "q2emit" + emitter[-1]
                found["q2"] += 1
            elif base in ("inp", "inn") and emitter in ("outp", "outn"):
                words[1], found["q1"] = "q1col" + emitter[-1], found["q1"] + 1
        elif "nmos" in model and len(nodes) >= 2 and nodes[1] == "vbn":
            if nodes[0] in ("outp", "outn"):
                words[1], found["m3"] = "m3drain" + nodes[0][-1], found["m3"] + 1
            elif nodes[0] in ("emitp", "emitn"):
                words[1], found["m1"] = "m1drain" + nodes[0][-1], found["m1"] + 1
        kept.append(" ".join(words))
    missing = [part for part, count in found.items() if count == 0]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} found in cislane_buffer")
    ports = header[2:] + [f"{terminal}{side}" for terminal in ("col", "q1col", "q2col", "q2emit", "m1drain", "m3drain")
                          for side in SIDES] + ["emitp", "emitn"]
    lines = [f".subckt follower_core {' '.join(ports)}"] + kept + [".ends follower_core", ""]
    return "\n".join(lines), found


# ============================================================================
# Decks
# ============================================================================

DECK_HEAD = """* {title}
.include header.spice
.include cells.spice
.include follower.spice
.option method=gear reltol=1e-6 rshunt=1e10

vvcca vcca 0 {{vcca}}
vvdd  vdd  0 {{vdd}}
vsigp sigp 0 dc {cm} sin({cm}  {peak} {frequency})
vsign sign 0 dc {cm} sin({cm} {negative} {frequency})
rsrcp sigp inp {source}
rsrcn sign inn {source}
"""

WHOLE_OP = """
* whole core at code 32, for the currents that the follower deck keeps
rrepp inp repp 1m
rrepn inn repn 1m
xbuf  inp inn repp repn outp outn holdp holdn vbn vb2 vcca 0 cislane_buffer
xdac  0 0 0 0 0 vdd dacp dacn idac vdd 0 cislane_trimdac
vdacp outp dacp 0
vdacn outn dacn 0
xbias vbn vb2 idac icomp vcca 0 cislane_bias
rswp outp holdp {switch}
rswn outn holdn {switch}
.control
save {saves} vdacp#branch vdacn#branch
op
let q2p = {sum_p}
let q2n = {sum_n}
print q2p q2n vdacp#branch vdacn#branch
.endc
.end
"""

FOLLOWER = """
* the core on a linear load: the switch as a resistor, the DAC as its DC current
xfol  inp inn repp repn outp outn holdp holdn vbn vb2 vcca 0 colp coln q1colp q1coln
+ q2colp q2coln q2emitp q2emitn m1drainp m1drainn m3drainp m3drainn emitp emitn follower_core
xbias vbn vb2 idac icomp vcca 0 cislane_bias
vq2supply q2supply 0 1.5
{sides}
.control
op
print v(outp) v(outn) v(colp) v(emitp) v(emitn) vq2colp#branch vq2coln#branch vm1p#branch vm1n#branch vm3p#branch vm3n#branch
save v(outp) v(outn) vq1colp#branch
tran 5p 41.625n
let follower = v(outp) - v(outn)
let collector = vq1colp#branch
wrdata follower.txt follower collector
.endc
.end
"""

SIDE = """
rrep{s} in{s} rep{s} {plate}
rsw{s} out{s} hold{s} {switch}
cwout{s} out{s} 0 5f
cwhold{s} hold{s} 0 28f
idac{s} out{s} 0 {dac}
"""

# every way of joining a moved terminal, per side
TERMINALS = {
    ("q1", None):    "vq1col{s} col{s} q1col{s} 0",
    ("q1", "force"): "vq1col{s} force_q1{s} q1col{s} 0\nvforce_q1{s} force_q1{s} 0 {q1_v}",
    ("q2", "in"):    "vq2col{s} out{s} q2col{s} 0\nvq2emit{s} q2emit{s} emit{s} 0",
    ("q2", "out"):   "vq2col{s} q2supply q2col{s} 0\nvq2emit{s} q2emit{s} emit{s} 0\niq2{s} out{s} 0 {q2_i}",
    ("q2", "lift"):  "vq2col{s} q2supply q2col{s} 0\nvq2emit{s} q2emit{s} emit{s} 0\nfq2{s} out{s} 0 vq2col{s} 1",
    ("q2", "ideal"): "vq2col{s} q2supply q2col{s} 0\niq2{s} q2emit{s} 0 {q2_i}\n"
                     "vehold{s} ehold{s} emit{s} 0\nvesupply{s} ehold{s} 0 {emit_v}\nfq2{s} out{s} 0 vehold{s} 1",
    ("m1", "in"):    "vm1{s} emit{s} m1drain{s} 0",
    ("m1", "ideal"): "vm1{s} m1fix{s} m1drain{s} 0\nvm1fix{s} m1fix{s} 0 {emit_v}\nim1{s} emit{s} 0 {m1_i}",
    ("m3", "in"):    "vm3{s} out{s} m3drain{s} 0",
    ("m3", "ideal"): "vm3{s} m3fix{s} m3drain{s} 0\nvm3fix{s} m3fix{s} 0 {out_v}\nim3{s} out{s} 0 {m3_i}",
}

# Ideal linear replica: a copy of the source drives crep, and its current
# enters the output. A copy of the input node instead stalled the first steps.
IDEAL_REPLICA = """ecopy{s} copy{s} 0 sig{s} 0 1
crep{s} copy{s} series{s} {replica}
rrep_series{s} series{s} sense{s} 1
vsense{s} sense{s} 0 0
frep{s} 0 out{s} vsense{s} 1
"""


def whole_op_deck(cm, netlist_text):
    saves, sums = [], {}
    for side in SIDES:
        units, _, _ = post_replica.replica_units(netlist_text, side=side)
        saves += units
        sums[side] = " + ".join(units)
    head = DECK_HEAD.format(title="whole core operating point", cm=cm, peak=0, negative=0,
                            frequency=post_replica.FREQUENCY, source=SOURCE_OHM)
    return head + WHOLE_OP.format(switch=SWITCH_OHM, saves=" ".join(saves), sum_p=sums["p"], sum_n=sums["n"])


def follower_deck(cm, vppd, dc, plate="joined", q1=None, q2="in", m1="in", m3="in", replica=0.0,
                  source=None):
    """One linear-load deck; dc holds the DAC current and, for the moved terminals,
    the DC values of the deck with every terminal in place, per side."""
    sides = []
    for side in SIDES:
        values = {name: value[side] for name, value in dc.items()}
        values["s"] = side
        values["q1_v"] = q1
        lines = SIDE.format(s=side, plate="1m" if plate == "joined" else "1e12", switch=SWITCH_OHM,
                            dac=values["dac_i"])
        for terminal, mode in (("q1", None if q1 is None else "force"), ("q2", q2), ("m1", m1), ("m3", m3)):
            lines += TERMINALS[(terminal, mode)].format(**values) + "\n"
        if replica > 0:
            lines += IDEAL_REPLICA.format(s=side, replica=replica)
        sides.append(lines)
    head = DECK_HEAD.format(title="core on a linear load", cm=cm, peak=vppd / 4, negative=-vppd / 4,
                            frequency=post_replica.FREQUENCY, source=source or SOURCE_OHM)
    return head + FOLLOWER.format(sides="".join(sides))


# ============================================================================
# Runs
# ============================================================================

def printed(log, names):
    """Values that ngspice's print wrote as 'name = value'."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{log}: no value for {', '.join(missing)}")
    return values


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run_deck(folder, deck)
    (folder / "ngspice.log").rename(folder / f"{name}.log")
    record = post_replica.follower_record(folder / "follower.txt", columns=2) \
        if (folder / "follower.txt").is_file() else None
    if record is not None:
        (folder / "follower.txt").rename(folder / f"{name}.txt")
    return record


OPERATING = ["v(outp)", "v(outn)", "v(colp)", "v(emitp)", "v(emitn)", "vq2colp#branch", "vq2coln#branch",
             "vm1p#branch", "vm1n#branch", "vm3p#branch", "vm3n#branch"]


class Follower:
    """The linear-load runs at one input common mode."""

    def __init__(self, folder, cm, dac):
        self.folder, self.cm = folder, cm
        self.dc = {"dac_i": dac}
        self.count = 0

    def hd3(self, vppd, **options):
        self.count += 1
        name = f"cm{self.cm:.1f}_{self.count:02d}".replace(".", "v")
        record = run(self.folder, name, follower_deck(self.cm, vppd, self.dc, **options))
        operating = printed(self.folder / f"{name}.log", OPERATING)
        return post_replica.hd3_dbc(record[:, 0]), post_replica.tone(record[:, 1]), operating

    def keep_operating_point(self, operating):
        self.dc.update({
            "q2_i":   {side: operating[f"vq2col{side}#branch"] for side in SIDES},
            "m1_i":   {side: operating[f"vm1{side}#branch"] for side in SIDES},
            "m3_i":   {side: operating[f"vm3{side}#branch"] for side in SIDES},
            "emit_v": {side: operating[f"v(emit{side})"] for side in SIDES},
            "out_v":  {side: operating[f"v(out{side})"] for side in SIDES},
        })

    def nulled(self, vppd, **options):
        """HD3 with the ideal replica set where Q1's collector current at the tone is least."""
        _, bare, _ = self.hd3(vppd, **options)
        _, trial, _ = self.hd3(vppd, replica=TRIAL_REPLICA_F, **options)
        slope = (trial - bare) / TRIAL_REPLICA_F
        replica = -(bare * np.conj(slope)).real / abs(slope) ** 2
        hd3, left, _ = self.hd3(vppd, replica=replica, **options)
        return hd3, replica, abs(left) / abs(bare)


def follower_figures(folder, cm, netlist_text):
    whole = folder / f"whole_{cm:.1f}".replace(".", "v")
    whole.mkdir(exist_ok=True)
    for name in ("header.spice", "cells.spice", "follower.spice", ".spiceinit"):
        (whole / name).write_bytes((folder / name).read_bytes())
    (whole / "deck.sp").write_text(whole_op_deck(cm, netlist_text))
    run_deck(whole, whole / "deck.sp")
    currents = printed(whole / "ngspice.log", ["q2p", "q2n", "vdacp#branch", "vdacn#branch"])
    follower = Follower(folder, cm, {side: currents[f"vdac{side}#branch"] for side in SIDES})

    tag = f"{cm:.1f}".replace(".", "v")
    result = {}

    # the core as drawn, replica joined and open
    for vppd in AMPLITUDES:
        size = f"{tag}_{vppd:.1f}".replace(".", "v")
        result[f"core_joined_{size}_dbc"], current, operating = follower.hd3(vppd)
        if vppd == AMPLITUDES[0]:
            follower.keep_operating_point(operating)
            result[f"collector_joined_{tag}_ma"] = 1e3 * abs(current)
            stiff = operating["v(colp)"]
        result[f"core_open_{size}_dbc"], current, _ = follower.hd3(vppd, plate="open")
        if vppd == AMPLITUDES[0]:
            result[f"collector_open_{tag}_ma"] = 1e3 * abs(current)

    # one part at a time made ideal, replica joined
    result[f"q2_lifted_{tag}_dbc"] = follower.hd3(0.8, q2="lift")[0]
    result[f"q2_ideal_{tag}_dbc"] = follower.hd3(0.8, q2="ideal")[0]
    result[f"m1_ideal_{tag}_dbc"] = follower.hd3(0.8, m1="ideal")[0]
    result[f"stiff_source_{tag}_dbc"] = follower.hd3(0.8, source=STIFF_SOURCE_OHM)[0]
    result[f"m3_ideal_{tag}_dbc"] = follower.hd3(0.8, m3="ideal")[0]
    result[f"q1_stiff_{tag}_dbc"] = follower.hd3(0.8, q1=stiff)[0]
    result[f"q1_raised_{tag}_dbc"] = follower.hd3(0.8, q1=stiff + RAISED_COLLECTOR_V)[0]

    # the follower alone: Q2 off the output, its DC current kept, no replica,
    # then an ideal linear replica set to the null of Q1's current
    for vppd in AMPLITUDES:
        size = f"{tag}_{vppd:.1f}".replace(".", "v")
        result[f"linear_{size}_dbc"] = follower.hd3(vppd, plate="open", q2="out")[0]
    hd3, replica, left = follower.nulled(0.8, plate="open", q2="out")
    result[f"linear_nulled_{tag}_0v8_dbc"] = hd3
    result[f"linear_nulled_{tag}_0v4_dbc"] = follower.hd3(0.4, plate="open", q2="out", replica=replica)[0]
    result[f"ideal_replica_{tag}_ff"] = 1e15 * replica
    result[f"collector_left_{tag}"] = left
    result[f"q2_{tag}_ma"] = 1e3 * currents["q2p"]
    result[f"q1_collector_{tag}_v"] = stiff
    return result


def whole_figures(folder):
    """HD3 of the follower and of the input node, and the DAC's tone and third-harmonic current."""
    record = post_replica.follower_record(folder / "whole.txt", columns=3)
    dac = record[:, 2] - record[:, 2].mean()
    spectrum = 2.0 * np.fft.rfft(dac) / dac.size
    return {
        "hd3_dbc": post_replica.hd3_dbc(record[:, 0]),
        "hd3_input_dbc": post_replica.hd3_dbc(record[:, 1]),
        "dac_tone_ua": 1e6 * abs(spectrum[post_replica.CYCLES]) / 2,
        "dac_h3_ua": 1e6 * abs(spectrum[3 * post_replica.CYCLES]) / 2,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if sys.argv[1:] == ["whole"]:
        for name, value in whole_figures(folder).items():
            print(f"{name} = {value:.4f}")
        return 0

    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    (folder / "header.spice").write_text(header_text)
    netlist_text = netlist.read_text()
    (folder / "cells.spice").write_text(netlist_text)
    core, found = follower_core(netlist_text)
    (folder / "follower.spice").write_text(core)
    for part, count in found.items():
        print(f"{part}_units = {count}")

    cms = [float(value) for value in os.environ.get("FOLLOWER_CMS", "").split()] or INPUT_CMS
    for cm in cms:
        for name, value in follower_figures(folder, cm, netlist_text).items():
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"follower bench: {error}", file=sys.stderr)
        sys.exit(1)
