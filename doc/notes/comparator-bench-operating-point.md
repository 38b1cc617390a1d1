# Comparator bench operating point at slow_cold

Each search step of the comparator bench starts from a new operating point.
At slow_cold without help the operating point of every step ended in timestep too small, and the bench then printed an offset of exactly 0 from measures that had failed, which the run's errors void.
1 Tohm from every node (rshunt) made the steps converge at -20 C and at 27 C, while a 10 pS gmin beside it broke the operating point at ss, 27 C, so only rshunt is set.
Some steps of sample 8 at ss, 27 C, 1.2 V (comp_decision) still fail, so that sample has no figure and the row stays open.

After the preamplifier's bias change of doc/notes/trim-ff-sample-6.md, which redraws the samples, the operating point of sample 2 fails at the sampler's bootstrapped gate (xsamp.gatep) and sample 10 decides in 0.81 ns (run lead.comp10, schematic).
