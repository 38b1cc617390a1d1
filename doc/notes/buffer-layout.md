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
