# trim reached the lane after the sampling edge

Bits 1 and 0 of each pass are decided on the sample taken at the falling clk edge 1 ns after their trial code is set (doc/notes/self-heating-tail.md), so trim must be at the lane within 1 ns of the rising edge, and the SDC gives trim an output delay of 1 ns.
The trim search deck drives trim from d_cosim through 10 ps bridges, so it cannot show this.
In the controller as signed off, trim was decoded from the state after the registers, and in the first flow run it reached the pin about 1.7 ns after the clk edge at the slow corner (1.08 V, 125 C, 5% derate), so on silicon at that corner bits 1 and 0 would have been decided on the previous trial.

Fix, in steps, with the trim figures at the slow corner:

| Change | trim | Read from |
|---|---|---|
| trim decoded from the state (signed-off RTL) | arrives about 1.7 ns after the edge | flow's repair log after the clock tree |
| trial and test registers, mux after them | slack -0.48 ns | flow's repair log after the clock tree |
| the same, routed | slack -0.19 ns | routed layout, first flow/slack.tcl (about 0.16 ns hopeful) |
| mux in a module the flow keeps whole, no output buffer on the pins, test to trim over two periods | slack -0.05 to -0.11 ns | routed layout, SPEF read back |
| trial reset to 0 instead of 32, buf_8 in the clock tree, SETUP_SLACK_MARGIN 0.15 ns | slack +0.04 ns | routed layout, SPEF read back |

test only switches trim between fuse and trial at start and done, the first trial is read 12 cycles after start, and the lane is in mission mode after done, so the path from test to trim has two periods (set_multicycle_path in flow/constraint.sdc).
About 0.4 ns of the 1 ns goes to the clock tree and 0.33 ns to the flip-flop, so trim keeps little margin at the slow corner whatever the logic.
The figures are from flow/run.sh in build/flow, read from the extracted layout at the slow corner alone.

With trim at the lane only about 0.1 ns before the sampling edge at the slow corner, bits 1 and 0 were still decided on a step that had settled for a fraction of the track phase.
Bits 1 and 0 therefore wait one cycle as well (settle_cycles in rtl/cislane_trim.sv), so every trial is sampled at least 3 ns after the edge that sets it, a pass takes 42 cycles and done comes 84 cycles after the start edge.
The trim search deck runs to 178 ns for it, and the DAC step bench reads bits 1 and 0 at the new wait (row dac_settling 0.073 mV at tt, run build/signoff/lead.dacstep_w, unchanged because its worst read is the first jump).
With the routed controller of this change the flow bench gave 0 violations and +0.034 ns of slack in two runs (build/signoff/lead.flow and lead.flow2).
