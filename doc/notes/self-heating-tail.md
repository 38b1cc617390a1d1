# Self-heating tail misled the trim search

With the plan's waits (10 ns after the two largest trial steps, one cycle for the others), the trim bench at tt with no mismatch stopped both passes at code 30, while the held offset crosses zero near code 31.4.
Each code step moves the followers' dissipation, and their self-heating then pulls the held offset back by about 14% of the step over several nanoseconds.
A trial read one cycle after its step still carried that tail, always in the same direction in both passes, so the averaged code did not cancel it.

Fix: the controller waits 8, 6, 5, 3, 1 and 0 extra cycles before reading bits 5 to 0, so a pass takes 29 cycles.
The same run then ends at code 31 with a held offset of 0.12 mV.
The DAC step bench still showed 0.13 mV left 18 ns after the MSB toggle, so row dac_settling stayed open.

## Source and shape of the tail

The tail belongs to the followers and not to the DAC.
The DAC and bias alone, with their outputs held at 0.57 V, settle a 32-code step of 980 uA to within 0.003 uA 2 ns after the toggle.
In the lane at tt, a jump from code 0 to 32 leaves 0.92 mV of tail 2 ns later on a 10.6 mV step, and the tail decays with about 8 ns at first and 11 to 12 ns after 20 ns, as expected from several thermal networks together.
With the self-heating of every npn13G2 turned off (selft=0, a design run only), the same jump settles to within 0.01 mV in 10 ns.
The tail scales with the jump, so it is the same for the blank-fuse jump from code 0 to 32 as for the toggle from 63 to 31 (0.054 and 0.053 mV at 11 extra cycles).

## Waits

The DAC step bench reads the held offset at each wait against the value 30 ns after the change, and now includes the blank-fuse jump from code 0 to 32, followed by 64 ns before the single-bit toggles so that its tail does not reach them.
The waits that meet 0.075 mV with the fewest cycles are given in the following table (`signoff sim signoff/cislane.toml dacstep --corner tt`, schematic, out folder build/signoff/dac.dacstep).

| Bit | Extra cycles | Sample at least this long after the code change | Error at the wait |
|---|---|---|---|
| 5 (jump 0 to 32) | 11 | 23 ns | 0.054 mV |
| 5 (63 to 31) | 11 | 23 ns | 0.053 mV |
| 4 | 9 | 19 ns | 0.056 mV |
| 3 | 6 | 13 ns | 0.062 mV |
| 2 | 2 | 5 ns | 0.073 mV |
| 1 | 0 | 1 ns | 0.054 mV |
| 0 | 0 | 1 ns | 0.029 mV |

A design run of the same sequence with a per-cycle record gives 0.080, 0.075, 0.078 and 0.089 mV for one cycle less on bits 5, 4, 3 and 2.
A pass then takes 34 cycles instead of 29.
The value 30 ns after a 32-code jump still lies 0.074 mV from the value 64 ns after it, so the held offset at the bit-5 read is about 0.13 mV from its final value, which is the tail that the residual budget carries.
