.. ===========================================================================
.. datasheet.rst      Cislane sampling front end datasheet
.. ===========================================================================

Cislane sampling front end
==========================

1 Description
-------------

Cislane is the sampling front end of one lane of a four-way interleaved 8-bit
2 GS/s ADC, a hard macro in IHP SG13G2. Each side has an npn13G2 emitter
follower that drives a 400 fF cap_cmim sampling capacitor through a
bootstrapped sg13_lv NMOS switch at 500 MS/s. A cascode npn13G2 under each
follower pushes the current of a replica capacitor, driven from the input,
into the follower output, so the follower current stays nearly constant while
the sampling capacitor charges (Ali et al., "A 16-bit 250-MS/s IF Sampling
Pipelined ADC With Background Calibration", IEEE JSSC, December 2010,
section III). A 6-bit current DAC trims the lane offset. In test mode a
comparator (a continuous PMOS preamplifier and an NMOS StrongARM latch) reads
the held output, and a successive-approximation controller finds the trim code
twice, with the comparator inputs crossed and its decision inverted the second
time, and averages the two codes. The buffer core is drawn, and every
simulation of the lane uses its extracted netlist.

Track is clk high and hold is clk low, so the sample is taken on the falling
edge of clk. The held sample is read 50 ps before the next rising edge.

2 Blocks
--------

The lane is the hand-written subcircuit ``spice/cislane.spice``. It
instantiates the leaf cells below, each one xschem schematic in ``xschem/``,
and carries the estimated wire loads on the nets between them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Supply
   * - cislane_buffer
     - Per side: follower Q1 as 10 separate npn13G2 units, collector resistor
       Rc (rppd, 41 ohm) with 0.9 pF of MIM decoupling, cascode injector Q2
       (four separate units), replica Cr of eight 100 fF cap_cmim units sized
       for the whole output node, sinks M1 (15 units of 40u/0.5u, 2.5 mA,
       under Q2) and M3 (3 units, 0.65 mA, at the output), sampling Cs of four
       100 fF units. Drawn, with dummies that the schematic shorts
     - VCCA
   * - cislane_sampler
     - Two bootstrapped sg13_lv NMOS switches with cross-coupled dummies, a
       cascoded gate discharge and the boost PMOS well on the bootstrap
       capacitor top plate
     - VDD
   * - cislane_clkgen
     - Non-overlapping track phases from a cross-coupled NAND latch. In test
       mode the comparator clock clkc is the inverted clock delayed by two
       RC stages, so it rises 0.87 ns after the sampling edge at tt
     - VDD
   * - cislane_comp
     - Straight and crossed swap switches (lv NMOS 6u/0.13u, gates driven
       from VCCA through sg13_hv level shifters and held low until VDD is
       present), a cascoded PMOS-input preamplifier (48u/0.21u pair, gain
       of about 8) whose 400 uA tail is switched on in test mode only, an
       NMOS StrongARM latch, an SR latch and a register that passes the
       decision to cmp on the falling edge of clkc. The preamplifier's
       references and output sink gates stay biased from icomp in mission
       mode (20, 20 and 200 uA from VCCA), so they are settled at the first
       decision
     - VCCA for the swap gates and the preamplifier, VDD for the latch
   * - cislane_trimdac
     - 6-bit binary NMOS current-steering DAC, cascoded units of 1.13 times
       the idac reference (16.8 uA at tt), one bit steering its current to
       outp or outn
     - VDD, current from idac
   * - cislane_bias
     - Beta multiplier (rppd) with start-up, vbn for the sinks, vb2 for the
       cascode bases, the 15 uA DAC reference idac and the 20 uA
       preamplifier bias icomp
     - VCCA

3 Pins
------

The lane pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - in
     - Differential input, 1.4 V common mode, 0.8 Vppd, from 50 ohm
   * - holdp, holdn
     - out
     - Held output to the ADC core, loaded with 20 fF in every bench
   * - clk
     - in
     - 500 MHz sampling clock, 50% duty, 20 ps edges in benches
   * - test
     - in
     - Test mode. The comparator is clocked and its swap switches follow swap
   * - swap
     - in
     - Comparator inputs crossed
   * - trim5 to trim0
     - in
     - Offset code. A higher code lowers holdp less holdn by about 0.3 mV a step
   * - cmp
     - out
     - Comparator decision in test mode. The decision on a sample changes cmp
       about 2.1 ns after that sample's falling clk edge (2.3 ns at ss) and
       holds until 4.2 ns after it, so it is read on the second rising clk
       edge after the sample
   * - vcca, vdd, vss
     - supply
     - 1.71 to 1.89 V, 1.14 to 1.26 V, ground

The trim controller ``rtl/cislane_trim.sv`` runs on clk. Its ports are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - Lane clock, asynchronous active-low reset
   * - start
     - in
     - Starts a trim when sampled high
   * - cmp
     - in
     - Comparator decision
   * - fuse[5:0]
     - in
     - Fused code, passed to trim in mission mode
   * - test, swap
     - out
     - Drive the lane pins of the same name during a trim
   * - trim[5:0]
     - out
     - Trial code during a trim, the result after it, fuse otherwise
   * - code[5:0]
     - out
     - Averaged result, held for the fuses
   * - clamp
     - out
     - Asserted when either pass ends at code 0 or 63
   * - done
     - out
     - Asserted when the result is on code

4 Production trim
-----------------

The offset is trimmed once in production, with the inputs shorted at the
1.4 V common mode and the clock running at 500 MHz:

1. Release rst_n with the fuses blank (code 0), and assert start for one
   clock edge.
2. The controller asserts test and runs the first pass with swap low. Each
   bit's decision is taken on the sample 23, 19, 13, 5, 1 and 1 ns after its
   trial code was set, for bits 5 to 0, because the followers' self-heating
   settles with about 9 ns after a code step, and it is read one cycle after
   that sample. A pass takes 40 cycles.
3. The second pass runs with swap high and the decision inverted, so the
   comparator offset enters the two pass codes with opposite sign.
4. code is the mean of the two pass codes, rounded half up, and done is
   asserted 80 cycles (160 ns) after start. The lane is rejected when clamp
   is high, because a pass ended at code 0 or 63.
5. The fuses are blown to code. In mission mode trim follows fuse.

A higher code steers more of the DAC current out of outp, which lowers
holdp less holdn. The held offset with that code is the figure of rows
offset_trimmed (27 C, nominal supplies) and offset_corner (the same code at the
corner), each read from the operating point with that code, as after
power-up in mission mode. The trim transient is noiseless, so the decision
noise of the comparator and the held nodes is not part of these figures. The
preamplifier's input-referred noise from .noise is about 236 uVrms at tt,
with about 45 uVrms more estimated for the latch, against 150 uVrms planned.

5 Exceptions and estimates
--------------------------

The switch, its input device and its bottom-plate device share the boosted
gate, whose voltage to the bulk reaches about 1.94 V at fast_hot. It exceeds
1.65 V only while their channels are inverted, which shields the oxide. The
comparator's four swap switches (XMSWSP, XMSWSN, XMSWCP and XMSWCN) take
their gates from VCCA in test mode, so their gate-to-bulk voltage reaches
1.89 V, again only while their channels are inverted. Every other sg13_lv
voltage across gate and source, gate and drain, or drain and source stays
under 1.65 V (rows lv_voltage and lv_voltage_startup).

ngspice has no periodic noise analysis and its devices are silent in
transient, so the output noise is an estimate from .noise with the switch held
on, including the kT/C of the sampling capacitors. A DC solution can't hold
the charge of a bootstrap capacitor, so in the track bench a source with
100 ohm in series holds each bootstrap capacitor at the voltage measured in the
same run's transient. Its share of the output noise is printed (row
noise_keeper), and a lone rppd is checked against 4kT/R in the same run (row
noise_rppd).

Every bench sets a 1 Tohm shunt from each node to ground, because the
operating point does not converge at slow_cold without it.

6 Layout
--------

The buffer core cislane_buffer is drawn by ``layout/pcells.py`` (the kit's
KLayout PCells of the MOS devices, rppd resistors and cap_cmim units) and
``layout/cislane_buffer.tcl`` (Magic, which places the kit's npn13G2 cells and
draws the wires), run by ``make layout``. The two sides are mirror images. Q1
of both sides is one row of 20 units in ABBA order with a dummy at each end,
Cs (four units a side) and Cr (eight units a side) form one common-centroid
array of 100 fF units inside a ring of 26 dummies, and the wires from Cr to
the Q2 emitters and from Cs to the hold nodes are mirrored between the sides.
M1 units of the two sides alternate in three rows, and the M3 pair sits side
by side in the middle column of each row. The configuration
``signoff/cislane_buffer.toml`` checks DRC and LVS with the kit's decks and
simulates the core alone at the five corners (row buffer_sfdr). Every bench of
the lane simulates the extracted core with its capacitances, with the parallel
fingers of each MOS merged into one device.

.. figure:: figures/buffer_layout.png

   cislane_buffer as drawn. The capacitor array is at the top, the Q1 row and
   the Q2 row below it, and the sink rows at the bottom.

7 Performance
-------------

The results of every row, with the run that made them, are tabled in the
README. Both curves below are from the clean-clone sign-off run of commit
9ba2462, with the buffer core from its extracted layout and every other cell
from its schematic, drawn by ``scripts/plots.py`` (``make plots``).

.. figure:: figures/lane_spectrum_tt.png

   Spectrum of 64 held samples at tt for a 960.9375 MHz input of 0.8 Vppd
   (lane bench). The fundamental folds to bin 5, and the largest spur is the
   third harmonic at -66.6 dBc.

.. figure:: figures/track_response.png

   Response from the 50 ohm source to the held nodes with the switch held on
   (track bench). The -3 dB bandwidth is 2.37 GHz at slow_hot and 3.27 GHz at
   fast_cold.

8 Open items
------------

The trim leaves at most 0.72 mV at 27 C and 1.02 mV at the corners over the
50 samples of the clean-clone sign-off run of commit 349da60 (schematic cells
around the extracted buffer core). The comparator's offset sigma is 1.66 mV
against 1.4 mV, and its decision at ss, 27 C, 1.2 V takes up to 0.81 ns
against 0.7 ns, with no figure for one sample whose operating point fails.
The trim step follows the corner, from 0.195 mV at fast_cold to 0.574 mV at
slow_hot, against 0.2 to 0.4 mV, so 12 of the 50 samples are outside. With
the replica sized for the whole output node the follower's HD3 is 20 dB worse
with the replica joined than open (stretch row replica_hd3). The Python model,
the controller's self-checking bench, reset test and flow are not built.
``signoff/pending`` lists each item with its figure.
