# Crossed corners

`make crossed` on commit cdbe6cd ran the track, startup, lane, dacstep and comp benches on the schematic at five corners that the sign-off corners do not combine, and `doc/crossed_corners.md` holds its tables.
The misses are given in the following table.

| Corner | Row | Figure | Limit |
|---|---|---|---|
| slow_cold_vdd_high (ss, wcs, -20 C, VDD 1.26 V, VCCA 1.71 V) | track and startup benches | operating point failed ("timestep too small"), no figure | |
| slow_cold_vdd_high | lv_voltage (sampler) | 1.675 V | at most 1.65 V |
| fast_hot_low (ff, bcs, 105 C, VDD 1.14 V, VCCA 1.71 V) | power (a typical row, run here for information) | 19.04 mW | at most 18 mW |
| fast_hot_low | dac_settling (a typical row) | 0.078 mV | at most 0.075 mV |
| fast_hot_wcs (ff, wcs, 105 C, VDD 1.26 V, VCCA 1.89 V) | dac_settling (a typical row) | 0.081 mV | at most 0.075 mV |
| slow_cold_bcs, slow_cold_vcca_high (ss, -20 C, VDD 1.14 V) | comp_offset | search ends at its 20 mV bound, comparator never trips | at most 1.4 mV sigma |
| every crossed corner but fast_hot_wcs and fast_hot_low | comp_decision (27 C, 1.2 V) | 99 ns, no decision | at most 0.7 ns |
| fast_hot_wcs, fast_hot_low | comp_offset | 3.27 and 2.26 mV sigma of 2 samples | at most 1.4 mV |

The lane itself works at every crossed corner, with SINAD from 60.1 dB (fast_hot_low) to 68.0 dB and the largest npn13G2 VCE at 1.468 V (slow_cold_vcca_high).
The comparator figures describe the cell of commit cdbe6cd.
At the hot crossed corners the DAC step, and with it the self-heating tail, is 19 to 34% larger than at tt, and bit 2 at 2 extra cycles is the worst read there. Scaled from its tail at tt, a third cycle on bit 2 should bring both hot corners under 0.075 mV, which was not run.
