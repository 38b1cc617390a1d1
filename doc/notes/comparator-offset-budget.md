# Comparator offset over its budget

The comparator bench at tt (schematic, the 10 sign-off samples, run comp.comp) measured offsets of 3.81, 0.42, -1.05, 0.75, -2.84, 2.03, 3.76, 0.58, -0.44 and -1.04 mV, 2.13 mV sigma against 1.4 mV.
An earlier netlist of the same cell, whose clock generator had two devices fewer and so drew different mismatch for the same seeds, gave 1.28 mV sigma over 10 samples, so the true figure lies between the two.
The preamplifier output at each trip point splits the offset into the latch's part (about 7 mV sigma at the latch input, 0.85 mV at the held nodes behind the gain of 8.2) and the preamplifier's part (about 1.3 mV).
The preamplifier's part is larger than the 0.98 mV that the plan gives a 10 um2 PMOS pair, because the kit also draws 2 nm of L for each MOS instance (about 0.4 mV for each 48u/0.21u input device) and 0.48% for each 1u/19u rppd load (40 resistors in one operating point), which is 0.49 mV at the input.
Wider load resistors, a larger latch and a larger pair each add capacitance at the preamplifier output or input, which slows the 165 ps time constant that the clock window depends on (doc/notes/comparator-clock-delay.md), so row comp_offset stays open.
Doubling the latch's regeneration devices (4u/0.2u) moved sample 1 only from 3.81 to 3.62 mV.

After the preamplifier's bias change of doc/notes/trim-ff-sample-6.md the same bench (run lead.comp10, schematic) gave 1.66 mV sigma over the 10 samples (-1.75 to +2.71 mV).
The offset budget of the cell is unchanged, and the new figure comes from new mismatch draws of the same seeds, because the cell now holds other devices.
