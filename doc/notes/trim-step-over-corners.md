# Trim step too large at slow_hot

Row trim_step bounds the held step across the major carry to 0.2 to 0.4 mV at every corner.
The corner deck of commit 3b5c2c2 with the DAC of commit 958de90, run by hand with code 31 and no mismatch on the schematic, gives the carry steps in the following table.

| Corner | Step (31 less 32) |
|---|---|
| tt | 0.302 mV |
| slow_cold | 0.327 mV (10 Gohm shunts, commit 31aabfd) |
| slow_hot | 0.533 mV |
| fast_cold | 0.222 mV |
| fast_hot | 0.351 mV |

The step is 2 Iu (VT/I + re/N) less the self-heating term.
At slow_hot VT is 26% above tt and the follower current is lowest, while the unit current comes from the idac output of the bias, which does not follow the sinks, so the step is 1.77 times its tt value.
With a unit current 5% lower (units at 1.07 times the reference) slow_hot still gives 0.499 mV, and the ratio of slow_hot to fast_cold (2.4) is wider than the row's window (2.0), so no unit current meets the row at every corner.

Open. A step that follows VT with Iu/I fixed would span about 1.5 between -20 C and 105 C.
That needs the unit sources to take the sinks' gate voltage vbn rather than idac, which adds vbn to the ports of cislane_trimdac and to the lane subcircuit, and it has not been tried.
