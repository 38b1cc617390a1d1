# Preamplifier noise over its target

.noise of the comparator cell with the latch in reset gives 1.95 mVrms at the preamplifier output from 1 MHz to 20 GHz at tt and 0.50 V held common mode, which is 236 uVrms at the input with the gain of 8.24 (224 uVrms at slow_cold).
The latch's share is a hand estimate, 4kT/(gm T) for a pair integrating for a time T, with about 2 mS per input device and 60 ps of integration: 0.37 mVrms at the latch input, 45 uVrms at the held nodes behind the gain of 8.24, so the comparator totals about 240 uVrms against the 150 uVrms target.
The preamplifier's input noise is close to 2kT/(A C) of its output node, so the fix is more output capacitance or more gm, and either slows the 165 ps time constant that the clock timing depends on.
The figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.
