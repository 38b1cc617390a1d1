# Crossed corners

`make crossed` on commit b903ccf ran the track, startup, lane, dacstep and comp benches at five corners that the sign-off corners do not combine, with the buffer core from its extracted layout and every other cell from its schematic, and `doc/crossed_corners.md` holds its tables.
An earlier run on commit cdbe6cd, with the schematic buffer and the first comparator, is replaced by it.
The misses are given in the following table.

| Corner | Row | Figure | Limit |
|---|---|---|---|
| slow_cold_bcs (ss, bcs, -20 C, VDD 1.14 V, VCCA 1.71 V) | lane bench | no operating point ("timestep too small" in one extracted Q1 unit), so no SINAD, SFDR, VCE or power | |
| slow_cold_vdd_high (ss, wcs, -20 C, VDD 1.26 V, VCCA 1.71 V) | lv_voltage (sampler) | 1.677 V | at most 1.65 V |
| fast_hot_wcs (ff, wcs, 105 C, VDD 1.26 V, VCCA 1.89 V) | dac_settling (a typical row) | 0.081 mV | at most 0.075 mV |
| fast_hot_low (ff, bcs, 105 C, VDD 1.14 V, VCCA 1.71 V) | dac_settling (a typical row) | 0.078 mV | at most 0.075 mV |
| fast_hot_low | power (a typical row, run here for information) | 19.03 mW | at most 18 mW |
| every crossed corner | comp_offset | 2.09 to 2.62 mV sigma of 2 samples | at most 1.4 mV |

The rebuilt comparator decides in 0.28 to 0.52 ns at every crossed corner (at 27 C and 1.2 V, as row comp_decision asks), where the first comparator did not decide at the three cold ones.
Its kick rows show as not measured at three corners, because kicks under 0.001 mV were printed before the bench was given `as_printed` for them, and at the other two the kick is at most 0.039 mV.
The lane works at every other crossed corner, with SFDR from 60.8 dBc (fast_hot_low) to 68.0 dBc and the largest npn13G2 VCE at 1.451 V (slow_cold_vcca_high).
At the hot crossed corners the DAC step, and with it the self-heating tail, is larger than at tt, and bit 2 is the worst read there. A third cycle on bit 2 was estimated to bring both under 0.075 mV and was not run.
The lane operating point at slow_cold_bcs, the sampler's 1.677 V and the hot settling stay in `signoff/pending` as own rows.
