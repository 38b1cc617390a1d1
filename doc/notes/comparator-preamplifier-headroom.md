# Preamplifier output common mode and cascode headroom

With 5 kohm rppd loads straight to ground the output common mode of 0.7 V left a gain of only about 6, because the gain is the load drop times gm/Id of the pair, and a 10 um2 PMOS reaches only about 10 at 150 to 200 uA.
NMOS sinks beside the loads took part of the current so that the loads could be larger, but with the sinks mirrored at a fixed share the output common mode moved from 0.43 V (slow_cold) to 0.86 V (tt, larger tail), and the cascode fell into triode, with gains from 3.8 to 7.4 (.ac of the cell).
Fix: a replica branch carrying a fifth of one side's current feeds five loads in series and a diode a fifth of a sink, and the sinks take their gate from it, so the output common mode equals the diode's gate voltage (0.59 V at tt, 0.50 V at slow_cold) and follows the latch threshold.
The cascode gate is set near 0.18 V by 20 uA in rppd, which keeps both the pair and the cascode in saturation at 0.50 V held common mode.
The replica branch now carries one side's current into one load and a diode of one sink's size, because its gate node must settle a kick at the tail's turn-on (doc/notes/trim-ff-sample-6.md).
