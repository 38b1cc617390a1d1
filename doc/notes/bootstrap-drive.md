# Bootstrapped switch drive

The first bootstrap circuit reached only 180 ps to full gate drive and 0.94 V of drive (52 ohm).
The boost PMOS dumped the capacitor charge into the gate while the bottom plate floated, which pulled the bottom plate below ground, and about 150 fF of gate-node parasitics shared charge with a 600 fF capacitor.
Fix: a 32 um boost PMOS, an 8 um bottom-plate device and a wider input device, and a 1.18 pF bootstrap capacitor.
A helper device from the input to the bottom plate lifted the top plate above VDD before the gate rose, so the recharge PMOS returned charge to VDD and the drive fell by 50 mV. It was removed.
