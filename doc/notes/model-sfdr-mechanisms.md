# Model SFDR and the replica cascode's own distortion

The lane's held-sample SFDR at tt is 66.56 dBc in the clean-clone run of bfe964a (extracted buffer core, other cells schematic), set by HD3 at -66.56 dBc with HD2 at -74.5 dBc.
The first cut of the model, with only the mechanisms of the follower, the switch and the hold phase, gave 72.87 dBc, 6.3 dB too optimistic against the 3 dB goal.

## 1 What the lane's record shows

The lane bench's saved nodes of that run (`lane_nodes.raw`, held nodes and follower outputs) were resampled at 64 instants for each phase of the clock period in 10 ps steps, and each record was put through the project's FFT.
The held difference carries -70.5 dBc of HD3 through the end of track (1.00 to 1.05 ns after the rising clock edge), and it grows to -66.6 dBc while the bootstrapped gate falls (1.14 to 1.18 ns), after which it stays within 0.1 dB up to the read instant.
The follower output itself carries -70.7 dBc of HD3 at the end of track.
So the lane has a track term near -70.5 dBc and a hold term, and the hold term adds to it by 4 dB.
A regression of each side's held error against its track voltage and slope at 1.05 ns fits the lane's 64 samples within 45 uV rms, so the hold term is well described as a pedestal and a turn-off instant that depend on the held voltage.

## 2 Attempts

The model bench was run at tt (`signoff sim signoff/cislane.toml model --corner tt -j 2`, out folder build/signoff/model.model), and its fitted parameters are given in the following table.

| Parameter | Value | Block run |
|---|---|---|
| Follower bias, IS, re | 3.456 mA, 6.22e-17 A, 3.08 ohm | VBE against an extra load current, lane in track |
| Residual capacitance of the output node | 96.6 fF | AC current of the output node with the follower forced to follow its input |
| Ron at the common mode, and its slope | 35.2 ohm, 11.0 ohm/V | DC sweep with 50 uA either way through each switch |
| Held-node capacitance | 486 fF | pole of the switch in the lane's AC response |
| Hold term: pedestal, fit residual | -48.5 mV, 16 uV rms | sampler driven by a tone at the follower outputs, clock running |
| Replica cascode bias, IS, re | 2.395 mA, 2.06e-17 A, 5.76 ohm | VBE against current pushed into its emitter |

The three attempts are given in the following table against the lane's 66.56 dBc.

| Attempt | Model content | Track alone | Model SFDR | Error |
|---|---|---|---|---|
| 1 | Follower VBE(I) with the residual current, Ron(v) with the held-node capacitance, hold term | 91.0 dBc | 72.87 dBc | +6.3 dB |
| 2 | Attempt 1 with the replica cascode's VBE(I), its Norton current reaching the follower output by the AC response to current pushed into its emitter | 61.8 dBc | 62.48 dBc | -4.1 dB |
| 3 | The same Norton current times the emitter node's impedance, divided by Cr into the 50-ohm input node, which the follower copies | 66.1 dBc | 68.23 dBc | +1.7 dB |

Attempt 1 missed the track term.
With 96.6 fF left uncancelled the follower's current swings by only 3.4% of its bias, which puts its own HD3 near -128 dBc, and Ron(v) is nearly linear (31 to 40 ohm from 0.18 to 0.97 V), so the hold term (-72.9 dBc) was all the model had.

The missing mechanism is the replica cascode Q2.
Its emitter carries about 1 mA peak of replica current on a 2.4 mA bias (the model's estimate from the emitter's swing), so it is no virtual ground, and the nonlinear part of its VBE drives the input node through Cr against the 50-ohm source.
Attempt 2 took this distortion to the follower output through the AC response to a current pushed into the emitter node.
That response also credits the share of the pushed current that enters Q2's own emitter to Q2's collector, with the opposite sign to what an error inside Q2 does, and it overstated the term by about 4 dB.
Attempt 3 keeps only the path that an error inside Q2 has: the node voltage that its Norton current makes on the emitter node, divided by Cr into the input node (0.25 of the node voltage at the tone and 0.60 at its third harmonic).

## 3 Result and caveat

Attempt 3 lands 1.7 dB above the lane, within the 3 dB goal.
Its follower output carries -65.4 dBc of HD3 in track, where the replica bench of the same clean-clone run measured -71.05 dBc at the follower output with the switch held on, and the lane's own record shows -70.5 dBc at the end of track.
The model's track term is therefore about 5 dB too strong, and its hold term combines with it at a different phase than the lane's.
Part of the agreement of the held figure comes from these two errors offsetting each other, and no further attempt was made to separate them.
The likely missing pieces are the cascode's emitter impedance at the tone (its base and bias network, seen as 22 ohm at 10 MHz against 16.6 ohm from the DC fit) and the split of the replica current into the emitter node's own capacitance.

## 4 Other tones

`make records` ran the lane at 117.2, 492.2 and 960.9 MHz at tt with the model bench's header and netlist (extracted core), and the lane gave 76.6, 68.7 and 66.6 dBc where the model gives 77.4, 77.8 and 68.2 dBc.
The model misses the lane by 9.1 dB at 492.2 MHz.
Resampled through the clock period, the lane's held record at 492.2 MHz carries -70 dBc of HD3 already in track (0.9 to 1.05 ns), about as much as at 960.9 MHz, and -77 dBc at 117.2 MHz.
The replica cascode term of attempt 3 falls with about the cube of the frequency, so it can't be the lane's track term at 492.2 MHz, and the agreement at 960.9 MHz is partly a coincidence of the two mechanisms.
The track path has a further term that is nearly flat from 0.5 to 1 GHz and that the model does not hold.
Candidates that were not tested are the nonlinear junction capacitance at the follower input against the 50-ohm source and the sinks' current against the output voltage.

## 5 Later change

With the lane bench and the model's hold run at a converged 2 ps step the agreement of attempt 3 fell to 3.25 dB, and the model now carries the trim DAC's output current and the cascode's error through both of its paths (note Lane transient step and the model's agreement).
