# Comparator clock delay spread over process

A single rppd and cap_cmim stage with a 0.8 ns time constant did not settle within the 1 ns half period, so in the first cycle after the operating point clkc rose 0.675 ns after the sampling edge and 0.835 ns in the following ones.
Two RC stages with inverters between them fixed that, but with cap_cmim the delay still moved from 0.59 ns (fast_hot) to 0.80 ns (tt), 0.98 ns (ss, 27 C) and 1.09 ns (slow_cold), because rppd and cap_cmim both move 10% with the corner while the preamplifier's time constant stays near 165 ps at every process corner at 27 C.
Fix: gate capacitors (2u/2u sg13_lv NMOS) replace the MIM capacitors, the RC drivers are doubled so that rppd sets the delay, and 6 kohm per stage puts clkc 0.77 ns (ff), 0.88 ns (tt) and 1.01 ns (ss) after the sampling edge at 27 C and nominal supplies (timing deck of the comparator bench, schematic).
The fast end sits at 4.6 preamplifier time constants (1% settling) and the slow end at the next rising clk edge, and the comparator bench at ss, 27 C with clkc at 0.98 ns still gave straight and crossed offsets that reverse to 0.1 uV, so the latch takes its input before the track edge reaches it.
The first version of the chain also had one inversion too many, which put clkc high in track.
