# Comparator tail switch on a latch node

The preamplifier's 400 uA tail is switched by MBS (sg13_hv PMOS, 200u/0.45u), whose gate is the node enable_a of the enable level shifter.
That node is held high in mission mode only by the latch's 0.5u/0.5u PMOS, so MBS turns off slowly after test falls, and the net enable with its inverter (MLEOP, MLEON) and its pull-down MLEK drives nothing since MBS replaced the older enable devices.
R3 still holds, because MLEH resets the latch while VDD is off and enable_a then rises to VCCA (row lv_voltage_startup, both ramp orders).

## Mend tried

An inverter after enable (MLEDP 4u/0.45u, MLEDN 2u/0.45u, both sg13_hv) drove the gate of MBS, so that MLEK again held the tail off while VDD is absent.
The startup bench at tt (run build/signoff/lead.startup_mbs) met every row with it (start-up 0.79 us, lv devices at most 1.20 V).
The two added devices change the order of the mismatch draws, so every sample of the comparator and of the cells after it is a new draw.
The comparator bench at tt (run build/signoff/lead.comp_mbs, 10 samples) gave an offset sigma of 1.77 mV against 1.66 mV before.
The trim bench over all rows' corners (run build/signoff/lead.trim_mbs, stopped after 20 of 50 samples) trimmed the ten tt samples to 0.021 to 0.554 mV and eight slow_cold samples to 0.001 to 0.307 mV, but slow_cold sample 3 found no operating point in the search deck at 27 C with ss devices.
ngspice reported that the temperature limiting function of an npn13G2 of the extracted core received NaN, and dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed.
A 10 Gohm shunt, a gmin of 100 pS and Gear integration each failed the same way on that sample's search deck.

## Decision

The mend was taken out again, because it would leave one sample of the signed-off trim rows without an operating point, and the circuit went back to the one signed off in the clean-clone runs of 349da60 and bfe964a.
The finding stays open in signoff/pending (row comp_tail_driver).
Closing it needs the search deck's operating point made robust for that draw first, for example from a node set taken from the corner deck's operating point, and then the mend and a full trim run.
