# Follower stack table

Under each output the follower stack is Q1 (10 units) from VCCA through Rc, the output node, the cascode Q2 (4 units, base on vb2) and its emitter Ve2 (emitp, emitn), which carries the sink M1 (600u/0.5u, 150 fingers) and the replica capacitor Cr.
The output trough is shared between Q2's VCE and M1's VDS, and the crest sets Q1's collector-base voltage against Rc's drop.
This note gives the stack of the present design at the five corners, for the headroom redesign (design review R11 and R18).

## 1. Runs

Every figure comes from one lane bench run per corner (mission mode, 960.9375 MHz, 0.8 Vppd, code 32, no mismatch) on the extracted core with the other cells from their schematics, taken over the held window of 20 to 148 ns.
The runs were made with `signoff sim signoff/cislane.toml lane --corner CORNER --out build/signoff/headroom.lane_CORNER` on the bench of the commit that added this note.
Side p is given, and side n agrees within 0.2 mV.

Three kinds of figure are used:

- node voltages of the lane (outp, emitp, colp and the base node inp),
- device outputs of the bench's copies of M1 (vdss and ids of the kit's PSP model), whose gate and drain follow vbn and emitp through ideal sources,
- estimates, made from the figures above and the kit's npn13G2 model card.

Rest is the operating point at the start of the transient, with both inputs at 1.4 V.
The dip is the least Ve2 over the window, which falls at mid-swing where Q2 carries the largest replica current.

## 2. Node voltages

The following table gives the node voltages of the stack.

| Corner    | Trough  | Crest   | Ve2 at rest | Least Ve2 | Dip     | Q2 VCE, least | Q1 VCB, least |
|-----------|---------|---------|-------------|-----------|---------|---------------|---------------|
| tt        | 0.359 V | 0.765 V | 0.102 V     | 0.086 V   | 16.5 mV | 0.260 V       | +0.035 V      |
| slow_cold | 0.326 V | 0.725 V | 0.084 V     | 0.063 V   | 20.4 mV | 0.247 V       | -0.009 V      |
| slow_hot  | 0.422 V | 0.821 V | 0.085 V     | 0.066 V   | 19.1 mV | 0.342 V       | -0.053 V      |
| fast_cold | 0.322 V | 0.734 V | 0.114 V     | 0.101 V   | 13.3 mV | 0.211 V       | +0.110 V      |
| fast_hot  | 0.418 V | 0.829 V | 0.137 V     | 0.124 V   | 13.0 mV | 0.285 V       | +0.050 V      |

Q2's least VCE falls at the output trough, where Ve2 is 3 to 5 mV below its rest value, while the dip falls about 20 degrees after the input's falling zero crossing.
Q1's collector-base junction is forward-biased at the crest at slow_cold and slow_hot, where Rc's drop is largest.

## 3. Sink M1

The following table gives M1 from the copies.

| Corner    | VDSsat at rest | VDSsat at the dip | Current at rest | Current at Q2's least VCE | Least VDS less VDSsat |
|-----------|----------------|-------------------|-----------------|---------------------------|-----------------------|
| tt        | 0.156 V        | 0.156 V           | 2.24 mA         | 2.21 mA                   | -0.070 V              |
| slow_cold | 0.126 V        | 0.126 V           | 1.55 mA         | 1.53 mA                   | -0.063 V              |
| slow_hot  | 0.192 V        | 0.192 V           | 2.03 mA         | 1.97 mA                   | -0.126 V              |
| fast_cold | 0.138 V        | 0.138 V           | 2.48 mA         | 2.46 mA                   | -0.037 V              |
| fast_hot  | 0.208 V        | 0.208 V           | 3.50 mA         | 3.47 mA                   | -0.084 V              |

M1 is below saturation at every corner and over the whole cycle.
The PSP model's vdss depends on VGS and not on VDS (0.1556 V at both 0.10 and 0.50 V of VDS at tt), so the copies give the saturation voltage even though M1 is in its linear region.
As a hand check at tt, the same device at the same VGS (0.386 V) in saturation carries 3.18 mA with 40.2 mS, and 2 ID/gm is 0.158 V against the model's 0.156 V.
The copies were checked once against the schematic's own M1, in a lane bench run at tt with the schematic buffer (`--schematic`, out folder build/signoff/headroom.lane_tt_schematic) and extra prints used for that run only.
At the dip, one 40u/0.5u unit of the schematic's M1 gave a VDSsat of 0.1555 V and the 15 units 2.081 mA, equal to the copy's figures to four digits, and at rest both gave 0.1556 V.

## 4. Q2 inside the device

The kit's npn13G2 card gives a unit (Nx = 1) an emitter resistance RE of 28.5 ohm, an outer collector resistance RCX of 52.0 ohm and an epitaxial collector resistance RCI of 51.6 ohm at 27 C.
The hbt corners scale RE by 1.27 (wcs) or 0.73 (bcs) and RCX by 1.21 or 0.79, and the card's temperature exponents are -0.42 for RE and 0.245 for RCX and RCI.
RCI is taken as ohmic, which is its low-current value.
The VCE inside the device is estimated as the node VCE less the unit current (M1's current at Q2's least VCE over 4 units) times RE + RCX + RCI.
The last two columns estimate Q2's VCE if Ve2 were raised until M1 just saturated at the dip, which takes the least margin of section 3 from Q2.

| Corner    | Unit current | RE + RCX + RCI | Drop    | Q2 VCE inside, estimate | VCE outside, M1 just saturated | VCE inside, M1 just saturated |
|-----------|--------------|----------------|---------|-------------------------|--------------------------------|-------------------------------|
| tt        | 0.552 mA     | 132 ohm        | 73 mV   | 0.187 V                 | 0.190 V                        | 0.117 V                       |
| slow_cold | 0.382 mA     | 149 ohm        | 57 mV   | 0.191 V                 | 0.185 V                        | 0.128 V                       |
| slow_hot  | 0.492 mA     | 154 ohm        | 76 mV   | 0.266 V                 | 0.216 V                        | 0.140 V                       |
| fast_cold | 0.614 mA     | 111 ohm        | 68 mV   | 0.143 V                 | 0.174 V                        | 0.105 V                       |
| fast_hot  | 0.868 mA     | 117 ohm        | 102 mV  | 0.183 V                 | 0.200 V                        | 0.098 V                       |

With the present trough, Q2 keeps only 0.10 to 0.14 V inside the device once M1 is saturated, and least at fast_hot, where its current density is highest.
Headroom for both therefore has to come from a lower current density in Q2 (more units), from a smaller dip, or from the trough itself, rather than from vb2 alone.
