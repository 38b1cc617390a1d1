# Track phases overlapped

trk rose before trkb fell, so at the start of track the boost PMOS fought the gate discharge path.
Fix: a cross-coupled NAND latch makes trk and trkb, so they are never high together.
The first inverter chains were also about twice as slow as estimated (35 ps a fan-out-of-2 stage at tt), which put trk 150 ps and clkc 650 ps after clk. They were resized, and clkc is reset from the clk pin through a NOR.
