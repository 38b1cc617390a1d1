# Trim DAC unit sources out of saturation

Row trim_step spread from 0.07 to 0.61 mV over the 50 samples of the sign-off run of commit 415ea7f, against 0.2 to 0.4 mV.
Read from each code's own operating point, where no self-heating tail is left, 10 seeds at tt still gave 0.164 to 0.363 mV (0.066 mV sigma, 22% of a step), while the kit's delvto predicts about 1.2% for a 12u/2u unit, or 9% of a step across the major carry.

R1 (0.5u/36u) left the unit sources at 0.085 V of VDS with 0.36 V of VGS, so they ran in weak inversion below saturation and their current followed the cascode source voltage.
The 1u/0.2u cascodes then set the unit current through their own VT draw (8.7 mV a unit) and their L draw, which all units of a bit share because a bit is one instance with m.
The same effect put the bit-5 units 0.4% above the others at tt and 3% at ss, -20 C, so the step across the major carry was 13% too large at tt and 31% at ss.
With matched units and a 1:1 mirror the held step at the carry is only 0.26 mV at tt, so the excess had been standing in for unit current.

Fix: the unit sources and the reference are 12u/4u, and R1 is 0.5u/50u, which puts 0.19 V across the sources.
The reference is 10.76 um wide, so a unit carries 1.13 times the reference current and the held step at the carry is 0.30 mV at tt.
The cascodes and the output switches are unchanged, and the capacitance at outp with code 63 is 124 fF against 123 fF before (DAC and bias alone, 100 MHz, tt).
The same 10 seeds at tt, read from the operating point, now give 0.283 to 0.321 mV (0.014 mV sigma, mean 0.301 mV).
The DAC and bias alone over 20 seeds give 6.6% of a unit at the carry (26% before), and the total current falls 1.4% from 0.55 V to 0.35 V on the outputs (4.0% before).
