# Replica path made the follower worse

The first replica bench at tt gave an HD3 of -67.8 dBc with the replica plates joined and -72.4 dBc with them open, so the replica path cost 4.6 dB.
The cascode Q2 then carried 0.82 mA against a 0.48 mA peak replica current, so its emitter impedance swung by a factor of four over a cycle.
The injected current followed that swing and put its own third harmonic into the output node.

Lowering vb2 by 50 mV moved nothing, which ruled out Q2 nearing saturation at the trough.
Raising M1 to 150 units (2.5 mA in Q2) and cutting M3 to 30 units, with the same follower current, gave -88.5 dBc joined against -76.8 dBc open at tt, and -105.7 against -94.6 dBc at fast_hot.
