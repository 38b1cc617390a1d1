# Controller refused by the flow's Verilog reader

The first run of flow/run.sh stopped in the flow's first synthesis step with a syntax error at the `return` statements of the controller's settle_cycles function.
The stock flow reads SystemVerilog with Yosys's built-in reader unless told otherwise, and that reader does not accept `return` in a function, while Icarus does.

Fix: flow/config.mk sets SYNTH_HDL_FRONTEND = slang, so Yosys reads the controller with its slang front end, which takes the whole language.
The RTL stays as Icarus and the trim search deck read it.
