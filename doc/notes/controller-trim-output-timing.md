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
