# Trim search 2.6 times slower with the rebuilt comparator

With the rebuilt comparator, the new waits and the extracted buffer core, one trim sample at tt took 12.7 minutes (build/signoff/integ.trim, two samples beside other runs), of which about 11 minutes were the search deck.
The search simulated 39,023 time points in 170 ns against 33,848 with the first comparator, and each point cost about twice as much, so a cycle took about 7.8 s against 3 s.
A 40 ns cut of the same deck with the controller idle and test low took 83 s against 122 s with the search running, so the comparator's activity in test mode accounts for about a third of the cost.
At that rate the 50 trim samples alone would have taken about 100 minutes on 8 cores.

The extracted core had made the lane 2.5 times slower before (doc/notes/buffer-layout.md), because every MOS finger was its own device, and merging the fingers removed that part.

Fix: the search deck integrates with the trapezoidal rule instead of Gear.
Over the first 20 cycles at tt the held difference at every read instant agreed within 0.5 uV and every decision was the same, and the 40 ns cut ran in 95 s against 125 s.
The fused code at 27 C is read from the operating point in 12 cycles, and the runs at codes 31 and 32 are made only once for each sample, at the corner.
Two samples at slow_cold then took 7.6 minutes each with both decks (build/signoff/lead.trim_sc), and both trimmed to 0.07 and 0.31 mV.
The trimmed and corner decks keep Gear integration, because they set the offset figures themselves.
