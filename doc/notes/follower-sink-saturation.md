# Follower sinks below saturation

The follower sinks M1 (600 um at L = 0.5 um, gate on vbn) are sized for 0.15 V of VDS at the emitter of Q2, and Rvb2 is sized to put that emitter at 0.15 V.
Operating points of the lane at code 31 without mismatch, with the extracted buffer at commit e2ac1b2, give the figures in the following table.

| Corner    | emitp   | VDSsat of M1 | M1 current | M1 against 30 MNvbn |
|-----------|---------|--------------|------------|---------------------|
| tt        | 0.102 V | 0.156 V      | 2.24 mA    | 75%                 |
| slow_cold | 0.084 V | 0.126 V      | 1.55 mA    | 69%                 |
| slow_hot  | 0.085 V | 0.192 V      | 2.03 mA    | 64%                 |
| fast_cold | 0.114 V | 0.138 V      | 2.48 mA    | 80%                 |
| fast_hot  | 0.137 V | 0.208 V      | 3.50 mA    | 82%                 |

M1 therefore runs in its linear region at every corner, and its current follows emitp instead of the mirror ratio.
The sinks M3 at outp are saturated and carry 106% to 113% of their ratio.
The follower current against the MNvbn current is 34.4 at tt, 32.3 at slow_cold, 30.9 at slow_hot, 36.0 at fast_cold and 36.5 at fast_hot, so Iu/I of the trim DAC moves by -5% to +11% between the corners.

Open. Raising emitp to the intended 0.15 V means a higher vb2, which takes VCE from Q2 at the trough of the signal, so the fix must be checked against SFDR (bench lane) and was not made.
