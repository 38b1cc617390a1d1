# Follower sinks ran 40% over their current

The first buffer drew 8.9 mA from VCCA at tt, and the lane bench gave 17.1 mW against the 18 mW limit.
M3 was drawn as w=400u with 40 fingers of 10 um, while the vbn reference in the bias is a 4 um unit.
The kit's PSP model gives the wider fingers a lower threshold, so M3 carried 2.82 mA instead of 2.0 mA.

Fix: M3 and M1 are drawn with 4 um fingers like the reference unit (ng=100 and ng=50).
In a DC run at tt M3 then carries 2.19 mA at 0.56 V and M1 0.82 mA at 0.145 V, the rest of the error being channel-length modulation.
