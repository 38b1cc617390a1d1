# Comparator speed and offset

A PMOS-input StrongARM decided in 0.82 ns at ss, 27 C, 1.2 V and 0.60 V common mode, against 0.7 ns, with an offset sigma of 5.6 mV.
The tail step kicks the inputs up by about 0.1 V through the transmission gates, which leaves about 0.48 V of VSG on the pair, and 2.1 mV of the offset sigma came from the gates' mismatch turning that kick into a differential one.
The regeneration kick also left about 0.5 mV behind the gate resistance at the next clock, so decisions alternated at plus and minus 0.5 mV until the reset was made faster.

The first cut is a double-tail latch instead, with the latch NMOS sources gated by the first-stage outputs, because a clocked latch tail fired before the first stage had gain (16 to 30 mV sigma).
It decides in 0.51 ns at tt and 0.81 ns at ss and 0.60 V, and its offset sigma is 3 to 4 mV over ten seeds, so rows comp_offset and comp_decision are open.
SR latch loading that changed with its state gave hysteresis, fixed with inverters on the latch outputs.

A second StrongARM attempt reached 2.9 mV of offset sigma at tt, but with 47 fF on each held node and no decision at ss below about 13 mV, so the double-tail cell was kept.
Its limit is the swap switches: a 1u/2u transmission gate on the 1.2 V supply measures 3 to 12 kohm at 0.50 to 0.60 V, and the input pair's channel charge lifts the gates by 0.13 to 0.22 V at each clock through that resistance, which mismatch turns into offset.
Cancel capacitors driven from the tail gate cut the switches' share from 8.1 to 2.6 mV for 12 fF a side, and switches with their gates boosted to 1.8 V cut it to 2.5 mV while the pair's own share stayed near 3.9 mV.
Reaching 1.4 mV needs stronger swap switches (a VCCA-driven gate) together with a lower-charge input stage such as a small preamplifier, which changes the cell's interface.
