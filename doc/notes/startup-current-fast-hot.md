# Follower current above its limit at fast_hot

Row startup_current bounds the follower bias after start-up to 2.0 to 5.0 mA.
The startup bench used to divide the drop across Rc by a fixed 40 ohm, which is Rc at tt only.
It now reads the current of a copy of Rc (rppd 10u/1.3u) held at Rc's terminal voltages, which is Rc's own current at the corner's sheet resistance and temperature.
The plausibility check compares that current with the core current, read the same way from a copy of Rcore, times the sinks' design ratio (M1 and M3 over the vbn diode, times the vbn mirror, 180 in the present core).

## 1. Figures

The startup bench was run with `signoff sim signoff/cislane.toml startup --corner CORNER --out build/signoff/headroom.startup_final_CORNER` (extracted core, other cells from their schematics).
Runs of the same deck with extra prints (out folders build/signoff/headroom.startup_CORNER) gave the fixed-resistor figure and the resistances, which are the drop over the copy's current.
The following table gives the figures as the mean of both sides, which agree within 0.5%, and the same in either ramp order.

| Corner    | Rc at the corner | Rcore at the corner | Drop over 40 ohm | Rc current | Against 180 times the core current |
|-----------|------------------|---------------------|------------------|------------|------------------------------------|
| tt        | 40.8 ohm         | 5928 ohm            | 3.48 mA          | 3.42 mA    | 0.96                               |
| slow_cold | 44.2 ohm         | 6471 ohm            | 2.67 mA          | 2.42 mA    | 0.90                               |
| fast_hot  | 37.3 ohm         | 5420 ohm            | 4.88 mA          | 5.23 mA    | 1.02                               |

At fast_hot the follower carries 5.23 mA against the 5.0 mA limit, so the row is not met there.

## 2. Cause

The core current is PTAT and rises with the fast corner, to 28.6 uA at fast_hot against 19.8 uA at tt.
M1 is below saturation at every corner (notes Follower stack table and Follower sinks below saturation), yet at fast_hot it still carries 82% of its ratio, and M3 and the DAC's share add the rest.
The fixed 40 ohm hid this by 7%, because rppd at bcs and 105 C is 37.3 ohm.

## 3. Fix

Open. The follower's mirror ratio is being set again for the headroom redesign, in which a saturated M1 carries its whole ratio (design review R22), so the ratio and the bias branch must bring the fast_hot current under 5.0 mA while slow_cold stays above 2.0 mA.
The spread of the core current alone from slow_cold to fast_hot is 1.91, against the 2.5 that the row's window allows.
