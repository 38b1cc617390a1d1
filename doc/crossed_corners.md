# Cislane at crossed corners

These corners cross the process, passive, temperature and supply settings that the specification's ranges allow but the five sign-off corners do not combine. Every figure comes from `make crossed` on commit b903ccf, which runs `signoff sim` on `crossed/cislane_crossed.toml` one corner at a time, once with the benches track, startup, lane and dacstep and once with the comparator bench, with the buffer core simulated from its extracted layout and every other cell from its schematic. The comparator rows use 2 mismatch samples per corner and describe the comparator cell of that commit. The tables are the runs' own spec/table.md, and a row that misses its limit is listed as missed. These corners are not part of the sign-off.

## 1 slow_cold_bcs

Corner slow_cold_bcs is ss, passives bcs, -20 C, VDD 1.14 V, VCCA 1.71 V.

Run `build/signoff/crossed.slow_cold_bcs`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 |  | dB |  |  |  | not measured |
| SINAD of 64 held samples at every corner | at least 44 |  | dB |  |  |  | not measured |
| SFDR of a 64-point coherent FFT of held samples | at least 50 |  | dBc |  |  |  | not measured |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 |  | dBc |  |  |  | not measured |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 |  | V |  |  |  | not measured |
| VCCA and VDD together, clock running, full-scale input | at most 18 |  | mW |  |  |  | not measured |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 2.9216 | GHz | slow_cold_bcs | 2.9216 | 2.9216 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 146.85 | uVrms | slow_cold_bcs | 146.85 | 146.85 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | slow_cold_bcs | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.96654 | us | slow_cold_bcs vcca_first=0 | 0.89726 | 0.96654 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 |  | V |  |  |  | not measured |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.1691 | V | slow_cold_bcs vcca_first=1 | 1.1461 | 1.1691 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 8.5108e-06 | % | slow_cold_bcs vcca_first=1 | 8.5108e-06 | 8.5108e-06 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 3.258 | mA | slow_cold_bcs vcca_first=1 | 3.258 | 3.258 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.0028289 | % | slow_cold_bcs | 0.0028289 | 0.0028289 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0001 |  | slow_cold_bcs | 1.0001 | 1.0001 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.070805 | mV | slow_cold_bcs | 0.070805 | 0.070805 | met on the schematic |

Run `build/signoff/crossed.slow_cold_bcs.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 | 2.5036 | mV | slow_cold_bcs decision=0, sigma of 2 samples | 2.5036 | 2.5036 | missed on the schematic |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 0.46522 | ns | slow_cold_bcs decision=1 temp=27 vdd=1.2 sample 2 | 0.46436 | 0.46522 | met on the schematic |
| held-node kick at the decision that does not reverse with the swap | at most 0.1 |  | mV |  |  |  | not measured |

## 2 fast_hot_wcs

Corner fast_hot_wcs is ff, passives wcs, 105 C, VDD 1.26 V, VCCA 1.89 V.

Run `build/signoff/crossed.fast_hot_wcs`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 64.373 | dB | fast_hot_wcs | 64.373 | 64.373 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 64.373 | dB | fast_hot_wcs | 64.373 | 64.373 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 64.919 | dBc | fast_hot_wcs | 64.919 | 64.919 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 64.919 | dBc | fast_hot_wcs | 64.919 | 64.919 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.3274 | V | fast_hot_wcs | 1.3274 | 1.3274 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 14.502 | mW | fast_hot_wcs | 14.502 | 14.502 | met on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 2.6874 | GHz | fast_hot_wcs | 2.6874 | 2.6874 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 174.77 | uVrms | fast_hot_wcs | 174.77 | 174.77 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | fast_hot_wcs | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.75075 | us | fast_hot_wcs vcca_first=1 | 0.75075 | 0.75075 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.5686 | V | fast_hot_wcs | 1.5686 | 1.5686 | met on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.2601 | V | fast_hot_wcs vcca_first=1 | 1.2601 | 1.2601 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 6.7634e-06 | % | fast_hot_wcs vcca_first=1 | 6.7634e-06 | 6.7634e-06 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 3.7425 | mA | fast_hot_wcs vcca_first=1 | 3.7425 | 3.7425 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.0011328 | % | fast_hot_wcs | 0.0011328 | 0.0011328 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0001 |  | fast_hot_wcs | 1.0001 | 1.0001 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.081329 | mV | fast_hot_wcs | 0.081329 | 0.081329 | missed on the schematic |

Run `build/signoff/crossed.fast_hot_wcs.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 | 2.0941 | mV | fast_hot_wcs decision=0, sigma of 2 samples | 2.0941 | 2.0941 | missed on the schematic |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 0.31922 | ns | fast_hot_wcs decision=1 temp=27 vdd=1.2 sample 1 | 0.30616 | 0.31922 | met on the schematic |
| held-node kick at the decision that does not reverse with the swap | at most 0.1 | 0.03941 | mV | fast_hot_wcs decision=0 sample 1 | 0.012787 | 0.03941 | met on the schematic |

## 3 slow_cold_vcca_high

Corner slow_cold_vcca_high is ss, passives wcs, -20 C, VDD 1.14 V, VCCA 1.89 V.

Run `build/signoff/crossed.slow_cold_vcca_high`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 61.022 | dB | slow_cold_vcca_high | 61.022 | 61.022 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 61.022 | dB | slow_cold_vcca_high | 61.022 | 61.022 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 61.446 | dBc | slow_cold_vcca_high | 61.446 | 61.446 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 61.446 | dBc | slow_cold_vcca_high | 61.446 | 61.446 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.4507 | V | slow_cold_vcca_high | 1.4507 | 1.4507 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 10.569 | mW | slow_cold_vcca_high | 10.569 | 10.569 | met on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 2.5528 | GHz | slow_cold_vcca_high | 2.5528 | 2.5528 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 143.03 | uVrms | slow_cold_vcca_high | 143.03 | 143.03 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | slow_cold_vcca_high | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.93551 | us | slow_cold_vcca_high vcca_first=1 | 0.93551 | 0.93551 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.5432 | V | slow_cold_vcca_high | 1.5432 | 1.5432 | met on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.1873 | V | slow_cold_vcca_high vcca_first=1 | 1.1461 | 1.1873 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 1.0962e-05 | % | slow_cold_vcca_high vcca_first=1 | 1.0962e-05 | 1.0962e-05 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 2.7544 | mA | slow_cold_vcca_high vcca_first=1 | 2.7544 | 2.7544 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.0014411 | % | slow_cold_vcca_high | 0.0014411 | 0.0014411 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0002 |  | slow_cold_vcca_high | 1.0002 | 1.0002 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.065714 | mV | slow_cold_vcca_high | 0.065714 | 0.065714 | met on the schematic |

Run `build/signoff/crossed.slow_cold_vcca_high.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 | 2.6215 | mV | slow_cold_vcca_high decision=0, sigma of 2 samples | 2.6215 | 2.6215 | missed on the schematic |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 0.51215 | ns | slow_cold_vcca_high decision=1 temp=27 vdd=1.2 sample 1 | 0.49737 | 0.51215 | met on the schematic |
| held-node kick at the decision that does not reverse with the swap | at most 0.1 |  | mV |  |  |  | not measured |

## 4 slow_cold_vdd_high

Corner slow_cold_vdd_high is ss, passives wcs, -20 C, VDD 1.26 V, VCCA 1.71 V.

Run `build/signoff/crossed.slow_cold_vdd_high`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 65.82 | dB | slow_cold_vdd_high | 65.82 | 65.82 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 65.82 | dB | slow_cold_vdd_high | 65.82 | 65.82 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 67.995 | dBc | slow_cold_vdd_high | 67.995 | 67.995 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 67.995 | dBc | slow_cold_vdd_high | 67.995 | 67.995 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.2778 | V | slow_cold_vdd_high | 1.2778 | 1.2778 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 9.6015 | mW | slow_cold_vdd_high | 9.6015 | 9.6015 | met on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 2.7845 | GHz | slow_cold_vdd_high | 2.7845 | 2.7845 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 145.6 | uVrms | slow_cold_vdd_high | 145.6 | 145.6 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | slow_cold_vdd_high | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 1.0762 | us | slow_cold_vdd_high vcca_first=1 | 1.0762 | 1.0762 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.6768 | V | slow_cold_vdd_high | 1.6768 | 1.6768 | missed on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.2882 | V | slow_cold_vdd_high vcca_first=1 | 1.2659 | 1.2882 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 1.1183e-05 | % | slow_cold_vdd_high vcca_first=1 | 1.1183e-05 | 1.1183e-05 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 2.6779 | mA | slow_cold_vdd_high vcca_first=1 | 2.6779 | 2.6779 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.00084544 | % | slow_cold_vdd_high | 0.00084544 | 0.00084544 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0002 |  | slow_cold_vdd_high | 1.0002 | 1.0002 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.056203 | mV | slow_cold_vdd_high | 0.056203 | 0.056203 | met on the schematic |

Run `build/signoff/crossed.slow_cold_vdd_high.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 | 2.3387 | mV | slow_cold_vdd_high decision=0, sigma of 2 samples | 2.3387 | 2.3387 | missed on the schematic |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 0.52249 | ns | slow_cold_vdd_high decision=1 temp=27 vdd=1.2 sample 1 | 0.50602 | 0.52249 | met on the schematic |
| held-node kick at the decision that does not reverse with the swap | at most 0.1 |  | mV |  |  |  | not measured |

## 5 fast_hot_low

Corner fast_hot_low is ff, passives bcs, 105 C, VDD 1.14 V, VCCA 1.71 V.

Run `build/signoff/crossed.fast_hot_low`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SINAD of 64 held samples, at least 7 effective bits | at least 44 | 60.573 | dB | fast_hot_low | 60.573 | 60.573 | met on the schematic |
| SINAD of 64 held samples at every corner | at least 44 | 60.573 | dB | fast_hot_low | 60.573 | 60.573 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples | at least 50 | 60.806 | dBc | fast_hot_low | 60.806 | 60.806 | met on the schematic |
| SFDR of a 64-point coherent FFT of held samples, every corner, extracted core | at least 50 | 60.806 | dBc | fast_hot_low | 60.806 | 60.806 | met on the schematic |
| largest collector-emitter voltage of any npn13G2 in mission mode | at most 1.5 | 1.0948 | V | fast_hot_low | 1.0948 | 1.0948 | met on the schematic |
| VCCA and VDD together, clock running, full-scale input | at most 18 | 19.026 | mW | fast_hot_low | 19.026 | 19.026 | missed on the schematic |
| 50-ohm source to sampling capacitor, -3 dB, switch on | at least 1.6 | 2.9874 | GHz | fast_hot_low | 2.9874 | 2.9874 | met on the schematic |
| differential, 1 MHz to 20 GHz, switch on, with kT/C, estimated from .noise | at most 350 | 179.85 | uVrms | fast_hot_low | 179.85 | 179.85 | met on the schematic |
| peaking of the follower's response into its sampling load | at most 1 | 0 | dB | fast_hot_low | 0 | 0 | met on the schematic |
| later rail at 90% to follower bias within 1% of final | at most 2 | 0.68622 | us | fast_hot_low vcca_first=1 | 0.68622 | 0.68622 | met on the schematic |
| largest gate-source, gate-drain or drain-source voltage of any sampler lv device | at most 1.65 | 1.4315 | V | fast_hot_low | 1.4315 | 1.4315 | met on the schematic |
| largest lv device voltage in the lane during power-up | at most 1.65 | 1.1401 | V | fast_hot_low vcca_first=1 | 1.1401 | 1.1401 | met on the schematic |
| start-up branch current at the end, share of the core current | at most 1 | 5.3588e-06 | % | fast_hot_low vcca_first=1 | 5.3588e-06 | 5.3588e-06 | met on the schematic |
| follower bias after start-up, within a bias spread of its 3.45 mA design value | at least 2, at most 5 | 4.7862 | mA | fast_hot_low vcca_first=1 | 4.7862 | 4.7862 | met on the schematic |
| share of the bootstrap keepers in the output noise power | at most 1 | 0.002907 | % | fast_hot_low | 0.002907 | 0.002907 | met on the schematic |
| noise of a lone rppd against 4kT/R, before any noise figure is trusted | at least 0.95, at most 1.05 | 1.0001 |  | fast_hot_low | 1.0001 | 1.0001 | met on the schematic |
| held offset 2 ns after a bit toggle against 30 ns after | at most 0.075 | 0.078292 | mV | fast_hot_low | 0.078292 | 0.078292 | missed on the schematic |

Run `build/signoff/crossed.fast_hot_low.comp`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset sigma over 10 seeds | at most 1.4 | 2.2579 | mV | fast_hot_low decision=0, sigma of 2 samples | 2.2579 | 2.2579 | missed on the schematic |
| decision time for 0.15 mV at 0.50 and 0.60 V common mode | at most 0.7 | 0.28451 | ns | fast_hot_low decision=1 temp=27 vdd=1.2 sample 1 | 0.28191 | 0.28451 | met on the schematic |
| held-node kick at the decision that does not reverse with the swap | at most 0.1 | 0.03046 | mV | fast_hot_low decision=0 sample 1 | 0.0096481 | 0.03046 | met on the schematic |
