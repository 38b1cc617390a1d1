# Kick read after the next track edge

The first comparator bench read the held differential voltage at the decision, which near the trip point comes 0.3 to 0.5 ns after clkc at tt and so after the next rising clk edge.
The held nodes were then tracking the source again, and the bench reported kicks of -0.78 and -1.51 mV that the comparator had not made.
Fix: the kick is read at the decision or at the next rising clk edge, whichever comes first, because the held nodes track again from there.
The same bench also centred its first bracket with the wrong sign of the preamplifier output, so the crossed search ran out of its bracket, and the sign was corrected.
