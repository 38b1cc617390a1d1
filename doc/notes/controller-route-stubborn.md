# Detailed routing stalled on Metal3 spacing at the side pins

Two flow runs of the controller kept Metal3 spacing violations (4 in the first, 1 in the second) through the detailed router's stubborn-tile iterations, at about 30 s each, and were stopped.
The second run's intermediate report placed its violation between net clk and net VDD at (169.04, 37.48) to (169.34, 37.70) um, at the right edge, where the IO placer had put the clk pin on Metal3 at (170.01, 37.38).
The platform's grid joins each Metal1 rail to the TopMetal ring on the left and right through a via stack, so pins on those edges meet a stack every row, and a pin that lands level with a rail leaves its route no legal way past it.

Fix: flow/config.mk excludes the left and right edges from pin placement (PLACE_PINS_ARGS), so every pin is on Metal2 at the top or bottom.
