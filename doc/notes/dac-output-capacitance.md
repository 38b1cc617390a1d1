# Trim DAC capacitance and compliance

With each bit's switches at VDD, the cascode drains of every steered unit hang on the follower output, 137 fF at code 63 at tt and 198 fF at fast_hot, against 30 fF aimed for.
A shared cascode cut it to 89 fF but its bit weights moved with the code by 12%, and a short-channel replica put bit 5 at +44%. The first cut keeps per-bit copies of the reference unit.
The units lose 5.7% of their current at 0.30 V on the output at tt (7.9% at fast_hot), against 0.5% aimed for, because the long-L sg13_lv source still gains 13% from 0.2 to 0.5 V of VDS.
Both stay open. The lane bench at tt shows 70.9 dBc SFDR with this DAC.
