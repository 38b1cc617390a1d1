# Trim quantization in the model is a whole step

The model's trim search follows the controller: each pass keeps a trial bit while the held offset left at the comparator input is positive, the second pass with the inputs crossed and the decision inverted, and the code is (first + second + 1) >> 1 as in rtl/cislane_trim.sv and cislane/trim_bench.py.
The budget takes this rounding to bound the quantization at half a step (0.15 mV).

Both passes end on the floor of their own target, because the crossed pass with its inverted decision keeps a bit on the same sign of the lane's offset as the straight pass.
Where the comparator offset is small the two codes are equal, the added 1 is lost in the shift, and the averaged code is that floor.
The quantization is then spread over a whole step with a mean of half a step, not over half a step either way.

With the step of the model bench's block run at tt (0.369 mV) and 100 000 draws of lane offset (1.7 mV sigma) and comparator offset (1.4 mV sigma), no noise and no other residual term, the model gives a residual of +0.092 mV mean, 0.119 mV sigma and 0.368 mV largest magnitude.
Rounding as (first + second + 2) >> 1 moves the mean to -0.092 mV with the same spread, so no rounding of the two codes alone reaches half a step.
A bound of half a step needs the comparison itself to sit half a step off, for example a trial read against half a unit of the DAC.

The model keeps the controller's rounding, so its trimmed-offset distribution (doc/records.md) carries this term, and its interleave spurs come from these offsets.
No transistor-level run was made for this note. The trim bench's offsets after trim (up to 0.72 mV in the clean-clone run of bfe964a) include it.
