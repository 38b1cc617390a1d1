# Self-heating tail misled the trim search

With the plan's waits (10 ns after the two largest trial steps, one cycle for the others), the trim bench at tt with no mismatch stopped both passes at code 30, while the held offset crosses zero near code 31.4.
Each code step moves the followers' dissipation, and their self-heating then pulls the held offset back by about 14% of the step over several nanoseconds.
A trial read one cycle after its step still carried that tail, always in the same direction in both passes, so the averaged code did not cancel it.

Fix: the controller waits 8, 6, 5, 3, 1 and 0 extra cycles before reading bits 5 to 0, so a pass takes 29 cycles.
The same run then ends at code 31 with a held offset of 0.12 mV.
The DAC step bench still shows 0.13 mV left 18 ns after the MSB toggle, because the tail decays with about 9 ns rather than the 4.8 ns of one npn13G2 unit's thermal network, so row dac_settling stays open.
