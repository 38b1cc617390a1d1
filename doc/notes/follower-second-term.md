# Follower's second HD3 term

## 1 Result

With the replica joined, the follower's HD3 in the whole core is set by the trim DAC, not by the follower.
The DAC's steered units draw a current from the output node that is not linear in the output voltage, and a linear Cr cannot cancel it.
At tt and a 1.4 V input common mode the DAC draws 3.7 uA of third-harmonic current (half the differential figure) at 0.8 Vppd, 2.5 times Q2's and 3.7 times the sampler's, and Q1 must supply it.
Holding the DAC off the outputs, with its DC current drawn by ideal sinks, moves the joined HD3 from -71.0 to -78.5 dBc at 1.4 V, from -65.6 to -78.6 dBc at 1.3 V and from -67.6 to -76.3 dBc at 1.5 V.
The DAC's static compliance (its current against the output voltage in a DC sweep at code 32) accounts for 0.27 uA of the 3.7 uA at 1.4 V and 1.42 uA at 1.3 V, so most of the term is dynamic.
The on switches of each unit have their gates at VDD, so their gate-to-output voltage falls to about 0.43 V at the crest, and the channel and the cascode node behind them then load the output nonlinearly.
Raising the DAC's own supply to 1.5 V in a diagnostic deck, which raises only that gate drive, halves the third-harmonic current (2.0 uA) and gives -76.1 dBc.

What is left once the DAC is held off the outputs is Q2's emitter.
Q2 carries the replica current (0.78 mA peak on 2.24 mA), so its VBE follows the logarithm of that current: the Q2 emitter carries a 16.9 mV tone and an 81 uV third harmonic, the x³/12 term of the logarithm for x = 0.34.
That harmonic reaches the output through Cr into the 50 ohm source (the input node reads -72.6 dBc) and through Q2's collector.
With Q2 replaced by an ideal cascode (its emitter node held at its DC voltage and the current mirrored into the output), the core on a linear load gives -100 to -104 dBc.
This is the same term as Q1's VBE against its current, moved from Q1 to Q2, and it shrinks as (replica current / Q2 current)².

The open-plate figure of -90.3 dBc at 1.4 V is Q1's own term (-82.3 dBc on a linear load, slope 2.0) partly cancelled by what the whole core adds, mostly the DAC, and it falls to -66.1 dBc at 1.3 V, where the DAC's term grows at the trough.
Q1's collector-base junction at the crest, M3's drain, Q2's VCE and collector junctions, and M1 below saturation are not the term: none of them, made ideal, improves the linear-load figure by more than 0.8 dB (section 3).

## 2 Runs

Every run below is at tt, except where slow_hot is named, with the extracted buffer core (`build/extracted/cislane_buffer.merged.spice`, Magic's capacitances) and the other cells from their schematics.
The whole core is the replica bench (`benches/replica.sp`): the lane's blocks with the switch held on by the track keeper, a 960.9375 MHz tone from 50 ohm per side, reltol 1e-6 and trim code 32.
The linear load is the follower bench (`cislane/follower_bench.py`, which writes its decks into its run folder). Each deck holds a copy of the simulated core in which Q1's and Q2's collectors, Q2's emitters and the M1 and M3 drains are ports, the bias cell, the switch as a 50 ohm resistor in front of the core's own Cs, the lane's sampler and ADC wire loads, and the DAC's DC current (from an operating point of the whole core with the DAC at code 32) drawn by ideal sinks.
"Follower alone" takes Q2's collector off the output to a 1.5 V source, draws Q2's DC current from the output by an ideal sink and leaves the plates open.
The copy is read by node, not by device name, so it runs unchanged on a changed core.

The HD3 of the follower output (outp less outn) at each common mode and amplitude is given in the following table.

| Input CM | Amplitude | Follower alone | Core on linear load, joined | Core on linear load, open | Whole core, joined | Whole core, open | Whole core, joined, DAC held off |
|---|---|---|---|---|---|---|---|
| 1.3 V | 0.8 Vppd | -82.6 dBc | -78.6 dBc | -81.1 dBc | -65.6 dBc | -66.1 dBc | -78.6 dBc |
| 1.3 V | 0.4 Vppd | -94.7 dBc | -89.6 dBc | -96.9 dBc | -79.9 dBc | -85.3 dBc | |
| 1.4 V | 0.8 Vppd | -82.3 dBc | -76.5 dBc | -82.5 dBc | -71.0 dBc | -90.3 dBc | -78.5 dBc |
| 1.4 V | 0.4 Vppd | -94.5 dBc | -88.7 dBc | -94.5 dBc | -85.9 dBc | -95.1 dBc | |
| 1.5 V | 0.8 Vppd | -82.3 dBc | -76.5 dBc | -82.2 dBc | -67.6 dBc | -76.9 dBc | -76.3 dBc |
| 1.5 V | 0.4 Vppd | -94.5 dBc | -88.9 dBc | -94.3 dBc | -78.3 dBc | -84.8 dBc | |

The follower-alone and linear-load columns come from `build/signoff/follower.tt` (bench follower of `diagnostics/cislane_diagnostics.toml`).
The whole-core columns come from `build/signoff/replica.cm1v3`, `build/signoff/replica.cm1v4` and `build/signoff/replica.cm1v5` (bench replica, `--at input_cm`), and the DAC held off from `build/signoff/whole.dac_ideal`, `build/signoff/whole.dac_ideal_cm1v3` and `build/signoff/whole.dac_ideal_cm1v5` (bench follower_whole, `--at dac_ideal=1`).
The follower alone grows 2.0 dB per dB of input, as a lone cubic term does, while the whole core's open figure grows 0.79 dB per dB at 1.4 V and 3.19 dB per dB at 1.3 V.

## 3 Split

Each part of the core on the linear load was made ideal in turn with the replica joined at 0.8 Vppd, which gives the figures in the following table.

| Part made ideal | 1.3 V | 1.4 V | 1.5 V |
|---|---|---|---|
| none | -78.6 dBc | -76.5 dBc | -76.5 dBc |
| Q2 an ideal cascode (emitter held, current mirrored) | -100.7 dBc | -104.1 dBc | -103.8 dBc |
| Q2's collector lifted to 1.5 V, its current mirrored into the output | -76.8 dBc | -77.0 dBc | -76.9 dBc |
| M1 an ideal sink, its drain held at DC | -77.1 dBc | -71.9 dBc | -71.7 dBc |
| M3 an ideal sink, its drain held at DC | -79.3 dBc | -76.8 dBc | -76.7 dBc |
| Q1's collector held at its DC voltage | -78.7 dBc | -76.4 dBc | -76.3 dBc |
| Q1's collector raised by 0.4 V | -79.3 dBc | -76.4 dBc | -76.4 dBc |
| Source of 1 mohm in place of 50 ohm | -73.9 dBc | -77.7 dBc | -77.3 dBc |

The same runs at slow_hot (`build/signoff/follower.slow_hot`) give the figures in the following table, at 0.8 Vppd unless stated; slow_cold was not run.

| Linear load at slow_hot | 1.3 V | 1.4 V | 1.5 V |
|---|---|---|---|
| follower alone | -77.6 dBc | -77.4 dBc | -77.6 dBc |
| follower alone, 0.4 Vppd | -89.7 dBc | -89.6 dBc | -89.8 dBc |
| core, joined | -74.1 dBc | -74.3 dBc | -74.4 dBc |
| core, joined, 0.4 Vppd | -86.9 dBc | -86.4 dBc | -86.9 dBc |
| core, open | -82.2 dBc | -77.4 dBc | -77.4 dBc |
| core, open, 0.4 Vppd | -90.1 dBc | -89.8 dBc | -89.6 dBc |
| Q2 an ideal cascode | -94.8 dBc | -95.7 dBc | -93.8 dBc |
| Q2's collector lifted | -74.9 dBc | -75.1 dBc | -74.9 dBc |
| M1 an ideal sink | -67.9 dBc | -67.0 dBc | -67.0 dBc |
| M3 an ideal sink | -75.0 dBc | -74.9 dBc | -74.9 dBc |
| Q1's collector held | -74.0 dBc | -74.1 dBc | -74.2 dBc |
| Q1's collector raised by 0.4 V | -74.1 dBc | -74.3 dBc | -74.6 dBc |
| source of 1 mohm | -80.7 dBc | -77.2 dBc | -76.6 dBc |
| ideal linear replica at its null | -91.0 dBc | -92.5 dBc | -90.7 dBc |

At slow_hot too the linear-load core's joined term is Q2's emitter, and Q1's collector, M3 and Q2's VCE move it by at most 1 dB.

With M1 ideal the whole replica current reaches Q2, which over-cancels Q1's current (0.25 mA against 0.12 mA peak) and swings Q2 harder, so the figure falls.
An ideal linear replica in place of Q2 and Cr, set to the null of Q1's collector current (about 549 fF, which leaves 22% of Q1's current in quadrature), gives -94.3 to -98.1 dBc at 0.8 Vppd, which bounds what a perfect replica could reach with this follower and load.
The whole-core runs of bench follower_whole (`benches/follower_whole.sp`, replica joined, 0.8 Vppd) are given in the following table, with the DAC's currents as half the differential figure.

| Whole core, joined | Input CM | HD3 | Input node HD3 | DAC tone | DAC third harmonic | Run |
|---|---|---|---|---|---|---|
| as drawn | 1.3 V | -65.6 dBc | -76.3 dBc | 145 uA | 9.62 uA | `build/signoff/whole.dac_drawn` |
| as drawn | 1.4 V | -71.0 dBc | -72.3 dBc | 86 uA | 3.71 uA | `build/signoff/whole.dac_drawn` |
| as drawn | 1.5 V | -67.6 dBc | -71.7 dBc | 58 uA | 4.89 uA | `build/signoff/whole.dac_drawn` |
| DAC held off the outputs | 1.3 V | -78.6 dBc | -75.0 dBc | none | none | `build/signoff/whole.dac_ideal_cm1v3` |
| DAC held off the outputs | 1.4 V | -78.5 dBc | -72.6 dBc | none | none | `build/signoff/whole.dac_ideal` |
| DAC held off the outputs | 1.5 V | -76.3 dBc | -72.4 dBc | none | none | `build/signoff/whole.dac_ideal_cm1v5` |
| DAC's own supply at 1.5 V | 1.4 V | -76.1 dBc | -72.6 dBc | 127 uA | 2.01 uA | `build/signoff/whole.dac_supply` |

The DAC's third-harmonic current grows toward both ends of the common-mode range: at 1.3 V its cascodes lose headroom at the trough, and at 1.5 V its switches lose gate drive at the crest.
That is the common-mode dependence that the design review saw in the joined figure.
Q2's (1.47 uA) and the sampler's (0.99 uA) third-harmonic currents at 1.4 V, and the DAC's DC sweep, come from copies of the decks run by hand in `build/signoff/follower.try2/spec/follower` (folders `wprobe` and `dacsweep`), which no make target reproduces.

## 4 Replica bench figures

The replica bench now prints the joined and open HD3 at 0.4 and 0.8 Vppd with their slopes, the joined HD3 at trim codes 0 and 63, and Q2's collector current against the replica's.
Signoff renumbers the extracted devices, so the deck learns the names at run time: before its transients it runs `cislane.post_replica units` on the simulated netlist (`cells.spice` in the run folder), which lists as Q2 every npn13G2 from outp to emitp and as the replica every capacitor from repp to emitp (the drawn units and the wiring between the plates), and writes them into a script that the deck sources and saves.
Only those currents are saved, because saving every device current of the lane's blocks would hold about a thousand vectors.
The share is -Ic(Q2)/I(Cr) at the tone, whose ideal is 1 at 0 degrees, and the post script checks that the units file names both.
The bench's figures at tt are given in the following table.

| Figure | 1.3 V | 1.4 V | 1.5 V |
|---|---|---|---|
| hd3_on_dbc, 0.8 Vppd, code 32 | -65.59 dBc | -70.99 dBc | -67.57 dBc |
| hd3_open_dbc | -66.11 dBc | -90.29 dBc | -76.92 dBc |
| hd3_gain_db (row replica_hd3) | -0.52 dB | -19.30 dB | -9.35 dB |
| hd3_on_0v4_dbc | -79.90 dBc | -85.91 dBc | -78.28 dBc |
| hd3_open_0v4_dbc | -85.34 dBc | -95.06 dBc | -84.79 dBc |
| hd3_on_slope | 2.38 | 2.48 | 1.78 |
| hd3_open_slope | 3.19 | 0.79 | 1.31 |
| hd3_on_code0_dbc | -68.19 dBc | -72.02 dBc | -67.83 dBc |
| hd3_on_code63_dbc | -68.28 dBc | -72.01 dBc | -67.77 dBc |
| collector_swing_on_ma | 0.150 mA | 0.087 mA | 0.056 mA |
| collector_swing_open_ma | 0.962 mA | 0.899 mA | 0.862 mA |
| q2_share | 0.849 | 0.852 | 0.853 |
| q2_phase_deg | -5.27 | -5.35 | -5.35 |

Codes 0 and 63 read alike, as they should if each output's DAC term follows the current steered to it, because the whole current on one output gives the same differential term as half on each.
They read 1.0 dB better than code 32 at 1.4 V and 2.6 dB better at 1.3 V, which these runs do not explain.
Of the replica current, 85% reaches the output, 5.3 degrees late, at every common mode, and the rest is taken at the Q2 emitter node (M1 below saturation and the node's capacitance).
The bench's loads outside the drawn core now match the lane (5 fF on each output, 28 fF on each hold node with the ADC core), where they held the buffer's estimated wire loads a second time.
This moved hd3_on_dbc from -71.05 to -70.99 dBc and hd3_open_dbc from -91.07 to -90.29 dBc at 1.4 V (`build/signoff/replica.base` against `build/signoff/replica.cm1v4`).

## 5 Open-plate lane

The open-plate lane (bench lane_open, `benches/lane_open.sp`) instantiates the lane's blocks and wire loads as the lane subcircuit does, with each replica plate joined to its input through 1 mohm or left open through 1 Tohm.
Its post script reads the held record with the lane bench's FFT (64 samples, 123 cycles of 960.9375 MHz) at the end of hold, 50 ps before the next track edge, and at the sampling instant, where the track phase falls through VDD/2.
`make replica-worth` runs it at tt and slow_hot, and the figures of `build/signoff/replica_worth` are given in the following table.

| Corner | Plates | SFDR | SINAD | HD3, end of hold | HD3, sampling instant |
|---|---|---|---|---|---|
| tt | joined | 66.5 dBc | 65.8 dB | -66.5 dBc | -70.2 dBc |
| tt | open | 69.6 dBc | 68.3 dB | -69.6 dBc | -81.1 dBc |
| slow_hot | joined | 61.5 dBc | 61.1 dB | -61.5 dBc | -66.5 dBc |
| slow_hot | open | 64.7 dBc | 64.0 dB | -64.7 dBc | -70.9 dBc |

With the DAC on the output, the replica costs the lane 3.1 dB of SFDR at tt and 3.2 dB at slow_hot, and 10.9 and 4.4 dB of HD3 at the sampling instant.
The switch's turn-off adds 3.7 dB (tt) and 5.0 dB (slow_hot) to the joined lane's HD3 between the sampling instant and the end of hold.
The joined figures at slow_hot are 0.3 dB above the lane bench's 61.2 dBc of the sign-off run of e8c91ec, which was not rerun here.

## 6 Consequences for the redesign

The DAC's term must come off the output node before the replica can show its worth, for example by more gate drive or a lower stack for the steering switches, or by a cascode of its own between the DAC and the output.
Q2's term falls with Q2's current against the replica current, so more current in Q2 (not more units) or less capacitance on the output, which shrinks Cr and the replica current together.
Q1's collector headroom, M3 and Q2's VCE are not what limits HD3 at these common modes.
