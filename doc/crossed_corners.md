# Cislane at crossed corners

These corners cross the process, passive, temperature and supply settings that the specification's ranges allow but the five sign-off corners do not combine. Every figure comes from `make crossed` on commit cdbe6cd, which runs `signoff sim` on `crossed/cislane_crossed.toml` one corner at a time, once with the benches track, startup, lane and dacstep and once with the comparator bench, with all cells simulated from their schematics. The comparator rows use 2 mismatch samples per corner and describe the comparator cell of that commit. The tables are the runs' own spec/table.md, and a row that misses its limit is listed as missed. These corners are not part of the sign-off.

## 1 slow_cold_bcs

Corner slow_cold_bcs is ss, passives bcs, -20 C, VDD 1.14 V, VCCA 1.71 V.

Run `build/signoff/crossed.slow_cold_bcs`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 63.561 | dB | slow_cold_bcs | 63.561 | 63.561 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 63.561 | dB | slow_cold_bcs | 63.561 | 63.561 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 63.892 | dBc | slow_cold_bcs | 63.892 | 63.892 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 63.892 | dBc | slow_cold_bcs | 63.892 | 63.892 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.257 | V | slow_cold_bcs | 1.257 | 1.257 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 13.091 | mW | slow_cold_bcs | 13.091 | 13.091 | met on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 4.5227 | GHz | slow_cold_bcs | 4.5227 | 4.5227 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 155.97 | uVrms | slow_cold_bcs | 155.97 | 155.97 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | slow_cold_bcs | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.96557 | us | slow_cold_bcs vcca_first=0 | 0.90184 | 0.96557 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.5324 | V | slow_cold_bcs | 1.5324 | 1.5324 | met on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.1463 | V | slow_cold_bcs vcca_first=1 | 1.1461 | 1.1463 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 8.5108e-06 | % | slow_cold_bcs vcca_first=1 | 8.5108e-06 | 8.5108e-06 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 3.2591 | mA | slow_cold_bcs vcca_first=1 | 3.2591 | 3.2591 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.002629 | % | slow_cold_bcs | 0.002629 | 0.002629 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0001 |  | slow_cold_bcs | 1.0001 | 1.0001 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.070136 | mV | slow_cold_bcs | 0.070136 | 0.070136 | met on the schematic |

Run `build/signoff/crossed.slow_cold_bcs.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 |  | mV |  |  |  | not measured |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 99 | ns | slow_cold_bcs decision=1 temp=27 vdd=1.2 sample 1 | 99 | 99 | missed on the schematic |

## 2 fast_hot_wcs

Corner fast_hot_wcs is ff, passives wcs, 105 C, VDD 1.26 V, VCCA 1.89 V.

Run `build/signoff/crossed.fast_hot_wcs`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 64.931 | dB | fast_hot_wcs | 64.931 | 64.931 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 64.931 | dB | fast_hot_wcs | 64.931 | 64.931 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 65.804 | dBc | fast_hot_wcs | 65.804 | 65.804 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 65.804 | dBc | fast_hot_wcs | 65.804 | 65.804 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.3433 | V | fast_hot_wcs | 1.3433 | 1.3433 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 14.524 | mW | fast_hot_wcs | 14.524 | 14.524 | met on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 4.2054 | GHz | fast_hot_wcs | 4.2054 | 4.2054 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 185.66 | uVrms | fast_hot_wcs | 185.66 | 185.66 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | fast_hot_wcs | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.75104 | us | fast_hot_wcs vcca_first=1 | 0.75104 | 0.75104 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.5633 | V | fast_hot_wcs | 1.5633 | 1.5633 | met on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.2601 | V | fast_hot_wcs vcca_first=1 | 1.2601 | 1.2601 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 6.7634e-06 | % | fast_hot_wcs vcca_first=1 | 6.7634e-06 | 6.7634e-06 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 3.7441 | mA | fast_hot_wcs vcca_first=1 | 3.7441 | 3.7441 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.0010353 | % | fast_hot_wcs | 0.0010353 | 0.0010353 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0001 |  | fast_hot_wcs | 1.0001 | 1.0001 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.081104 | mV | fast_hot_wcs | 0.081104 | 0.081104 | missed on the schematic |

Run `build/signoff/crossed.fast_hot_wcs.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 | 3.2731 | mV | fast_hot_wcs decision=0, sigma of 2 samples | 3.2731 | 3.2731 | missed on the schematic |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 0.34086 | ns | fast_hot_wcs decision=1 temp=27 vdd=1.2 sample 1 | 0.33861 | 0.34086 | met on the schematic |

## 3 slow_cold_vcca_high

Corner slow_cold_vcca_high is ss, passives wcs, -20 C, VDD 1.14 V, VCCA 1.89 V.

Run `build/signoff/crossed.slow_cold_vcca_high`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 64.137 | dB | slow_cold_vcca_high | 64.137 | 64.137 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 64.137 | dB | slow_cold_vcca_high | 64.137 | 64.137 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 65.04 | dBc | slow_cold_vcca_high | 65.04 | 65.04 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 65.04 | dBc | slow_cold_vcca_high | 65.04 | 65.04 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.4683 | V | slow_cold_vcca_high | 1.4683 | 1.4683 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 10.593 | mW | slow_cold_vcca_high | 10.593 | 10.593 | met on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 3.8053 | GHz | slow_cold_vcca_high | 3.8053 | 3.8053 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 150.41 | uVrms | slow_cold_vcca_high | 150.41 | 150.41 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | slow_cold_vcca_high | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.93625 | us | slow_cold_vcca_high vcca_first=1 | 0.93625 | 0.93625 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.5414 | V | slow_cold_vcca_high | 1.5414 | 1.5414 | met on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.1463 | V | slow_cold_vcca_high vcca_first=1 | 1.1461 | 1.1463 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 1.0962e-05 | % | slow_cold_vcca_high vcca_first=1 | 1.0962e-05 | 1.0962e-05 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 2.7554 | mA | slow_cold_vcca_high vcca_first=1 | 2.7554 | 2.7554 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.0013564 | % | slow_cold_vcca_high | 0.0013564 | 0.0013564 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0002 |  | slow_cold_vcca_high | 1.0002 | 1.0002 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.065123 | mV | slow_cold_vcca_high | 0.065123 | 0.065123 | met on the schematic |

Run `build/signoff/crossed.slow_cold_vcca_high.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 |  | mV |  |  |  | not measured |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 99 | ns | slow_cold_vcca_high decision=1 temp=27 vdd=1.2 sample 1 | 99 | 99 | missed on the schematic |

## 4 slow_cold_vdd_high

Corner slow_cold_vdd_high is ss, passives wcs, -20 C, VDD 1.26 V, VCCA 1.71 V.

Run `build/signoff/crossed.slow_cold_vdd_high`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 68.001 | dB | slow_cold_vdd_high | 68.001 | 68.001 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 68.001 | dB | slow_cold_vdd_high | 68.001 | 68.001 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 71.213 | dBc | slow_cold_vdd_high | 71.213 | 71.213 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 71.213 | dBc | slow_cold_vdd_high | 71.213 | 71.213 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.2955 | V | slow_cold_vdd_high | 1.2955 | 1.2955 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 9.6245 | mW | slow_cold_vdd_high | 9.6245 | 9.6245 | met on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 |  | GHz |  |  |  | not measured |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 |  | uVrms |  |  |  | not measured |
| peaking of the follower's response into its sampling load | at most 1 |  | dB |  |  |  | not measured |
| later rail at 90% to follower bias within 1% of final | at most 2 |  | us |  |  |  | not measured |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.6749 | V | slow_cold_vdd_high | 1.6749 | 1.6749 | missed on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 |  | V |  |  |  | not measured |
| start-up branch current at the end, share of the core current | at most 1 |  | % |  |  |  | not measured |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 |  | mA |  |  |  | not measured |
| share of the bootstrap keepers in the output noise power | at most 1 |  | % |  |  |  | not measured |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 |  |  |  |  |  | not measured |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.054617 | mV | slow_cold_vdd_high | 0.054617 | 0.054617 | met on the schematic |

Run `build/signoff/crossed.slow_cold_vdd_high.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 |  | mV |  |  |  | not measured |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 99 | ns | slow_cold_vdd_high decision=1 temp=27 vdd=1.2 sample 1 | 99 | 99 | missed on the schematic |

## 5 fast_hot_low

Corner fast_hot_low is ff, passives bcs, 105 C, VDD 1.14 V, VCCA 1.71 V.

Run `build/signoff/crossed.fast_hot_low`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 60.089 | dB | fast_hot_low | 60.089 | 60.089 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 60.089 | dB | fast_hot_low | 60.089 | 60.089 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 60.336 | dBc | fast_hot_low | 60.336 | 60.336 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 60.336 | dBc | fast_hot_low | 60.336 | 60.336 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.1054 | V | fast_hot_low | 1.1054 | 1.1054 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 19.043 | mW | fast_hot_low | 19.043 | 19.043 | missed on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 4.7198 | GHz | fast_hot_low | 4.7198 | 4.7198 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 191.81 | uVrms | fast_hot_low | 191.81 | 191.81 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | fast_hot_low | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.68656 | us | fast_hot_low vcca_first=1 | 0.68656 | 0.68656 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.4253 | V | fast_hot_low | 1.4253 | 1.4253 | met on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.1401 | V | fast_hot_low vcca_first=1 | 1.1401 | 1.1401 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 5.3588e-06 | % | fast_hot_low vcca_first=1 | 5.3588e-06 | 5.3588e-06 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 4.7895 | mA | fast_hot_low vcca_first=1 | 4.7895 | 4.7895 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.0026751 | % | fast_hot_low | 0.0026751 | 0.0026751 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0001 |  | fast_hot_low | 1.0001 | 1.0001 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.078307 | mV | fast_hot_low | 0.078307 | 0.078307 | missed on the schematic |

Run `build/signoff/crossed.fast_hot_low.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 | 2.258 | mV | fast_hot_low decision=0, sigma of 2 samples | 2.258 | 2.258 | missed on the schematic |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 0.34086 | ns | fast_hot_low decision=1 temp=27 vdd=1.2 sample 1 | 0.33861 | 0.34086 | met on the schematic |
