# Replica HD3 gain: attempts and analysis

Row replica_hd3 asks the follower's HD3 with the replica joined to be at least 10 dB below its HD3 with the replica plates left open (bench replica, tt, 0.8 Vppd, trim code 32).
It is a stretch row and gates nothing.
Three designs have been run against it, and the row is still missed.

## 1 Attempts

The attempts and their figures are given in the following table.

| Attempt | Design | Joined | Open | Gain | Run | Note |
|---|---|---|---|---|---|---|
| 1 | Cr of eight 100 fF units, sized for the whole output node | -71.0 dBc | -91.1 dBc | -20.0 dB | clean-clone sign-off runs of 9ba2462, 349da60 and e8c91ec | `replica-sizing.md` |
| 2 | M1 saturated at every corner by a vb2 that follows its VDSsat, Q2 as eight units a side, Rc 49 ohm | -69.1 dBc | -86.3 dBc | -17.2 dB | clean-clone sign-off run of 2b88519 | `follower-headroom.md` |
| 3 | Trim DAC cascodes four times wider with their gate bias lowered (R1 of the DAC reference 38 um long), on the design of attempt 2 | -67.3 dBc | not run | not run | joined case of the replica bench outside the project, schematic buffer with 60 fF of wiring on each output | this note |

Attempt 3 aimed at the DAC's compliance at the output trough, where its cascodes leave saturation, but the wider cascodes put more capacitance behind the steering switches, moved the replica's null (collector swing 0.051 mA against 0.012 mA) and made the joined figure 2.3 dB worse than attempt 2 on the same deck.
It was not taken into the design.

## 2 Analysis

The follower's joined HD3 is set by two terms, found with runs of the whole core and of the follower on a linear load (`follower-second-term.md`).
The larger is the trim DAC on the output node.
Its steered units draw a current that is not linear in the output voltage, because their cascodes run out of headroom at the trough and their steering switches, with gates at VDD, run out of gate drive at the crest.
A linear Cr cannot cancel that current, and with the DAC held off the outputs the joined HD3 at tt moves from -71.0 to -78.5 dBc.
The smaller is Q2's VBE against the replica current it carries, which reaches the output through Cr and the 50 ohm source, and which shrinks as the square of the replica current over Q2's current.
The open figure is no clean reference either: at 1.4 V it is Q1's own term (-82.3 dBc on a linear load) partly cancelled by the DAC's, and it moves only 0.8 dB per dB of input.
So the row compares a joined follower limited by the DAC with an open follower whose distortion the DAC partly cancels, and no replica size can meet it while the DAC sits on the output.

Saturating M1 (attempt 2) was needed for the headroom rows but is not a linearity term.
In the joined case with the DAC's units replaced by ideal sinks, runs outside the project put the follower of attempt 2 about 3.5 dB behind that of attempt 1 at tt and slow_cold, and lowering Ve2 by 25 to 55 mV did not recover it.

## 3 Next step

The DAC's current must leave the output node's voltage out of its nonlinearity.
The candidates are PMOS units from VCCA that push into the output, where the headroom from VCCA to the crest is 0.9 V or more and the steering switches' gate drive grows toward the crest, or more gate drive and a lower stack for the present NMOS units.
Either changes the DAC's matching, its settling at the controller's waits and the trim rows, so it was not made here.
More current in Q2 against the replica current would shrink the second term, but the follower current is bounded by row startup_current (4.86 mA at fast_hot against 5.0 mA).
