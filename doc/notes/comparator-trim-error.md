# Trim ends millivolts off with the first comparator

In the first full sign-off run the trim bench left held offsets of 0.12 to 4.3 mV after trim, against 1.0 mV, and 0.2 to 3.3 mV at tt.
In sample 1 both passes ended near code 13, where the held offset in mission mode is +3.3 mV, although the two passes cross the comparator inputs.
The same sample with an ideal comparator in place of cislane_comp ends at 0.14 mV, so the DAC, the controller and the search sequence are not the cause.

Two effects were seen in the search record.
The held offset read 50 ps before each track edge moves by +1.6 mV as soon as test is asserted, because the comparator kicks the held nodes through its closed transmission gates after it has decided.
Both passes also flipped with about +3.5 to +4 mV on the held nodes, so most of the error does not swap with the comparator inputs and is not cancelled by the averaging.
An error that stays with the held nodes (the transmission gates' own mismatch, or a kick that reaches the held nodes before the decision) fits both passes, and the first cut's designer measured a 27 mV common-mode kick with 2.1 mV of it turned differential by gate mismatch.
The cause is not confirmed yet. Rows offset_trimmed and offset_corner stay open with their figures.
