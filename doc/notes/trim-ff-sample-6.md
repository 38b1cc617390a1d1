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

Not found yet. In the comparator bench at tt every sample's straight and crossed offsets reverse within 0.12 mV, but that bench's netlist holds other devices than the lane, so its sample 6 draws other mismatch than the trim bench's sample 6 and the two can't be compared sample by sample.
The preamplifier's gain falls to 7.6 at ff and 0.50 V common mode (doc/notes/comparator-topology.md), which leaves more of the latch's share in the decision.
The next step is a per-decision record of this sample's search at ff, as was made for the first comparator (doc/notes/comparator-trim-error.md), which was not run.
Rows offset_trimmed and offset_corner stay open with these figures.
