# Controller counted each clock edge twice

In the first trim run through d_cosim the controller held its MSB trial for three cycles instead of six, and the passes ended after eight cycles.
The clock's adc_bridge had separate low and high thresholds, so each rising edge passed 0, x, 1, and Verilog counts both 0 to x and x to 1 as a posedge.
Fix: the bridge reading the lane into the controller has one threshold at half of VDD (benches/trim_search.sp), and its delays are 10 ps instead of the 1 ns default because the decision arrives less than 0.2 ns before the next edge.

With the rebuilt comparator cmp changes about 1.1 ns after the rising clk edge that follows its sample, so about 0.9 ns before the edge that reads it (trace of the trim search deck, tt sample 1, run build/signoff/lead.trim_w), and the 10 ps delays are kept because the 1 ns default would still miss that edge.
