# DAC reference and the lane's operating point

The first form of the voltage-over-resistor DAC reference took the follower MNref's gate from vb2, the node that biases the follower sinks of cislane_buffer.
Operating points of the lane at code 31 (rshunt=1e10, gmin=1e-11, extracted buffer) then ended in NaN at fast_cold for some values of Rref, with ngspice reporting trouble in an npn13G2 of the buffer.
The following table gives which values converged at fast_cold.

| MNref    | Rref 70u | Rref 74u | Rref 76u | Rref 78u | Rref 82u |
|----------|----------|----------|----------|----------|----------|
| 4u/0.5u  | yes      | no       | no       | yes      | no       |
| 10u/1u   | no       | yes      |          | no       | yes      |

The same lane with idac from pgate converged at fast_cold for every MPdac width tried (4.6 to 5.4 um), so the failure follows the new branch and not the corner.
An operating point does exist in each case, because a neighbouring value converges to currents in line with it.

Fix: MNref's gate is taken from its own node vref, a 5 uA copy of the vb2 generator (MPvref, Rvref, Qvref), so the reference no longer shares vb2 with the buffer.
Every corner then converged with Rref at 0.5u/70u, and fast_cold converged for every value from 66u to 78u.

Open. At slow_cold the lane still ends in NaN for Rref of 68u, 72u, 74u and 78u, and converges at 66u and 70u.
R1 plays no part (the same happens with R1 at 50u and 70u), and an extra hv NMOS pulling 1 uA from pref did not help.
The design value converged in the corner deck at every corner and in both samples of the trim bench at slow_hot, but a mismatch sample at slow_cold may still find no operating point, so the reference was taken out of the design (doc/notes/trim-step-over-corners.md).
