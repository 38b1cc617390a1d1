# Comparator speed and offset

A PMOS-input StrongARM decided in 0.82 ns at ss, 27 C, 1.2 V and 0.60 V common mode, against 0.7 ns, with an offset sigma of 5.6 mV.
The tail step kicks the inputs up by about 0.1 V through the transmission gates, which leaves about 0.48 V of VSG on the pair, and 2.1 mV of the offset sigma came from the gates' mismatch turning that kick into a differential one.
The regeneration kick also left about 0.5 mV behind the gate resistance at the next clock, so decisions alternated at plus and minus 0.5 mV until the reset was made faster.

The first cut is a double-tail latch instead, with the latch NMOS sources gated by the first-stage outputs, because a clocked latch tail fired before the first stage had gain (16 to 30 mV sigma).
It decides in 0.51 ns at tt and 0.81 ns at ss and 0.60 V, and its offset sigma is 3 to 4 mV over ten seeds, so rows comp_offset and comp_decision are open.
SR latch loading that changed with its state gave hysteresis, fixed with inverters on the latch outputs.
