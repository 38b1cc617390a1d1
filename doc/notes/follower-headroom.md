# Follower headroom: M1 saturated at every corner

The follower's sinks M1 ran below saturation at every corner (`follower-stack-table.md`), because vb2 came from a diode and an rppd drop that put the Q2 emitter Ve2 at about two thirds of M1's VDSsat, and at less than half at slow_hot.
The buffer and its bias were changed so that M1 is saturated at every corner and the trough is shared between M1 and Q2 by design.

## 1 Design

The changes are given in the following table.

| Block | Before | After | Reason |
|---|---|---|---|
| Q2 (cislane_buffer) | 4 units a side | 8 units a side | Half the current density, so about 35 mV less of the trough is lost inside the device at tt |
| vb2 (cislane_bias) | Qvb2 diode under Rvb2 (3.4 kohm rppd), 60 uA | VGS difference of two M1-sized devices under Qvb2, 100 uA | Ve2 follows M1's VDSsat over process and temperature |
| vbn mirror MPvbn (cislane_bias) | 20 units | 16 units | A saturated M1 carries its whole 30:1 ratio (design review R22) |
| Rc (cislane_buffer) | rppd 10u/1.3u, 41 ohm | rppd 10u/1.6u, 49 ohm | Less VCE on Q1, so less self-heating tail after a trim step (section 4) |
| M1, M3, Cr, Cs | unchanged | unchanged | M1 stays at 600 um a side (R19), and Cr still nulls the output node: the replica bench gives a collector swing of 0.015 mA joined against 0.93 mA open |

The vb2 generator works as a wide-swing cascode bias does.
Mw, one 4 um finger of M1's size, runs as a diode at ten times M1's current density (140 uA).
Mf, four such fingers at about M1's density, follows Mw's gate, so its source vshift sits at VGS(Mw) less VGS(Mf), about 1.5 times M1's VDSsat in moderate inversion and a PTAT multiple of VT in weak inversion, which is how the kit's VDSsat of M1 moves too.
Qvb2, one npn13G2 at about a third of Q2's density, stands a VBE above vshift, and Ms (ten vbn units, saturated) sinks Mf's and Qvb2's currents.
Mf's drain goes to VCCA through an hv PMOS diode (MPd), which keeps its drain-source voltage near 1.0 V, inside the lv rating, where a drain on VCCA would see 1.8 V.
An rppd drop alone could not do this, because Ve2 must rise from 0.15 V at slow_cold to about 0.21 V at slow_hot while a resistor's drop under this bias falls with temperature.

The generator was sized on operating points of the schematic buffer at the five corners (deck outside the project, Mw's current and Qvb2's current swept).
The sweep showed the margin of Ve2 over M1's VDSsat within 0.03 to 0.06 V at every corner once Mw ran at about ten times M1's density, where a fixed rppd drop spread it from +0.02 V (fast_cold) to -0.05 V (slow_hot).

## 2 Stack after the change

The following table gives the stack from the lane bench of the clean-clone sign-off run of commit 2b88519 (mission mode, full scale, code 32, no mismatch, extracted core with eight Q2 units and Rc at 49 ohm, other cells from their schematics).
Trough, Ve2, Q2's VCE and Q1's VCB are node voltages, VDSsat and M1's current come from the bench's copies of M1, and Q2's VCE inside the device is estimated as in `follower-stack-table.md` (section 4), with the unit current over eight units.

| Corner    | Trough  | Ve2 at rest | Least Ve2 | VDSsat  | M1 current | M1 least margin | Q2 VCE, least | Q2 VCE inside, estimate | Q1 VCB, least |
|-----------|---------|-------------|-----------|---------|------------|-----------------|---------------|-------------------------|---------------|
| tt        | 0.361 V | 0.197 V     | 0.182 V   | 0.148 V | 2.09 mA    | +0.033 V        | 0.167 V       | 0.133 V                 | +0.020 V      |
| slow_cold | 0.328 V | 0.170 V     | 0.151 V   | 0.121 V | 1.44 mA    | +0.031 V        | 0.162 V       | 0.136 V                 | -0.018 V      |
| slow_hot  | 0.421 V | 0.215 V     | 0.196 V   | 0.183 V | 2.27 mA    | +0.013 V        | 0.210 V       | 0.167 V                 | -0.084 V      |
| fast_cold | 0.324 V | 0.187 V     | 0.175 V   | 0.131 V | 2.17 mA    | +0.044 V        | 0.140 V       | 0.110 V                 | +0.100 V      |
| fast_hot  | 0.420 V | 0.255 V     | 0.243 V   | 0.197 V | 3.30 mA    | +0.046 V        | 0.169 V       | 0.121 V                 | +0.026 V      |

M1 is saturated over the whole cycle at every corner (row m1_saturation), least at slow_hot.
Q2 keeps 0.14 to 0.21 V at the trough, against 0.21 to 0.34 V before, and 0.11 to 0.17 V inside the device, against 0.14 to 0.27 V.
The trough cannot give both more, as design review R18 found: it is 0.32 to 0.42 V, M1 needs 0.12 to 0.20 V of it and the dip at mid-swing another 12 to 19 mV.

## 3 Rows after the change

The following table compares the clean-clone sign-off runs of commit e8c91ec (before) and commit 2b88519 (after), both on the extracted core with the other cells from their schematics.

| Figure | Corner | Before | After |
|---|---|---|---|
| SFDR, lane | tt | 66.56 dBc | 65.03 dBc |
| SFDR, lane | slow_cold | 61.55 dBc | 58.94 dBc |
| SFDR, lane | slow_hot | 61.16 dBc | 60.47 dBc |
| SFDR, lane | fast_cold | 67.20 dBc | 68.07 dBc |
| SFDR, lane | fast_hot | 61.85 dBc | 62.40 dBc |
| Power | tt | 14.09 mW | 13.51 mW |
| Largest VCE | fast_cold | 1.43 V | 1.42 V |
| startup_current | slow_cold, fast_hot | 2.67, 4.88 mA (Rc taken as 40 ohm) | 2.22, 4.86 mA (Rc at the corner) |
| buffer_sfdr (core alone) | slow_cold, slow_hot | 64.23, 64.07 dBc | 61.71, 63.27 dBc |
| Bandwidth | slow_hot | 2.37 GHz | 2.38 GHz |
| replica_hd3, joined and open | tt | -71.0, -91.1 dBc | -69.1, -86.3 dBc |

The follower current before the change exceeded row startup_current at fast_hot once it was read at the corner's Rc (5.23 mA, `startup-current-fast-hot.md`), and the smaller vbn mirror brings it back inside.
Saturating M1 did not make the follower more linear.
At tt and the slow corners the lane lost 0.7 to 2.6 dB of SFDR, and it gained 0.6 to 0.9 dB at the fast corners.
The follower's third harmonic is set by the trim DAC's current on the output node and by Q2's VBE against the replica current (`follower-second-term.md`), and neither is a headroom term.
Runs of the replica bench's joined case with the DAC's units replaced by ideal sinks (deck outside the project, schematic buffer with 60 fF of wiring on each output) put the follower with the new bias about 3.5 dB behind the old one at tt and slow_cold, and moving Ve2 down by 25 to 55 mV did not recover it, so the loss does not come from Q2's smaller VCE.
It was not traced further.

## 4 Trim DAC settling

With Rc still at 41 ohm the DAC step bench at tt gave 0.0753 mV at the controller's bit-2 wait, against row dac_settling's 0.075 mV (`build/signoff/new.dacstep_tt`), where the sign-off run of e8c91ec had 0.0734 mV.
The error is the self-heating tail of Q1 after the step, which scales with Q1's VCE, and the lower follower current made the step itself about 8% larger (0.357 mV for bit 0 at tt).
Copies of that run's deck with Rc's rppd lengthened, run outside the project, gave 0.0728 mV at 1.5 um (47 ohm) and 0.0715 mV at 1.6 um (49 ohm).
Rc is now 1.6 um long, which takes about 35 mV more from VCE(Q1), lowers the largest VCE at fast_cold and leaves Q1's collector-base junction forward-biased by about 0.09 V at the slow_hot crest.
Q1's collector held at its DC voltage or raised by 0.4 V moved the follower's HD3 on a linear load by under 1 dB (`follower-second-term.md`, section 3), so the crest is not a linearity term at this depth.
