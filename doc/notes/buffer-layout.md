# Buffer core layout: what failed on the way

The core is drawn by `layout/cislane_buffer.tcl` in Magic from the kit's npn13G2 cell and KLayout PCells that `layout/pcells.py` writes, and `make layout` builds it into `build/layout/`.
The first cuts failed in the ways below before DRC was clean and LVS matched.

The Q1 and Q2 units were first placed at a 7.0 um pitch, which leaves 0.30 um between the pSD of neighbouring npn13G2 cells against 0.31 um (pSD.b).
The pitch is now 7.1 um.

The top sink row lay more than 20 um from any substrate tie (LU.b).
Every sink row now has a pSD tie under its vss bus, strapped to that bus.

The capacitor array's TopMetal2 lines were 1.9 um wide, enough to enclose TopVia2, but TopMetal2 needs 2.0 um (TM2.a).

A TopMetal1 line left across the sampling row of the array joined every Cs top plate, and LVS reported holdp and holdn shorted.
The hold lines now run on TopMetal2 only, one for each side, with a TopVia2 on each unit of that side.

With Cs drawn as four units, the replica bench's first operating point at tt failed (gmin and source stepping, then "timestep too small"), while one 400 fF unit and the lane bench converged.
The bench runs at reltol 1e-6 with the switch off at the start, so the hold nodes hang on the shunt resistance alone.
Its shunt is now 10 Gohm from every node instead of 1 Tohm, which converges and leaves the hold nodes a time constant of milliseconds.

The extraction gives the parallel Q1 units new device names, so the replica bench's probes of their collector currents fail on the extracted core.
The bench now records the collector node instead, and `cislane/post_replica.py` turns its 961 MHz swing into current through the admittance of Rc and Cpd at tt (25.17 mS).

The first buffer bench drew the DAC's half-scale current with ideal sinks and listed cislane_bias in `signoff/cislane_buffer.toml` without a layout.
`signoff run` then measured nothing: a row whose bench holds a cell with no layout is held to the schematic only, and a deck that never uses {vdd} is refused at corners that set it.
The bench now reads cislane_bias and cislane_trimdac (code 32, on VDD) from their netlists as fixtures, so the sink bias and the DAC current follow the corner and the core is the only cell that the row judges.

The first wiring gave the follower outputs 155 fF of wire capacitance each, 53 fF of it between outp and outn, because every channel carried full-width output buses 0.6 um apart.
The M3 pair now sits in the middle column of every sink row under a Metal4 riser to the Q2 collectors, so no output bus runs along the sink rows, the Q2 outputs of the two sides share one track split at the centre, and the buses are 1 um apart.
That leaves 61 fF on outp and 5 fF between the outputs (`signoff extract`, build/extracted/cislane_buffer.spice).
An intermediate cut with M3 at the row ends gave 71 fF, but it left M3p and M3n at opposite ends of each row.

The extracted core simulates slowly, because `signoff extract` writes each 4 um finger of M1 and M3 as its own sg13_lv_nmos (360 devices where the schematic has 36).
The lane bench at tt took 10 min 9 s on the extracted core (build/signoff/layout.lane) against 4 min 0 s on the schematic (build/signoff/layout.lane_schematic), each run with one other simulation beside it.
An extraction of the intermediate cut with its parallel fingers merged by a one-off script into four devices (build/merge, not used by any check) ran in 2 min 11 s against 8 min 50 s per finger, and gave 69.17 dB and 71.52 dBc where the per-finger netlist gave 68.31 dB and 70.21 dBc.

Fix: `make layout` now merges each group of parallel fingers (same model, gate, bulk, length and drain-source pair) into one device with the widths, finger counts and junction areas added up (`cislane/merge_fingers.py`), and signoff/cislane.toml simulates that netlist (build/extracted/cislane_buffer.merged.spice), which keeps every extracted capacitor.
The lane bench at tt on it (build/signoff/lead.lane, with the first comparator still in the lane) took 2 min 54 s and gave 68.90 dB SINAD and 70.97 dBc SFDR, against 68.32 dB and 70.17 dBc per finger and 68.97 dB and 71.71 dBc on the schematic.
The 0.8 dB between the merged and the per-finger netlists was not traced further. One merged device also draws one mismatch sample over its whole width, as the schematic's device does.

## Common-centroid redraw

The core is now drawn in the common-centroid orders of `layout/patterns.tcl`, and the unit counts a side of Q1, Q2, M1, M3, Cr and Cs stand at the top of `layout/cislane_buffer.tcl`, where they must follow the schematic.
Every row mirrors itself about the core's axis with the sides swapped, so both sides of a pair have as many units in every row, and the orders only decide how far from the axis each side's units lie.
Q1 and Q2 are single ABBA rows between shorted end dummies (Qd1 and Qd2 in the schematic).
M1 and M3 share the sink rows, which come in pairs of equal length, and M3 takes the places nearest the axis in the top rows.
Each M3 drain rises on Metal4 in its own column through the Q2 collectors' bus to the Q1 emitters' bus, which replaces the output trunks of the earlier cut.
Cs is one ABBA row between the two replica rows inside the dummy ring.
`layout/pcells.py` writes the finger geometry of the M1 and M3 units to `build/layout/pcells.tcl`, so a new W, L or ng needs no edit of the placement script.

Three rows of twelve sink units, as before, cannot hold 15 M1 and 3 M3 units a side common-centroid when each row mirrors itself.
In a row of even length every distance from the axis is an odd number of half pitches, and an odd number of them never adds up to zero.
The sink array is therefore four rows of nine, whose middle column holds M1 as A B B A from the bottom, and M1 and M3 each take one set of distances 1, 1 and 2 in the top rows.
Even counts keep rows of even length and need neither.
An odd Cr count meets the same limit in the capacitor array, which then is one unit wider with dummies in its middle column and in one place of the lower replica row, tied through TopMetal1 and Metal5 to the ring.
Cr of 7 and 9 units need 33 and 39 dummies against the 26 of today's array, and LVS drops shorted dummies without counting them, so a wrong number in the schematic passes.

Interleaving Q2 puts both output buses along the whole Q2 row.
At 1 um apart they raised the wiring between outp and outn from 5.2 to 9.3 fF, and at 2 um apart it is 8.1 fF.
The fourth sink row added emitter bus, and emitp rose from 219 to 234 fF.
Ending each row's emitp and emitn bus at the far end of its own row, not at the other side's trunk, brought it to 228 fF.

The centroid distances that `tests/test_layout_centroid.py` prints are given in the following table, for the core of commit 11b8d68 (read with the same code, its sink cell cislane_sink_unit taken as a MOS unit) and for the redrawn core.

| Pair | Units a side | 11b8d68 | Redrawn |
|------|--------------|---------|---------|
| Q1   | 10           | 0.000 um  | 0.000 um |
| Q2   | 4            | 28.400 um | 0.000 um |
| M1   | 15           | 4.713 um  | 0.000 um |
| M3   | 3            | 10.100 um | 0.000 um |
| Cr   | 8            | 0.000 um  | 0.000 um |
| Cs   | 4            | 0.000 um  | 0.000 um |

The wiring capacitances of the extracted core (`signoff extract`, `build/extracted/cislane_buffer.spice`) are given in the following table.

| Net | 11b8d68 | Redrawn |
|-----|---------|---------|
| outp | 61.1 fF | 62.1 fF |
| outn | 58.5 fF | 62.5 fF |
| outp to outn | 5.2 fF | 8.1 fF |
| emitp | 219.4 fF | 227.8 fF |
| emitn | 225.6 fF | 234.7 fF |
| emitp to emitn | 59.6 fF | 61.7 fF |
| holdp, holdn | 21.4 fF | 21.4 fF |
| repp, repn | 45.7 fF | 47.5 fF |
| Whole core | 906 fF | 932 fF |

The output node gains 1 fF of wiring on outp and 4 fF on outn, about 0.5% of the 800 fF replica, so Cr stays at 8 units.
Bench buffer at tt on the extracted core gave 70.55 dBc of SFDR and 68.40 dB of SINAD (build/signoff/layout.buffer), against 70.51 dBc and 68.32 dB for the core of 11b8d68 in a checkout of that commit (build/signoff/layout.buffer_before).
DRC is clean, LVS matches 122 devices and 12 ports, and the area is 34010 um2 against 29686 um2 (`signoff run signoff/cislane_buffer.toml --only drc,lvs`).

The script was also run on two netlists of other counts, written outside the repository: Q2 6, M1 16, M3 2 and Cr 7, and Q2 8, M1 20 at L = 0.25 um, M3 4 and Cr 9.
Both passed DRC and LVS, and every pair's centroid distance was 0.000 um.
They gave 60.7 and 83.6 fF of wiring on outp, the second with four M3 risers a side and a Q2 row of 18 units.

## Q2 at eight units a side and Rc at 1.6 um

The follower's headroom change (`follower-headroom.md`) doubled Q2 to eight units a side and lengthened Rc from 1.3 to 1.6 um, and only the counts at the top of `layout/cislane_buffer.tcl` and the length in `layout/pcells.py` changed.
The placement script's Rc contacts now follow the resistor's upper terminal, which `layout/pcells.py` writes to `pcells.tcl`, so a new length needs no edit of their offsets.
The Q2 row is 16 units in ABBA order between its two end dummies, and every centroid distance that the test prints is still 0.000 um.
DRC is clean, LVS matches 130 devices and 12 ports and the area is 34010 um2 (`signoff run signoff/cislane_buffer.toml --only drc,lvs`).

The wiring capacitances of that extraction are given in the following table, beside the redrawn core with four Q2 units.

| Net | Q2 four units | Q2 eight units |
|-----|---------------|----------------|
| outp | 62.1 fF | 69.4 fF |
| outn | 62.5 fF | 71.1 fF |
| outp to outn | 8.1 fF | 10.1 fF |
| emitp | 227.8 fF | 243.6 fF |
| emitn | 234.7 fF | 249.4 fF |
| emitp to emitn | 61.7 fF | 64.6 fF |
| repp, repn | 47.5 fF | 47.5 fF |
| Whole core | 932 fF | 988 fF |

With M1's drain (about 0.41 fF per um of width, 245 fF, from the kit's PSP model at tt) and the eight Q2 emitters, the Q2 emitter node carries an estimated 0.52 pF, against the 0.5 pF that the replica's quadrature loss allows (design review R19).
The replica bench's q2_share and q2_phase_deg show what that node takes from the replica current.
