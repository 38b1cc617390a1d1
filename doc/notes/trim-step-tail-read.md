# Trim step read inside a self-heating tail

The corner deck of the trim bench held the trimmed code for 24 ns, then code 31 for 22 ns and code 32 for 18 ns, and row trim_step took code 31 from 16 to 22 ns after the jump from the trimmed code.
That jump is up to 31 codes, and the self-heating tail it leaves is about 10% of it and decays with about 11 ns, so the step carried the tail of the jump in either sign.
With the DAC of commit 415ea7f at tt and no mismatch, the old deck read 0.172 mV from code 0 and 0.472 mV from code 63, while transients started from the operating point at codes 31 and 32 gave 0.305 mV.
The tail alone therefore moved the figure by 0.13 to 0.17 mV, and the unit mismatch of doc/notes/trim-dac-saturation.md added 0.066 mV sigma on top.

Fix: the corner deck runs three transients, each from its own operating point, with the DC fuse sources changed by alter between them, so the mismatch draw is kept.
The trimmed code runs 12 cycles (held offset of cycles 4 to 11), and codes 31 and 32 run 5 cycles each (cycles 3 and 4).
The step read from the operating point settles within 1 uV by cycle 3 at tt.
The deck simulates 22 cycles a sample instead of 32, with three operating points instead of one.

Three operating points a sample are three chances for the slow_cold operating point to fail.
With 1 Tohm from every node and a gmin of 10 pS, code 31 at slow_cold found no operating point without mismatch and for seeds 3, 4 and 5, and the DAC of commit 415ea7f failed seeds 4 and 5 as well.
With 10 Gohm from every node (rshunt=1e10) the deck converged without mismatch and for seeds 3, 4 and 5 at slow_cold, and the step at tt moved by 0.1 uV, so the corner deck uses that.
Seed 2 at slow_cold still finds no operating point for codes 31 (its trimmed code was set to 31 in this run), so the deck can still fail a slow_cold sample and stays open.
These runs were by hand on the schematic, with the trimmed code set to 31.
