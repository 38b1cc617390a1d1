# Comparator decision too late for the controller's logic

The first flow run of the controller missed setup at the slow corner (1.08 V, 125 C, 5% derate) by 0.64 ns after the clock tree, on paths from cmp to code and clamp.
cmp changes 1.1 to 1.3 ns after the rising clk edge (datasheet, cmp pin), so the SDC gives it 1.4 ns, which leaves about 0.6 ns for the logic behind it.
In the controller as signed off, cmp fed the rounding adder (first pass code plus last code plus one) and the clamp comparisons, and synthesis placed it at the carry input of the adder, about seven gates from the registers.
A register-to-register path into code through the same logic, from bit_index, also missed by 0.43 ns.

Fix, with every trial on the same clk edge as before (testbench cases signed_*):

- trial, test and swap are registers, so trim, test and swap leave flip-flops.
- sum holds the first pass code plus the bits kept so far plus one and grows by the kept bit at each read, so the rounded mean is sum or sum plus one, halved.
- sum plus the bit under trial, whether the kept bits are 0 or 62, and whether the next edge is a read are registered one edge ahead. Every read follows a waiting edge, on which the state does not move, so they are current at the read.
- The sequencer works out its next state for a high and for a low decision from the registers, and cmp only selects between the two.

Synthesis still folded the select into the logic ahead of it, and cmp to clamp missed by 0.26 ns after routing (read with the first flow/slack.tcl, which was about 0.16 ns hopeful, doc/notes/controller-slack-extraction.md).
The select is therefore a module of its own (rtl/cislane_trim_select.sv) that the flow keeps whole (SYNTH_KEEP_MODULES), and the same module drives trim from test, so cmp and test reach each register or pin through a single mux.
