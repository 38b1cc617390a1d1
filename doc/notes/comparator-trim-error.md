# Trim ends millivolts off with the first comparator

In the first full sign-off run the trim bench left held offsets of 0.12 to 4.3 mV after trim, against 1.0 mV, and 0.2 to 3.3 mV at tt.
In sample 1 both passes ended near code 13, where the held offset in mission mode is +3.3 mV, although the two passes cross the comparator inputs.
The same sample with an ideal comparator in place of cislane_comp ends at 0.14 mV, so the DAC, the controller and the search sequence are not the cause.

## Per-decision record

Sample 1 at tt was run again with the double-tail cell (the search deck of the trim bench, with clkc and the comparator's inner inputs vip and vin saved, no other change).
It ended again at pass codes 12 and 14 and the averaged code 13, with 3.28 mV held in mission mode at code 13.
Each row below is one decision of the last four trials of each pass: the held difference holdp - holdn at the rising edge of clkc (210 ps after the sampling edge), the difference vip - vin that the input pair sees at that instant, the decision cmp that the controller samples at the next clk edge, and the bit the controller keeps (the second pass inverts the decision).

| Pass | Trial code | Held at clkc (mV) | vip - vin at clkc (mV) | cmp | Bit kept |
|---|---|---|---|---|---|
| 1 | 12 | +3.49 | +3.49 | 1 | 1 |
| 1 | 14 | +2.81 | +2.78 | 0 | 0 |
| 1 | 13 | +3.14 | +2.95 | 0 | 0 |
| 2 | 12 | +3.54 | -3.61 | 0 | 1 |
| 2 | 14 | +2.86 | -2.88 | 0 | 1 |
| 2 | 15 | +2.50 | -2.70 | 1 | 0 |

The straight pass trips between +3.14 and +3.49 mV of held difference and the crossed pass between +2.50 and +2.86 mV.
About +3.0 mV of the trip point therefore does not reverse with the swap, and only about 0.3 mV does.
Seen from the input pair, the same trips lie at +3.0 to +3.5 mV in the first pass and -2.7 to -2.9 mV in the second, so the pair's own offset, which would keep its sign in the comparator's frame, is not the cause.
The bits that the controller kept follow the decisions in every row, which rules out the controller and the bridge timing.

In every decision of both passes the held difference also rose by 0.7 to 1.6 mV between the comparator clock and the end of the hold phase, whatever the decision, which is the kick that the comparator leaves on the floating held nodes through its closed transmission gates.

## Cause

Confirmed: the error enters after the comparator clock and stays with the held nodes, so it is a kick or a charge exchange through the swap gates during the decision, not the input pair's offset.
The decision is taken 210 ps after the sampling edge through gates of 3 to 12 kohm into about 70 fF, so the pair integrates a difference that is still being moved by that exchange.
Not isolated: which of the gates' own mismatch, the tail's turn-on kick or the regeneration kick carries the +3.0 mV, because the first cell was replaced rather than taken apart.
The rebuilt comparator removes all three paths together: low-resistance swap switches, a preamplifier that runs continuously in test mode so nothing switches at its gates, a cascode against the latch's kick, and a comparator clock placed after the preamplifier has settled.

With the rebuilt comparator and the extracted core, the same sample 1 at tt ended at pass codes 36 and 35 and trimmed to 0.051 mV (trim bench, `signoff sim signoff/cislane.toml trim --corner tt --samples 2`, schematic cells around the extracted buffer).
