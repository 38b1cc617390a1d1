# No operating point at slow_cold

Every lane bench stopped at slow_cold with 'Transient op failed, timestep too small' and NaN on the bias and follower nodes.
The bias alone and the buffer with ideal bias voltages both converged, so the failure came from the two together, with the self-heating nodes of the npn13G2 devices at -20 C.
Gmin stepping, a larger gmin and node sets on the bias nodes did not help.

Fix: every bench sets `.option rshunt=1e12`, which puts 1 Tohm from each node to ground.
The shunt carries picoamperes and its noise current is under 1e-16 A/rtHz, so no figure moves.

In the first full sign-off run the trim bench's corner deck still failed its operating point for mismatch samples 4 and 9 at slow_cold.
A gmin of 10 pS (default 1 pS), a shunt of 1 Gohm or node sets on the bias and follower nodes each let those samples converge; the trim decks now set gmin=1e-11.
