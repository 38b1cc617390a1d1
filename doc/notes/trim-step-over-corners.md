# Trim step over the corners

Row trim_step bounds the held step across the major carry (code 31 less code 32) to 0.2 to 0.4 mV at every corner.
The design still has the beta-multiplier reference of sections 1 to 5.
A DAC reference made of a voltage over a kit resistor (commit 5dcf151, sections 6 to 9) put the step within the row at the five corners without mismatch, but it was taken out again, because the lane's operating point with it converged only for some values of its resistor at slow_cold, and slow_hot kept only 0.005 mV to the limit.
Row trim_step stays open.

## 1. Step without mismatch

The corner deck benches/trim_corner.sp was run by hand at commit e2ac1b2 with code 31 and no mismatch, with the extracted buffer and the other cells from their schematics.
The following table gives the step, with the figures of the earlier runs (corner deck of commit 3b5c2c2, DAC of commit 958de90) beside it.

| Corner    | Step, e2ac1b2 | Step, earlier |
|-----------|---------------|---------------|
| tt        | 0.312 mV      | 0.302 mV      |
| slow_cold | 0.336 mV      | 0.327 mV      |
| slow_hot  | 0.541 mV      | 0.533 mV      |
| fast_cold | 0.228 mV      | 0.222 mV      |
| fast_hot  | 0.361 mV      | 0.351 mV      |

The spread from fast_cold to slow_hot is 2.37, against the row's window of 2.0.

## 2. What moves the step

The held step is G 2 Iu rout, where G is the sampler's differential hold gain and rout the follower's output resistance at DC.
Operating points of the lane at codes 31 and 32 (same deck settings, clock held high so that the sampler tracks) give Iu from the DAC output currents, the follower current I from the buffer's supply current, and rout from the change of outp less outn.
G is the transient step divided by the step at the operating point.
The following table gives these figures.

| Corner    | Iu       | I       | Iu/I     | rout     | I rout  | VT      | G     |
|-----------|----------|---------|----------|----------|---------|---------|-------|
| tt        | 16.8 uA  | 3.42 mA | 4.91e-3  | 11.0 ohm | 37.6 mV | 25.9 mV | 0.846 |
| slow_cold | 12.5 uA  | 2.42 mA | 5.17e-3  | 14.5 ohm | 35.1 mV | 21.8 mV | 0.927 |
| slow_hot  | 17.8 uA  | 3.28 mA | 5.43e-3  | 16.0 ohm | 52.6 mV | 32.6 mV | 0.947 |
| fast_cold | 17.4 uA  | 3.71 mA | 4.70e-3  | 8.1 ohm  | 29.9 mV | 21.8 mV | 0.810 |
| fast_hot  | 24.3 uA  | 5.23 mA | 4.65e-3  | 8.9 ohm  | 46.7 mV | 32.6 mV | 0.832 |

Against tt, the step at slow_hot is 1.73 times larger, made of VT (1.26), Iu/I (1.11), G (1.12) and the part of I rout beyond VT (1.11), which is the emitter and base resistance of the npn13G2 (its wcs corner has re 1.27 times typical) less the self-heating term.
At fast_cold the same factors are 0.84, 0.96, 0.96 and 0.94.
All four push slow_hot up and fast_cold down.

Iu/I moves because the follower sinks M1 are below saturation, see doc/notes/follower-sink-saturation.md.
The DAC itself tracks its reference within 1% (Iu is 1.113 to 1.134 times the idac current), and the bias delivers idac and the MNvbn current at a fixed 1 to 6.68 at every corner, so the idac and vbn outputs of cislane_bias are already exact copies of one current.
Taking the unit sources' bias from vbn instead of idac would therefore not change Iu/I, and that change was not made.

G is the sampler's hold pedestal, about 54 mV at tt, whose input dependence removes 5% to 19% of a differential step.

## 3. What a fixed Iu/I would give

With Iu/I held at its tt value the step would scale as G I rout, which is 1.00, 1.02, 1.57, 0.76 and 1.22 times tt, a spread of 2.05.
A fixed ratio therefore cannot meet the row even without mismatch, because G and the resistive part of rout add about 1.37 between the slow and fast corners to the 1.49 of VT.
The step fits the row only if Iu/I falls with temperature, close to 1/T.
From the same figures, a unit current proportional to a near-constant voltage over a kit resistor gives a spread of about 1.6 (1.5 with the sinks saturated), because the beta-multiplier current is close to VT/R at every corner (I R / T within 8%).

## 4. Trial of a voltage-over-resistor reference

In a scratch copy of cislane_bias, MPdac was fed from a PMOS diode carrying (vb2 less VGS)/Rx, with an lv NMOS follower (10u/1u) on vb2 and Rx an rppd of 0.5u/150u.
The units then carried twice their present current, so only the shape counts.
The following table gives the steps of that trial relative to its tt figure, from the corner deck by hand at commit e2ac1b2 (extracted buffer).

| Corner    | Step   | Relative |
|-----------|--------|----------|
| tt        | 0.538 mV | 1.00 |
| slow_cold | 0.581 mV | 1.08 |
| slow_hot  | 0.674 mV | 1.25 |
| fast_cold | no operating point | |
| fast_hot  | 0.491 mV | 0.91 |

The shape fits the row from tt to slow_hot, but the lane found no operating point at fast_cold with this reference, and its start-up, range, settling and linearity were not checked, so the trial was not taken into the design as it stood.

## 5. Mismatch at slow_cold

At slow_cold the unit sources run at 0.117 V of VDS against a VDSsat of 0.159 V (0.241 V against 0.247 V at slow_hot), because the drop across R1 follows the low reference current there.
That puts the cascodes' VT draw back into the unit current at the slow corners, as described in doc/notes/trim-dac-saturation.md, and is the likely cause of the wide slow_cold spread of the sign-off run (0.196 to 0.455 mV).
The mismatch samples were not rerun.

## 6. Voltage-over-resistor reference

In cislane_bias of commit 5dcf151 the DAC reference is the current (V less VGS)/Rref, where V is a PTAT drop over a diode-connected npn13G2 and VGS that of an lv NMOS follower.
The VGS of the follower falls at the fast process corner and rises at the slow one, which adds to the spread of Rref the process shape that the step needs, and the current falls slightly with temperature.
The following table gives the devices.

| Device | Type         | Size                  | Role                                         |
|--------|--------------|-----------------------|----------------------------------------------|
| MPvref | sg13_hv_pmos | 5u/2u, m=1, on pgate  | 5 uA at tt into the local diode              |
| Rvref  | rppd         | 0.5u/78u              | same PTAT drop as Rvb2                       |
| Qvref  | npn13G2      | Nx=1, diode           | local VBE, keeps the buffer's vb2 node apart |
| MNref  | sg13_lv_nmos | 4u/0.5u               | follower, gate on vref                       |
| Rref   | rppd         | 0.5u/70u              | about 36 kohm, 13.6 uA at tt                 |
| MPref  | sg13_hv_pmos | 5u/2u, m=3, diode     | takes the follower current                   |
| MPdac  | sg13_hv_pmos | 5u/2u, m=3, on pref   | 1:1 copy into idac                           |

The DAC's unit is 1.13 times idac as before, and R1 in cislane_trimdac is 0.5u/50u (section 8).

## 7. Step and operating points with the new reference

The corner deck benches/trim_corner.sp was run by hand at commit 5dcf151, one ngspice run a folder in /tmp/dacref/r50_CORNER, with the fused code 32, no mismatch, the extracted buffer and the other cells from their schematics.
The following table gives the step, with the design before the change beside it.

| Corner    | Step, 5dcf151 | Step, e2ac1b2 |
|-----------|--------------|---------------|
| tt        | 0.289 mV     | 0.312 mV      |
| slow_cold | 0.341 mV     | 0.336 mV      |
| slow_hot  | 0.395 mV     | 0.541 mV      |
| fast_cold | 0.248 mV     | 0.228 mV      |
| fast_hot  | 0.275 mV     | 0.361 mV      |

The spread from fast_cold to slow_hot is 1.59, and slow_hot is left with 0.005 mV to the row's limit, so mismatch samples there are likely to miss it.
The unit sources below saturation at slow_hot add about 9% to that step (0.362 mV with them saturated, section 8).
The step at tt is set below 0.30 mV to centre the corners on the geometric mean of the row's limits (0.283 mV).

Operating points of the lane at code 31 (clock held high, .option rshunt=1e10 gmin=1e-11, extracted buffer, scratch folder /tmp/dacref/v4) give the figures in the following table.
VDSsat is the PSP vdss of one device, for a unit source of bit 5 and a cascode of bit 4.

| Corner    | Iu      | idac    | Source VDS / VDSsat | Cascode VDS / VDSsat | vcca current |
|-----------|---------|---------|---------------------|----------------------|--------------|
| tt        | 15.4 uA | 13.6 uA | 0.170 / 0.190 V     | 0.290 / 0.186 V      | 6.98 mA      |
| slow_cold | 12.8 uA | 11.5 uA | 0.121 / 0.159 V     | 0.263 / 0.160 V      | 5.04 mA      |
| slow_hot  | 12.4 uA | 11.1 uA | 0.147 / 0.229 V     | 0.288 / 0.201 V      | 6.47 mA      |
| fast_cold | 19.0 uA | 16.8 uA | 0.206 / 0.172 V     | 0.261 / 0.184 V      | 7.76 mA      |
| fast_hot  | 18.4 uA | 16.1 uA | 0.231 / 0.245 V     | 0.306 / 0.225 V      | 10.41 mA     |

The unit sources are still below saturation at the slow corners and at fast_hot, see section 8.

## 8. R1 against the lane's linearity

R1 at 0.5u/70u put the unit sources in saturation at every corner (0.219 / 0.156 V at slow_cold, 0.235 / 0.222 V at slow_hot), and gave steps of 0.285, 0.324, 0.362, 0.247 and 0.271 mV (tt, slow_cold, slow_hot, fast_cold, fast_hot, corner deck by hand, /tmp/dacref/ref_CORNER).
It also took the headroom from the cascodes, which then ran below their VDSsat at every corner (0.182 / 0.193 V at tt), and the lane bench at tt lost 3.6 dB of SFDR.
The following table gives the lane bench at tt (schematic cells, extracted buffer).

| Design                          | SFDR      | SINAD   | Power    | Run folder                                  |
|---------------------------------|-----------|---------|----------|---------------------------------------------|
| before the change (62cb443)     | 66.6 dBc  | 65.8 dB | 13.71 mW | scratch worktree, dacref.lanebase           |
| new reference, R1 0.5u/70u      | 63.0 dBc  | 62.7 dB | 13.59 mW | build/signoff/dacref.lane                   |
| new reference, R1 0.5u/50u      | 68.6 dBc  | 67.2 dB | 13.58 mW | scratch worktree, dacref.laner50            |

R1 was therefore left at 0.5u/50u.
Saturating the sources without starving the cascodes needs more headroom at the DAC outputs (a smaller drop across the output switches or a higher outp), which was not tried.

## 9. Other rows with the new reference

The following table gives the other benches run with signoff sim (schematic cells, extracted buffer, no mismatch unless stated).
The dacstep, startup and trim runs were made with R1 at 0.5u/70u and were not repeated with 0.5u/50u.

| Bench   | Corner              | Figure                                              | Run folder                   |
|---------|---------------------|-----------------------------------------------------|------------------------------|
| dacstep | tt                  | dac_settling 0.0678 mV (0.0734 mV before)           | build/signoff/dacref.dacstep |
| startup | tt                  | met for both supply orders, 0.716 us, 3.44 mA       | build/signoff/dacref.startup |
| trim    | slow_hot, 2 samples | step 0.356 and 0.366 mV, clamp 0 in both            | build/signoff/dacref.trim    |

In the trim run the codes were 35 and 39, the trimmed offsets 0.366 and 0.015 mV, and the offsets at slow_hot 0.647 and 0.302 mV.
The full range is 63 units, so the trim spans about +-9 mV at tt as before.
The trim bench was not run at the other corners, and no corner was run with 10 samples.

The lane's operating point converges at every corner with Rref at 0.5u/70u, but not for every nearby value (doc/notes/dac-reference-operating-point.md), so a mismatch sample can still end without one.

The reference is not in the design for these reasons, and the 10-sample runs it needs at slow_cold and slow_hot were not made.

## 10. Step with M1 saturated

Design review R17 asked for the step again once the follower's sinks M1 were saturated (`follower-headroom.md`).
The trim bench of the clean-clone sign-off run of commit 2b88519 gave the steps in the following table, 10 samples at each corner.

| Corner    | Step, least to greatest | Outside 0.2 to 0.4 mV | Run of e8c91ec |
|-----------|-------------------------|-----------------------|----------------|
| tt        | 0.334 to 0.406 mV       | 1                     | 0.270 to 0.356 mV |
| slow_cold | 0.318 to 0.509 mV       | 4                     | 0.205 to 0.406 mV |
| slow_hot  | 0.526 to 0.604 mV       | 10                    | 0.496 to 0.574 mV |
| fast_cold | 0.249 to 0.309 mV       | 0                     | 0.195 to 0.270 mV |
| fast_hot  | 0.383 to 0.444 mV       | 4                     | 0.343 to 0.396 mV |

Saturating M1 removed the sinks' part of the spread, but the saturated sinks carry their ratio, which the smaller vbn mirror sets about 10% below the old follower current at tt (3.15 against 3.48 mA in row startup_current), so VT/I and with it the step grew at every corner.
The spread from fast_cold to slow_hot is still 2.4 against the window's 2.0, so no unit current fits the window at all five corners.
A unit current about 10% lower would put tt and fast_hot back inside and leave slow_cold and every slow_hot sample outside, and it was not made, because it also narrows the trim range at the ff search.
The step is PTAT by design, the trim is made at 27 C and offset_corner (at most 0.56 mV in the same run) covers the drift, so the row stays open with the three designs recorded above.
