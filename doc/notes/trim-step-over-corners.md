# Trim step over the corners

Row trim_step bounds the held step across the major carry (code 31 less code 32) to 0.2 to 0.4 mV at every corner.
The row is still missed at slow_hot without mismatch, and no change to the design has been made for it.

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

The shape fits the row from tt to slow_hot, but the lane found no operating point at fast_cold with this reference, and its start-up, range, settling and linearity were not checked, so the trial is not in the design.

## 5. Mismatch at slow_cold

At slow_cold the unit sources run at 0.117 V of VDS against a VDSsat of 0.159 V (0.241 V against 0.247 V at slow_hot), because the drop across R1 follows the low reference current there.
That puts the cascodes' VT draw back into the unit current at the slow corners, as described in doc/notes/trim-dac-saturation.md, and is the likely cause of the wide slow_cold spread of the sign-off run (0.196 to 0.455 mV).
The mismatch samples were not rerun.
