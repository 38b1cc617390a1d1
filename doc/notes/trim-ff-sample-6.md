# Trim of sample 6 ends 2.3 mV off at ff

In the clean-clone sign-off run of commit 9ba2462, 48 of the 50 trim samples ended between 0.018 and 0.91 mV, but sample 6 at fast_cold and fast_hot (one search, ff at 27 C and nominal supplies) ended at code 44 with 2.29 mV held at 27 C, and with 2.73 mV at fast_hot.
Its held offset before trim is 5.45 mV at code 32, the largest of the ten samples, so its zero crossing lies near code 53.
The passes of the same sample at the three process corners are given in the following table (trim bench, extracted buffer core, other cells from their schematics).

| Search | Pass 1 (straight) | Pass 2 (crossed) | Code | Held at 27 C |
|---|---|---|---|---|
| tt | 41 | 53 | 47 | 0.91 mV |
| ss (slow_cold and slow_hot) | 43 | 50 | 47 | 0.33 mV |
| ff (fast_cold and fast_hot) | 31 | 56 | 44 | 2.29 mV |

At ff the first pass already dropped bit 5 at code 32, where the held offset is +5.45 mV, so the comparator tripped near +5.8 mV of held difference with its inputs straight and near -0.8 mV crossed.
About 3.3 mV of that reverses with the swap and is cancelled by the averaging, but about 2.5 mV does not.
At tt the same sample shows the same pattern at a third of the size (about 0.85 mV that does not reverse), and the other nine samples at ff end within 0.39 mV, so the part that does not reverse grows with this sample's comparator offset and with the fast corner.
Row comp_kick (at most 0.1 mV) is met at tt in all ten samples, so the kick that the comparator bench measures after the clock is not the cause, and the self-heating tail at the reads (0.073 mV at tt) is too small.

## Per-decision record

The search trace of sample 6 at fast_cold in the clean-clone sign-off run of commit a2f261f gives, for each cycle, the held difference just before the comparator fires, the decision and the trial code.
In the first trial (code 32, test asserted about 11 cycles before the read) the held difference rose from 4.8 to 5.5 mV with the self-heating tail of the blank-fuse jump, while the decisions went low, then high for six cycles, then low again at 5.5 mV, and the controller read that last low decision and dropped bit 5.
In the second pass the decisions place the crossed trip point at -2.2 mV of held difference (high at -2.18 mV and below, low at -2.14 mV and above, codes 56 to 58).

Three decks run by hand on the same sample (netlist and header of that run, code fixed, test from a source) separate the settled comparator from its start-up.
With test asserted from the operating point and the held difference ramped by 0.04 mV a cycle, the preamplifier output crossed zero at +1.93 mV of preamplifier input both straight and crossed, and the latch tripped at -2.2 mV of preamplifier output, which puts the crossed trip point at -2.26 mV held and the straight one at +2.26 mV (the straight ramp stopped at +3.65 mV, every decision above that was high).
The settled comparator's error therefore reverses with the swap.
With test rising 4 ns into the run and the held difference steady at 5.6 mV, the decisions were high 5 to 9 cycles after test, low 10 to 16 cycles after, and high from then on.
The sink gate node of the preamplifier (2.4 pF of long lv NMOS, charged from zero by at most 40 uA) rose to 0.62 V in 60 ns and settled at 0.67 V after about 100 ns, so at the first decision of the search the output common mode was 0.87 V against 0.62 V settled and the preamplifier output -10 mV against -23 mV.

Cause: the first decision of a search is made while the preamplifier's bias is still settling from zero, and only the first pass's bit 5 was wrong.

## Fix

The references and the sink gates stay biased in mission mode and only the 400 uA tail is switched, by an sg13_hv PMOS (MBS, 200u/0.45u) driven from the enable level shifter.
The tail's turn-on still kicked the sink gates by 190 mV, because the sink drains rise from 0 V through their large gate-drain capacitance, and the fifth-size replica settled that kick with a time constant of about 20 ns.
The replica branch therefore carries one side's current (200 uA) into one load and a diode of one sink's size, which settles the kick with about 9 ns.
With the same start-up deck every decision from the first cycle after test was high, and the preamplifier output was within 0.05 mV of its settled value 12 cycles after test, where the search makes its first decision.
The three branches (20, 20 and 200 uA by design) now draw from VCCA in mission mode, and the lane's power at tt rose from 13.71 mW (clean-clone run of 9ba2462) to 14.09 mW (clean-clone run of 349da60).

The trim bench at fast_cold over the 10 samples (run build/signoff/lead.trim_fc, extracted buffer core, other cells from their schematics) then gave offset_trimmed from 0.048 to 0.72 mV and offset_corner from 0.12 to 1.02 mV, both worst in sample 6 (passes at codes 57 and 41, code 49), with no clamp.
The two passes of sample 6 trip at -2.3 and +2.4 mV of held difference, so the part that does not reverse is now about 0.05 mV.
The change of devices in the comparator changes the mismatch draws of the cells after it, so sample 6 of this run is not the same draw as before.

In the clean-clone sign-off run of commit 349da60 the 50 samples trimmed to 0.004 to 0.72 mV at 27 C (row offset_trimmed) and left 0.010 to 1.02 mV at their corners (row offset_corner), both worst in sample 6 of the ff search, with no clamp.
