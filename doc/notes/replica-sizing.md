# Replica capacitor sized for the whole output node

With Cr equal to Cs (400 fF), the replica bench at tt gave each follower a 961 MHz collector current of 0.418 mA peak with the replica joined and 0.832 mA with it open, because the output node carries about 400 fF beyond Cs (the DAC's drains, the M3 drain, the switch and the Q2 collector).
Cs and Cr are now drawn from one 100 fF unit (cap_cmim 8.12u by 8.12u), Cs as four units and Cr as eight, so that Cr covers the whole output node at tt.

## 1 Sweep

Cr was swept in the replica bench at tt with Cs left as one 400 fF device, and only the joined run was simulated for each value.
The swing is the peak of the 961 MHz collector current summed over the ten Q1 units (device probes, schematic), and HD3 is that of the differential follower output.
The open run gave 0.832 mA and -77.7 dBc.

| Cr | Swing joined | HD3 joined |
|---|---|---|
| 400 fF (first lane) | 0.418 mA | -90.2 dBc |
| 500 fF | 0.261 mA | -81.5 dBc |
| 600 fF | 0.216 mA | -85.7 dBc |
| 700 fF | 0.117 mA | -81.5 dBc |
| 800 fF | 0.021 mA | -77.5 dBc |

The swing nulls near 800 fF, which puts the whole output node at about 800 fF at tt.

## 2 Chosen size

The following table gives the replica bench at tt on the schematic with Cs as four units and Cr as eight (build/validate, device probes and the collector node recorded in one run).

| Figure | Joined | Open | Ratio or gain |
|---|---|---|---|
| Collector swing, device probes | 0.0242 mA | 0.835 mA | 0.029 |
| Collector swing, collector node through Rc and Cpd | 0.0137 mA | 0.817 mA | 0.017 |
| Follower HD3 | -77.54 dBc | -77.59 dBc | -0.05 dB |

The bench now prints the second line, because the extracted core gives the parallel Q1 units no device names.
The replica bench itself printed the same figures on the schematic (build/signoff/layout.replica_schematic).
Its figure counts the whole collector terminal current, including the displacement current of Cbc and Ccs, which the device probes leave out, so the two methods differ by about 0.01 mA.

The replica now cancels the follower's current swing, but the follower's HD3 no longer improves when it is joined, and the stretch row replica_hd3 (at least 10 dB) is missed.
The likely cause, not confirmed by a run, is that the replica current of about 0.8 mA peak runs through the emitter of Q2, whose 2.5 mA bias then gives it a strongly modulated emitter resistance.
The distortion of the Q2 emitter voltage would be driven through Cr back into the input node, which is fed from 50 ohm, and replace the VBE distortion that the replica removes.
A lower impedance at the Q2 emitter (more M1 current) would be the next step.

## 3 Lane and track benches at tt

The lane and track benches were run at tt on the schematic with the final sizes (build/signoff/layout.lane_schematic and build/signoff/layout.track_schematic).
The first lane's figures come from the sign-off run of commit 415ea7f.

| Figure | Cr 400 fF (first lane) | Cr 800 fF |
|---|---|---|
| SINAD | 68.7 dB | 68.97 dB |
| SFDR | 70.9 dBc | 71.71 dBc |
| Power | 13.5 mW | 13.53 mW |

The track bench gave a bandwidth of 3.14 GHz at tt with the switch on, against the 1.6 GHz limit, where the first lane ranged from 3.47 GHz (slow_hot) to 5.55 GHz.
The input pole (50 ohm with Cr and the Q1 base) now sets the bandwidth, so slow_hot must be checked on the extracted core.
A manual lane run with Cr at 700 fF gave 68.75 dB and 70.99 dBc, and one with Cr as two 400 fF units gave 68.29 dB and 70.28 dBc.

## 4 Extracted core at tt

The following table gives the benches with the extracted core of the final layout (`signoff sim signoff/cislane.toml BENCH --corner tt`, out folders build/signoff/layout.replica_extracted, layout.lane, layout.track and layout.track_slow_hot).

| Figure | Extracted core |
|---|---|
| Collector swing joined, collector node | 0.116 mA |
| Collector swing open, collector node | 0.926 mA |
| Swing ratio | 0.125 |
| Follower HD3 joined and open | -78.40 and -74.01 dBc (gain 4.39 dB) |
| Lane SINAD and SFDR | 68.32 dB and 70.17 dBc |
| Lane power | 13.53 mW |
| Bandwidth at tt and at slow_hot | 2.94 GHz and 2.42 GHz |

The layout adds about 60 fF of wiring to each output, so eight units now cover about 88% of the output node, and nine would be needed to null the swing on the extracted core.

## 5 Sign-off run

In the clean-clone sign-off run of commit 9ba2462 (merged-finger extraction, rebuilt comparator and trim DAC) the replica bench at tt gave -71.0 dBc joined and -91.1 dBc open, so the replica now costs 20.0 dB of the follower's HD3, with a collector swing of 0.102 mA joined against 0.915 mA open.
The held-sample SFDR of the lane at tt in the same run is 66.6 dBc, set by the sampler rather than the follower.
