# Lane transient step and the model's agreement

The lane bench ran `tran 20p 148n`, so its largest step was as long as the clock edge.
Its SFDR at tt (65.03 dBc) was not converged, and goal model_error_db (2.7 dB against 3.0 dB) compared the model with that figure.
The lane bench now runs at a 2 ps largest step, and row sfdr_halved_step reruns it at 1 ps in every sign-off run.
With the lane and the model's own hold run converged, the model missed the lane by 3.25 dB, and two mechanisms were added to it in three attempts.

## 1 Step study

Copies of `benches/lane.sp` with only the `tran` line or the options changed were run with `signoff sim` at tt (extracted buffer core with merged fingers, other cells from their schematics, gear integration, reltol 1e-4), and gave the figures in the following table.

| Largest step | Other settings | SFDR | SINAD |
|---|---|---|---|
| 20 ps | none | 65.03 dBc | 64.26 dB |
| 10 ps | none | 65.03 dBc | 64.30 dB |
| 5 ps | none | 66.08 dBc | 65.29 dB |
| 4 ps | none | 65.58 dBc | 64.93 dB |
| 2 ps | none | 64.77 dBc | 64.23 dB |
| 1 ps | none | 64.76 dBc | 64.23 dB |
| 20 ps | trtol=1 | 64.88 dBc | 64.33 dB |
| 20 ps | reltol=1e-5 | 64.88 dBc | 64.32 dB |

The figure does not approach its limit monotonically, so no two coarse steps that happen to agree (20 and 10 ps) show convergence.
At 2 ps halving the step moves SFDR by 0.009 dB at tt.
The same pair at the other corners gave the figures in the following table.

| Corner | SFDR at 2 ps | SFDR at 1 ps |
|---|---|---|
| slow_cold | 58.86 dBc | 58.87 dBc |
| slow_hot | 60.38 dBc | 60.37 dBc |
| fast_cold | 67.27 dBc | 67.21 dBc |

A finer step only across the clock edges would not have served.
The 20 ps run already took steps of 3 ps (median) from the rising edge to 300 ps after it and from the falling edge to 200 ps after it, because the truncation error limits them there.
The 20 ps steps fell in the settled parts of track and hold, and the track phase carries the follower's distortion into the held sample.

The buffer bench (`benches/buffer.sp`, no sampling switch) gave 68.71, 68.69 and 68.66 dBc at 20, 2 and 1 ps at tt, so it stays at 20 ps.
The replica, DAC step and trim decks were not studied.

## 2 Fix

The lane bench reads its largest step from `.param max_step` (2 ps) over `.param step_divider` and prints it as `max_step_ps`.
Row sfdr_halved_step runs the bench at tt with step_divider = 2, and goal lane_step_error_db bounds its difference from sfdr_typical to 0.1 dB.
In the clean-clone sign-off run of commit 3db0b50 a lane run took 6.4 to 6.9 minutes and the halved run 11.9 minutes (up to 16 minutes in runs on a more loaded machine), so the lane bench has 30 minutes a run.
The model records' lane points (`benches/model_lane_tone.sp`) and the open-plate lane (`benches/lane_open.sp`) take the same 2 ps step.

The model's hold run (`benches/model_hold.sp`) was at 5 ps.
The model bench at tt gave 67.76 dBc with it, 68.02 dBc at 2 ps and 68.00 dBc at 1 ps, so the hold run is at 2 ps too.

## 3 Model

With both converged the model read 68.02 dBc against the lane's 64.77 dBc at tt, 3.25 dB apart.
Each record was fitted with its first five harmonics at its own instants, which gives HD3 and its angle against three times the fundamental's (180 degrees for a compressive cubic).
The lane's held node carries -68.95 dBc at -170 degrees at the end of track and -64.77 dBc at +170 degrees once held, so its hold term (the vector difference, -71.3 dBc at 143 degrees) adds to its track term.
The model's hold term alone gave -70.86 dBc at 141 degrees, which matches, but its track term was -64.82 dBc at -86 degrees, and the two partly cancelled.

The track term lacked the trim DAC's current on the output node, which sets the follower's joined HD3 (note Follower's second HD3 term), and it took the replica cascode's error only through Cr into the input node.
The cascode's own collector returns part of that error to the output node.
The attempts are given in the following table, each with the same block runs of the bench at tt.

| Attempt | Model content added | Track term | Held | Against the lane |
|---|---|---|---|---|
| none | | -64.82 dBc at -86 degrees | 68.02 dBc | 3.25 dB |
| 1 | DAC output current from its own block run, fitted per side against level and slope | -64.22 dBc at -105 degrees | 65.45 dBc | 0.68 dB |
| 2 | Attempt 1, with the cascode's error as a current from its collector into its emitter and the output's AC response to it | -67.78 dBc at -137 degrees | 66.11 dBc at -169 degrees | 1.35 dB |
| 3 | Attempt 2, with the DAC's static part from a DC sweep and the rest in terms that grow with the slope and its square | -67.95 dBc at -137 degrees | 66.23 dBc at -170 degrees | 1.46 dB |

Attempt 1 was run as a script outside the bench, on the bench's saved parameters and a run of the DAC deck, and attempts 2 and 3 are the model bench's own runs (`signoff sim signoff/cislane.toml model --corner tt`).
Attempt 1 lands closer but keeps the old cascode term, whose phase is 65 degrees from the lane's track term.
Attempt 2 puts the held HD3 21 degrees from the lane's and its track term within 1.2 dB and 33 degrees of the lane's.

Attempt 2 fitted the DAC's current at 960.9 MHz alone, as a cubic in the level plus a quadratic in the level times the slope.
That carries the in-phase part of the DAC's third harmonic as a static cubic, which holds at every tone, and `make records` then gave the model 67.6 dBc at 117.2 MHz against the lane's 76.6 dBc.
The DAC's own DC sweep gives a static cubic eight times smaller (189 against 1528 uA/V3 on side p), so most of the DAC's term is dynamic, as the follower study had found.
Attempt 3 takes the static part from that sweep and fits the rest of the run with terms in the slope and its square, so that it grows with the tone, and was taken into the model.
The records of each attempt against the lane are given in the following table.

| Tone | Lane | Model before | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| 117.2 MHz | 76.55 dBc | 75.3 dBc | 67.6 dBc | 74.1 dBc |
| 492.2 MHz | 68.60 dBc | 75.7 dBc | 67.9 dBc | 72.0 dBc |
| 960.9 MHz | 64.77 dBc | 68.0 dBc | 66.1 dBc | 66.2 dBc |

The lane points are the records' lane runs at the 2 ps step.
The model before is the model of commit e15e843 on the parameters of the model bench with its hold run at 2 ps, attempt 2 is `make records` at commit 68f0fc7 and attempt 3 is `make records` at commit 0bdffd9.
At 492.2 MHz attempt 3 stays 3.4 dB above the lane, against 7.1 dB before.

The DAC run (`benches/model_dac.sp`) sweeps each output of the DAC over the follower's swing at DC, then drives both outputs with the follower output tone of the track run, with the bias cell and an idle comparator on icomp.
The fit leaves 1.0 uA rms of the current at tt.
The DAC draws 3.0 uA (side p) and 5.0 uA (side n) at the third harmonic and about 30 uA at the second.
Its linear part is already in the residual admittance, so only the rest enters the follower's current.
The two sides differ at code 32, so the model now gives HD2 of -73.2 dBc against the lane's -73.9 dBc, where it gave -123 dBc before.

The cascode's Norton current reaches the output as 4.4 ohm at the third harmonic, against the 9.1 ohm of the old path into the input node.
The cascode's current is still taken from its emitter swing over its DC small-signal resistance, and its term alone (-70.9 dBc in track) is about 8 dB stronger than the -78.5 dBc that the follower study found with the DAC held off the outputs (on the design before the headroom change), so part of the agreement may still be an offset of errors.

## 4 Not run

The crossed corners (`make crossed`) were not rerun at the new step.
Only tt was compared with the model, as the goal asks.
