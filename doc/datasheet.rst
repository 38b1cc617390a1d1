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
the held output, and the successive-approximation controller cislane_trim
finds the trim code twice, with the comparator inputs crossed and its decision
inverted the second time. It averages the two codes and leaves the result on
pins for the fuses.

Track is clk high and hold is clk low, so the sample is taken on the falling
edge of clk. The held sample is read 50 ps before the next rising edge.

The lane and its controller are shown in the following diagram.

.. code-block:: text

                  VCCA                                   VDD
                 +---------------------------+          +------------------+
   inp --+------>| Q1p follower, Rc          |--outp--->| bootstrapped     |----> holdp
         +-repp->| Crp -> Q2p injector       |          | switch P         |
                 | M1p, M3p sinks, Csp       |<-holdp---|                  |
   inn --+------>| Q1n ... Csn (mirror)      |--outn--->| switch N         |----> holdn
         +-repn->|      cislane_buffer       |<-holdn---|  cislane_sampler |
                 +---------------------------+          +------------------+
                    ^ vbn, vb2     ^ outp, outn               ^ trk, trkb
                    |              |                          |
   +--------------+ |   +-----------------+   clk, test  +----------------+
   | cislane_bias |-+   | cislane_trimdac |  ----------->| cislane_clkgen |
   |              |-idac->                |              +----------------+
   |              |     +-----------------+                   | clkc
   |              |              ^ trim[5:0]                  v
   |              |-icomp--------|-------------------> +--------------+
   +--------------+              |     holdp, holdn -->| cislane_comp |--cmp--+
                                 |      test, swap --->|              |       |
                                 |                     +--------------+       |
                                 |         +--------------------------+       |
                                 +---------| cislane_trim (RTL, clk)  |<------+
                     test, swap <----------| fuse[5:0] in, code[5:0], |
                                           | clamp, done out          |
                                           +--------------------------+

The lane is the hand-written subcircuit ``spice/cislane.spice``. It
instantiates the leaf cells in the following table, each one xschem schematic
in ``xschem/``, and carries the estimated wire loads on the nets between them.

.. list-table::
   :header-rows: 1
   :widths: 16 64 20

   * - Cell
     - Contents
     - Supply
   * - cislane_buffer
     - Per side: follower Q1 as 10 separate npn13G2 units, collector resistor
       Rc (rppd, 49 ohm) with 0.9 pF of MIM decoupling, cascode injector Q2
       (eight separate units), replica Cr of eight 100 fF cap_cmim units sized
       for the whole output node, sinks M1 (15 units of 40u/0.5u under Q2,
       2.1 mA at tt, saturated at every corner) and M3 (3 units at the output,
       0.5 mA at tt), sampling Cs of four 100 fF units. Drawn, with dummies
       that the schematic shorts
     - VCCA
   * - cislane_sampler
     - Two bootstrapped sg13_lv NMOS switches with cross-coupled dummies, a
       cascoded gate discharge and the boost PMOS well on the bootstrap
       capacitor top plate
     - VDD
   * - cislane_clkgen
     - Non-overlapping track phases from a cross-coupled NAND latch. In test
       mode the comparator clock clkc is the inverted clock delayed by two RC
       stages, so it rises 0.87 ns after the sampling edge at tt
     - VDD
   * - cislane_comp
     - Straight and crossed swap switches (lv NMOS 6u/0.13u, gates driven
       from VCCA through sg13_hv level shifters and held low until VDD is
       present), a cascoded PMOS-input preamplifier (48u/0.21u pair, gain of
       about 8) whose 400 uA tail is switched on in test mode only, an NMOS
       StrongARM latch, an SR latch and a register that passes the decision
       to cmp on the falling edge of clkc. The preamplifier's references and
       sink gates stay biased from icomp in mission mode (20, 20 and 200 uA
       from VCCA), so they are settled at the first decision
     - VCCA for the swap gates and the preamplifier, VDD for the latch
   * - cislane_trimdac
     - 6-bit binary NMOS current-steering DAC, cascoded units of 1.13 times
       the idac reference (16.8 uA at tt), each bit steering its current to
       outp or outn
     - VDD, current from idac
   * - cislane_bias
     - Beta multiplier (rppd) with start-up, vbn for the sinks, vb2 for the
       cascode bases (a VBE above the VGS difference of two M1-sized devices
       at tenfold and unit current density, so the Q2 emitter follows M1's
       VDSsat), the 15 uA DAC reference idac and the 20 uA preamplifier bias
       icomp
     - VCCA

The controller ``rtl/cislane_trim.sv`` is SystemVerilog. It runs on the lane
clock, drives the lane's test, swap and trim pins and reads cmp.

2 Pins
------

The lane pins are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Direction
     - Domain
     - Description
   * - inp, inn
     - in
     - VCCA
     - Differential input to the follower bases and the replica plates,
       1.4 V common mode, 0.8 Vppd, each side from 50 ohm
   * - holdp, holdn
     - out
     - VDD
     - Held output to the ADC core, on 400 fF a side. The benches load each
       side with 20 fF for the ADC core
   * - clk
     - in
     - VDD
     - 500 MHz sampling clock, 50% duty (20 ps edges in the benches). Track
       while high
   * - test
     - in
     - VDD
     - Test mode. The preamplifier tail is on, clkc runs and the swap
       switches follow swap. Low in mission mode
   * - swap
     - in
     - VDD
     - Comparator inputs crossed (test mode only)
   * - trim5 to trim0
     - in
     - VDD
     - Offset code, trim5 the most significant bit. A higher code lowers
       holdp less holdn by about 0.37 mV a step at tt
   * - cmp
     - out
     - VDD
     - Comparator decision in test mode, high when holdp less holdn is above
       the trip point. The decision on a sample changes cmp about 2.1 ns
       after that sample's falling clk edge (2.3 ns at ss) and holds until
       4.2 ns after it, so it is read on the second rising clk edge after the
       sample. In mission mode cmp holds its last value
   * - vcca
     - supply
     - VCCA
     - 1.71 to 1.89 V. Buffer, bias, preamplifier and swap gates
   * - vdd
     - supply
     - VDD
     - 1.14 to 1.26 V. Sampler, clock generator, trim DAC and latch
   * - vss
     - supply
     -
     - Ground

The cmp timing is from a four-cycle transient of the comparator bench's
circuit (schematic, nominal models) and is not a sign-off row.

The ports of the controller cislane_trim are given in the following table.
Every port is a VDD logic signal.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - Lane clock. Every register takes its value on the rising edge
   * - rst_n
     - in
     - Asynchronous reset, active low. Clears code, clamp and done and
       returns the controller to idle
   * - start
     - in
     - A rising edge, sampled on clk, starts a trim from idle or after a
       finished trim. A rising edge during a trim is ignored
   * - cmp
     - in
     - Comparator decision from the lane
   * - fuse[5:0]
     - in
     - Fused code, passed to trim while the controller is idle (mission mode)
   * - test
     - out
     - Drives the lane's test pin. Asserted while a search runs
   * - swap
     - out
     - Drives the lane's swap pin. Asserted during the second pass
   * - trim[5:0]
     - out
     - Drives trim5 to trim0. The trial code during a trim, fuse otherwise,
       also after done
   * - code[5:0]
     - out
     - Rounded mean of the two pass codes, held for the fuses
   * - clamp
     - out
     - Asserted when either pass ends at code 0 or 63
   * - done
     - out
     - Asserted when the result is on code. code, clamp and done are held
       until the next start edge or reset

3 Operating conditions
----------------------

The lane is specified at the five corners in the following table. The
passives column sets the kit's resistor, MIM capacitor and npn13G2 corners
together.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS process
     - Passives and npn13G2
     - VDD
     - VCCA
     - Temperature
   * - tt
     - tt
     - typical
     - 1.20 V
     - 1.80 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 1.14 V
     - 1.71 V
     - -20 C
   * - slow_hot
     - ss
     - wcs
     - 1.14 V
     - 1.71 V
     - 105 C
   * - fast_cold
     - ff
     - bcs
     - 1.26 V
     - 1.89 V
     - -20 C
   * - fast_hot
     - ff
     - bcs
     - 1.26 V
     - 1.89 V
     - 105 C

The signal conditions of every bench are given in the following table.

.. list-table::
   :header-rows: 1

   * - Signal
     - Condition
   * - Input
     - 1.4 V common mode, 0.8 Vppd differential, each side from 50 ohm
   * - Test tone
     - 960.9375 MHz (123 cycles in 64 samples at 500 MS/s)
   * - Clock
     - 500 MHz, 50% duty, 20 ps edges
   * - Held load
     - 20 fF on each of holdp and holdn
   * - Trim
     - Inputs shorted at 1.4 V through 50 ohm, searched at 27 C with VDD at
       1.2 V and VCCA at 1.8 V

Every bench sets a 1 Tohm shunt from each node to ground, because the
operating point does not converge at slow_cold without it. Combinations that
the specification's ranges allow but the five corners do not combine are
simulated outside sign-off by ``make crossed`` (``doc/crossed_corners.md``),
and their misses are open items (section 9).

4 Electrical characteristics
----------------------------

Every figure in this section comes from the clean-clone sign-off run of commit
3db0b50 (``signoff run`` on ``signoff/cislane.toml`` and
``signoff/cislane_buffer.toml``). The source column says what was simulated:
"schematic cells, extracted core" is every cell from its schematic around the
extracted buffer core (Magic's capacitances, parallel MOS fingers merged),
"extracted" is the extracted buffer core alone, and "schematic" is schematic
cells without the buffer. A row with mismatch gives the least and greatest
figure of its 10 fixed-seed samples at each corner. An empty cell is a corner
at which the row does not run, and a figure that misses its limit is marked.

4.1 Main function and linearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held-sample figures of the lane bench (mission mode, 64 held samples at
960.9375 MHz), the buffer core's own row and the replica row are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 17

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - function_typical, SINAD (dB)
     - at least 44
     - 64.23
     -
     -
     -
     -
     - schematic cells, extracted core
   * - function, SINAD (dB)
     - at least 44
     - 64.23
     - 58.71
     - 60.05
     - 66.73
     - 61.58
     - schematic cells, extracted core
   * - sfdr_typical, SFDR (dBc)
     - at least 50
     - 64.77
     -
     -
     -
     -
     - schematic cells, extracted core
   * - sfdr, SFDR (dBc)
     - at least 50
     - 64.77
     - 58.86
     - 60.38
     - 67.27
     - 61.63
     - schematic cells, extracted core
   * - sfdr_halved_step, SFDR at a 1 ps step, reported (dBc)
     - none
     - 64.76
     -
     -
     -
     -
     - schematic cells, extracted core
   * - buffer_sfdr, core alone (dBc)
     - at least 50
     - 68.71
     - 61.71
     - 63.27
     - 74.67
     - 65.08
     - extracted
   * - replica_hd3, HD3 joined against open, stretch (dB)
     - at least 10
     - -17.25, missed
     -
     -
     -
     -
     - schematic cells, extracted core

The lane bench integrates with a largest step of 2 ps. Row sfdr_halved_step
runs it at tt with 1 ps, and goal lane_step_error_db holds the two SFDR
figures within 0.1 dB (0.009 dB, ``doc/notes/lane-transient-step.md``).

Row buffer_sfdr is the only row of ``signoff/cislane_buffer.toml``. Its bench
drives the follower pair alone from 50 ohm into its sampling capacitors, with
the hold nodes joined to the outputs through 50 ohm, the bias from
cislane_bias and the DAC's half-scale current from cislane_trimdac. The
replica bench runs the buffer with the switch held on at reltol 1e-6 and
reads the follower's HD3 with the replica joined (-69.1 dBc) and left open
(-86.3 dBc) at 0.8 Vppd, and at 0.4 Vppd (-83.0 and -89.4 dBc). The joined
figure grows 2.3 dB per dB of input and the open one 0.5 dB per dB, so the
open figure is a partial cancellation, not a clean follower. The replica
cancels the follower's collector current swing (0.015 mA joined against
0.93 mA open), and 96% of the replica current reaches the output, 4.0 degrees
late. Codes 0 and 63 read -70.0 dBc joined. The joined HD3 is set by the trim
DAC's current on the output node and then by Q2's VBE against the replica
current, so the stretch row is missed (``doc/notes/follower-second-term.md``,
``doc/notes/replica-attempts.md``).

The follower's sinks M1 are saturated at every corner, and the lane bench
prints their least margin and Q2's least VCE over the held window, given in
the following table with the stack's other figures in
``doc/notes/follower-headroom.md``.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 17

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - m1_saturation, M1's least VDS less VDSsat (V)
     - at least 0
     - 0.033
     - 0.031
     - 0.013
     - 0.044
     - 0.046
     - schematic cells, extracted core
   * - q2_headroom, Q2's least VCE, reported (V)
     - none
     - 0.167
     - 0.162
     - 0.210
     - 0.140
     - 0.169
     - schematic cells, extracted core

The replica costs the held samples some SFDR, because of the DAC's term. The
lane with the replica plates joined and left open (``make replica-worth``,
outside CI) gives the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Plates
     - SFDR (dBc)
     - SINAD (dB)
     - HD3, end of hold (dBc)
     - HD3, sampling instant (dBc)
   * - tt
     - joined
     - 64.8
     - 64.2
     - -64.8
     - -68.2
   * - tt
     - open
     - 68.8
     - 67.5
     - -68.8
     - -83.9
   * - slow_hot
     - joined
     - 60.4
     - 60.1
     - -60.4
     - -64.3
   * - slow_hot
     - open
     - 64.9
     - 64.2
     - -64.9
     - -70.8

These figures come from ``make replica-worth`` at commit d6280d3
(``build/signoff/replica_worth``, lane cells around the extracted core, the
deck instantiating the lane's blocks itself, at the lane bench's 2 ps step),
not from the sign-off run. Its joined figures equal the lane bench's within
0.01 dB.

At tt the largest spur of the held samples is the third harmonic at
-64.8 dBc.

.. figure:: figures/lane_spectrum_tt.png

   Spectrum of the 64 held samples at tt for a 960.9375 MHz input of
   0.8 Vppd (lane bench, clean-clone sign-off run of commit 3db0b50, lane
   cells around the extracted buffer core). The fundamental folds to bin 5.

4.2 Small signal and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the track bench (clock held in track, switch on) are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 17

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - bandwidth, source to held node, -3 dB (GHz)
     - at least 1.6
     - 2.87
     - 2.55
     - 2.38
     - 3.25
     - 3.09
     - schematic cells, extracted core
   * - noise, differential, 1 MHz to 20 GHz, estimate (uVrms)
     - at most 350
     - 158.9
     - 142.4
     - 171.9
     - 148.6
     - 181.1
     - schematic cells, extracted core
   * - stability, peaking (dB)
     - at most 1.0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic cells, extracted core
   * - noise_keeper, keepers' share of the noise power (%)
     - at most 1
     - 0.0015
     - 0.0014
     - 0.0017
     - 0.0017
     - 0.0022
     - schematic cells, extracted core
   * - noise_rppd, lone rppd against 4kT/R
     - 0.95 to 1.05
     - 1.0001
     - 1.0002
     - 1.0001
     - 1.0001
     - 1.0001
     - schematic cells, extracted core

The output noise is an estimate from .noise with the switch held on,
including the kT/C of the sampling capacitors, because ngspice has no
periodic noise analysis and its devices are silent in transient. A DC
solution can't hold the charge of a bootstrap capacitor, so in the track
bench a source with 100 ohm in series holds each bootstrap capacitor at the
voltage measured in the same run's transient. Row noise_keeper gives that
source's share of the output noise, and row noise_rppd checks a lone rppd
against 4kT/R in the same run, before the noise figure is trusted.

.. figure:: figures/track_response.png

   Response from the 50 ohm source to the held nodes with the switch held on
   (track bench, clean-clone sign-off run of commit 3db0b50, lane cells
   around the extracted buffer core). The -3 dB bandwidth is 2.38 GHz at
   slow_hot, 2.87 GHz at tt and 3.25 GHz at fast_cold.

4.3 Start-up and device ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up bench ramps the rails in both orders at each corner, and the
lane bench reads the device voltages in mission mode. Their figures are given
in the following table, each the larger of the two ramp orders.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 17

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - startup, later rail at 90% to follower bias within 1% (us)
     - at most 2.0
     - 0.952
     - 1.346
     - 1.138
     - 0.763
     - 0.761
     - schematic cells, extracted core
   * - startup_release, start-up branch at the end (% of core current)
     - at most 1
     - 1.9e-9
     - 1.7e-9
     - 4.4e-8
     - 2.9e-10
     - 3.0e-8
     - schematic cells, extracted core
   * - startup_current, follower current after start-up, Rc at the corner (mA)
     - 2.0 to 5.0
     - 3.15
     - 2.22
     - 3.39
     - 3.28
     - 4.86
     - schematic cells, extracted core
   * - lv_voltage_startup, any lv device in the lane, power-up (V)
     - at most 1.65
     - 1.200
     - 1.169
     - 1.140
     - 1.261
     - 1.260
     - schematic cells, extracted core
   * - vce, largest npn13G2 collector-emitter voltage (V)
     - at most 1.5
     - 1.283
     - 1.261
     - 1.107
     - 1.417
     - 1.252
     - schematic cells, extracted core
   * - lv_voltage, any sampler lv device, mission mode (V)
     - at most 1.65
     - 1.556
     - 1.548
     - 1.489
     - 1.610
     - 1.561
     - schematic cells, extracted core

Rows startup, startup_release and startup_current give the same figure in
both ramp orders at every corner. Row startup_current reads the follower
current through bench copies of Rc held at Rc's own terminal voltages, so it
follows Rc at the corner, where the run of commit e8c91ec divided the drop by
a fixed 40 ohm and read 4.88 mA at fast_hot for a current of 5.23 mA
(``doc/notes/startup-current-fast-hot.md``). The smaller vbn mirror of the
headroom change brings it to 4.86 mA there. Row lv_voltage_startup differs only at
slow_cold (1.169 V with VCCA first, 1.146 V with VDD first). The lv device
voltage is the largest of gate to source, gate to drain and drain to source.
The two exceptions at the gate to bulk are given in section 6.

4.4 Offset and trim
~~~~~~~~~~~~~~~~~~~

The trim bench runs the whole search with the controller in d_cosim from blank
fuses at 27 C and nominal supplies with the corner's process and passives,
reads the held offset with the resulting code from its operating point, and
then reads it again at the corner. Its figures and the DAC settling row are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 17

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - offset_trimmed, at 27 C and nominal supplies (mV)
     - at most 1.0
     - 0.0166 to 0.2792
     - 0.0208 to 0.3422
     - 0.0208 to 0.3422
     - 0.0078 to 0.3579
     - 0.0078 to 0.3579
     - schematic cells, extracted core
   * - offset_corner, same code at the corner (mV)
     - at most 2.5
     - 0.0166 to 0.2792
     - 0.0361 to 0.3214
     - 0.0337 to 0.3960
     - 0.1063 to 0.4562
     - 0.0755 to 0.5624
     - schematic cells, extracted core
   * - offset_pretrim_sigma, before trim, reported (mV)
     - none
     - 2.29
     -
     -
     -
     -
     - schematic cells, extracted core
   * - trim_clamp, passes ending at code 0 or 63
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic cells, extracted core
   * - trim_step, code 31 less code 32 (mV)
     - 0.2 to 0.4
     - 0.3340 to 0.4055, missed in 1
     - 0.3176 to 0.5089, missed in 4
     - 0.5258 to 0.6044, missed in 10
     - 0.2494 to 0.3090
     - 0.3833 to 0.4437, missed in 4
     - schematic cells, extracted core
   * - dac_settling, held offset 2 ns against 30 ns after a bit toggle (mV)
     - at most 0.075
     - 0.0715
     -
     -
     -
     -
     - schematic cells, extracted core

The search runs at 27 C, so slow_cold and slow_hot share one search (ss), and
fast_cold and fast_hot another (ff), which gives them the same offset_trimmed.
The worst trimmed sample is sample 8 of the ff search (0.358 mV), and the
pass codes of every sample lie between 18 and 43. The trim transient is
noiseless, so the decision noise of the comparator and the held nodes is not
part of these figures. The model carries that term (section 7).

The trim step is 2 Iu (VT/I + re/N). It follows temperature on purpose, to
track the VBE mismatch that it cancels, and the trim is made at 27 C, so row
offset_corner covers its drift. The following table gives the step and the
span of the 63 steps at each corner. The span is 63 times the mean step of
the 10 samples, a product of the bench's figures and not a separate
measurement.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, least to greatest (mV)
     - Span, 63 mean steps (mV)
   * - tt
     - 0.334 to 0.406
     - 22.5
   * - slow_cold
     - 0.318 to 0.509
     - 24.9
   * - slow_hot
     - 0.526 to 0.604
     - 34.9
   * - fast_cold
     - 0.249 to 0.309
     - 16.9
   * - fast_hot
     - 0.383 to 0.444
     - 25.2

The step spreads by 2.4 from fast_cold to slow_hot, against the 2.0 that the
window of row trim_step allows, so 19 of the 50 samples miss that row. With
M1 saturated the follower current is about 10% lower than before (3.15
against 3.48 mA at tt), which made the step larger at every corner (0.334 to
0.406 mV at tt, against 0.270 to 0.356 mV in the run of commit e8c91ec)
(design review R17,
``doc/notes/trim-step-over-corners.md``).

.. figure:: figures/trim_offsets.png

   Held offset after trim of the 10 samples at each corner (trim bench,
   clean-clone sign-off run of commit 3db0b50, lane cells around the
   extracted buffer core), at 27 C with nominal supplies (row
   offset_trimmed, limit 1.0 mV) and with the same code at the corner (row
   offset_corner, limit 2.5 mV).

4.5 Comparator
~~~~~~~~~~~~~~

The comparator bench holds the comparator's inputs with the lane's own
sampler and clock generator on floating held nodes fed from 50 ohm. Its
figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 17

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - comp_offset, sigma over 10 samples (mV)
     - at most 1.4
     - 1.70, missed
     -
     -
     -
     -
     - schematic
   * - comp_decision, 0.15 mV at 0.50 and 0.60 V common mode (ns)
     - at most 0.7
     -
     - 0.452 to 0.679
     -
     -
     -
     - schematic
   * - comp_kick, part of the kick that does not reverse (mV)
     - at most 0.1
     - 0.00005 to 0.02116
     -
     -
     -
     -
     - schematic

The comparator offsets of the 10 samples at tt range from -1.72 to +2.70 mV
with the swap straight. Row comp_decision runs with the slow_cold process and
passives at 27 C and 1.2 V, where the held common mode is lowest, and every
sample decides in 0.452 to 0.679 ns. In the run of commit e8c91ec sample 2
had no operating point and one run of sample 10 an operating point of NaN.
The bias cell's new devices redrew the samples, and every new draw has an
operating point, but the cause of those failures was not found. Signoff notes
that one operating point of this bench converged only through ngspice's
transient fallback.

The preamplifier's input-referred noise is about 236 uVrms at tt from .noise
of the comparator cell (schematic, not a sign-off row), with about 45 uVrms
more for the latch, estimated from 4kT/(gm T) of its input pair, against the
150 uVrms that the residual budget allows. It is an estimate from .noise for
the same reason as the output noise (section 4.2).

4.6 Power
~~~~~~~~~

The mission-mode power of the lane bench is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 27 11 9 9 9 9 9 17

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Source
   * - power, VCCA and VDD, clock running, full-scale input (mW)
     - at most 18
     - 13.51
     -
     -
     -
     -
     - schematic cells, extracted core

The specification bounds the power at tt only. The crossed-corner run of
commit b903ccf, made before the comparator's references were biased in
mission mode (0.38 mW more at tt), measured 19.03 mW with ff devices, bcs
passives, 105 C and both supplies at their low end.

5 Production trim
-----------------

The lane offset is trimmed once in production, at 27 C and nominal supplies,
with the clock running at 500 MHz:

1. Short inp and inn at the 1.4 V common mode, each through 50 ohm.
2. Release rst_n with the fuses blank (code 0). The idle controller passes
   fuse to trim.
3. Raise start. Its rising edge, sampled on clk, starts the trim, and a
   second edge during the trim is ignored. The controller asserts test, which
   switches on the comparator's preamplifier tail and starts clkc, and begins
   the first pass with swap low.
4. The first pass sets bits 5 to 0 in turn by successive approximation. Each
   trial code is held for the waits in the table below, because the
   followers' self-heating settles with a time constant of about 9 ns after a
   code step, and a high decision keeps the bit. A pass takes 42 cycles.
5. The second pass repeats the search with swap high, so the comparator
   inputs are crossed, and with the decision inverted, so the comparator
   offset enters the two pass codes with opposite sign.
6. code is the mean of the two pass codes plus a half step, rounded down.
   Where the two pass codes are equal the rounding does not help, so the
   quantization left in code spreads over a whole step (finding M1 of the
   design review). done is asserted 84 cycles (168 ns) after the start edge,
   test and swap fall, and trim follows fuse again.
7. Read clamp. When it is high a pass ended at code 0 or 63, the offset is
   out of the trim range, and the lane is rejected.
8. Read code[5:0] from the code pins and burn it into the fuses.
9. In mission mode the controller passes fuse to trim, after done as well
   as after a reset, so the lane runs on the fused code.

The waits of each trial are given in the following table, counted from the
rising clk edge that sets the trial code.

.. list-table::
   :header-rows: 1

   * - Bit
     - Decision read after
     - Sample taken after
   * - 5
     - 13 cycles (26 ns)
     - 23 ns
   * - 4
     - 11 cycles (22 ns)
     - 19 ns
   * - 3
     - 8 cycles (16 ns)
     - 13 ns
   * - 2
     - 4 cycles (8 ns)
     - 5 ns
   * - 1
     - 3 cycles (6 ns)
     - 3 ns
   * - 0
     - 3 cycles (6 ns)
     - 3 ns

Bits 1 and 0 wait one cycle although their steps settle within a cycle,
because at the slow corner the routed controller puts trim at the lane about
0.9 ns after the clk edge, about 0.1 ns before the first sampling edge (finding
L1 of the design review). The decision read on a rising edge belongs to the sample taken one and a half
cycles before it, because cmp changes about 2.1 ns after its sample. The held
offset after trim is that of rows offset_trimmed and offset_corner
(section 4.4).

6 Device-rating exceptions
--------------------------

Two groups of sg13_lv devices exceed 1.65 V from gate to bulk, in both cases
only while their channels are inverted, which shields the oxide:

* The sampling switch, its input device and its bottom-plate device share the
  boosted gate, whose voltage to the bulk reaches about 1.94 V at fast_hot.
* The comparator's four swap switches (XMSWSP, XMSWSN, XMSWCP and XMSWCN) take
  their gates from VCCA in test mode, so their gate-to-bulk voltage reaches
  1.89 V.

Every other sg13_lv voltage across gate and source, gate and drain, or drain
and source stays under 1.65 V (rows lv_voltage and lv_voltage_startup).

7 Model and logic
-----------------

The Python model ``cislane/model.py`` (numpy and scipy) takes its parameters
from three block decks that the model bench runs at the same corner through
the sign-off header and netlist, with the buffer core extracted and every other
cell from its schematic. ``benches/model_track.sp`` holds the lane in track
and gives the follower's VBE(I) (bias current, IS and re), the residual
admittance that the replica leaves at the follower output, the replica
cascode's VBE(I) and the output's response to a current from the cascode's
collector into its emitter, Ron(v) of the switch, the held-node capacitance,
the input gain, the bandwidth, the held-node noise (.noise) and the trim step
(codes 31 and 32 from their operating points). ``benches/model_hold.sp``
drives the sampler with the tone at the follower outputs and gives the hold
term, the pedestal and turn-off instant against the held voltage.
``benches/model_dac.sp`` sweeps each trim DAC output at DC over the follower's
swing and then drives both with the tone, and gives the DAC's static cubic and
the rest of its current in terms of the output's slope and its square. The
transients run at the lane bench's 2 ps largest step. The model predicts
the held-sample spectrum at 960.9375 MHz, compared with row sfdr_typical, and
the offset spurs of four interleaved lanes at multiples of 500 MHz, each lane's
offset drawn with a fixed seed from a trim search with the comparator offset
reversed, the rounded mean, the decision noise of the held nodes (.noise) and
of the comparator, and the other residual terms of the budget. The comparator
noise (150 uVrms), the offset sigmas and the residual terms that no block run
gives are carried from the budget, and ``cislane/model.py`` lists them.

The parameters fitted at tt are given in the following table (model bench in
the clean-clone sign-off run of commit 3db0b50).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Block deck
   * - Follower bias, IS, re
     - 3.180 mA, 6.24e-17 A, 3.13 ohm
     - model_track
   * - Residual capacitance at the follower output at 961 MHz
     - 31.1 fF
     - model_track
   * - Ron at 0.57 V and its slope
     - 35.2 ohm, 11.0 ohm/V
     - model_track
   * - Held-node capacitance
     - 487 fF
     - model_track
   * - Bandwidth
     - 2.87 GHz
     - model_track
   * - Pedestal, sampling instant after the track phase falls
     - -48.6 mV, 78 ps
     - model_hold
   * - DAC static cubic (side p), residual of the DAC fit
     - 189 uA/V3, 0.99 uA rms
     - model_dac
   * - Trim step (code 31 against 32)
     - 0.394 mV
     - model_track
   * - Held-node noise (.noise estimate)
     - 159 uVrms
     - model_track

The controller ``rtl/cislane_trim.sv`` is checked by a self-checking
testbench in Icarus (``tests/logic/cislane_trim_tb.sv``) against a model of a
lane whose held offset falls one step a code and a comparator whose offset
reverses with swap. Its cases cover every parity of the two pass codes, cmp
stuck high and stuck low (clamp must be asserted), both ends of the range, a
start edge during a trim, a reset during a trim, mission mode after done, and
cycle-by-cycle agreement with a reference copy of the earlier controller. A
reset test in Icarus (``tests/logic/cislane_trim_reset_tb.sv``) counts the
outputs left x or z after reset from 72 combinations of start, cmp and clk at
0, 1 and x. ``flow/run.sh`` takes the controller through the stock
OpenROAD flow of ihp-sg13g2 at 500 MHz with the slow and fast Liberty corners
and a 5% derate, and reads the routed result at each corner on its own.

The rows of the model and the logic in the clean-clone sign-off run of commit
3db0b50 are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 26 16

   * - Row
     - Limit
     - Corner
     - Figure
     - Source
   * - model_sfdr, SFDR at 960.9375 MHz, stretch (dBc)
     - reported
     - tt
     - 66.2
     - model
   * - model_error_db, model_sfdr against sfdr_typical (dB)
     - at most 3.0
     - tt
     - 1.46 (66.23 against 64.77 dBc)
     - model, schematic cells and extracted core
   * - interleave_spur, four-lane offset spur after trim, stretch (dBFS)
     - at most -60
     - tt
     - -69.7 (one seeded set of four lanes)
     - model
   * - logic_bench, failures of the self-checking testbench
     - 0
     - none
     - 0
     - logic
   * - logic_reset, outputs x or z after reset
     - 0
     - none
     - 0
     - logic
   * - flow_violations, routing and DRC violations
     - 0
     - slow and fast
     - 0
     - flow
   * - flow_slack, worst setup or hold slack (ns)
     - at least 0
     - slow and fast
     - +0.034, setup at the slow corner
     - flow

The model meets the goal at 960.9375 MHz, 1.46 dB from the lane. Its track
term holds the trim DAC's current on the output node, which sets the
follower's HD3 with the replica joined (``doc/notes/follower-second-term.md``),
and the replica cascode's own error through Cr and through its collector. Its
held HD3 lies within 21 degrees of the lane's in phase, and its HD2 (-73.2 dBc)
comes from the DAC's two sides at code 32, as the lane's (-73.9 dBc) does
(``doc/notes/lane-transient-step.md``). ``make records`` (commit 0bdffd9, lane
points at the 2 ps step) puts the model 2.5 dB under the lane at 117.2 MHz
(74.1 against 76.6 dBc) and 3.4 dB over it at 492.2 MHz (72.0 against
68.6 dBc), so its frequency dependence is only roughly right. The cascode's
term alone is about 8 dB stronger than the follower study measured on the
design before the headroom change, so part of the agreement at 960.9375 MHz
may still be errors that offset each other. The interleave spur of one seeded
set of four lanes is a single draw. Over 10 000 sets drawn with decision
noise the worst spur has a median of -65.5 dBFS, and 666 sets (7%) exceed
-60 dBFS. The trimmed offset of one lane over 10 000 model draws has a sigma
of 0.240 mV with decision noise, and none exceeds 1.0 mV (``doc/records.md``).

The routed controller has 432 cells (43 flip-flops) on a die of 168.8 by
168.8 um. Its setup slack is +0.034 ns at the slow corner, and trim reaches
the pin about 0.9 ns after the clk edge there, which is why bits 1 and 0 wait
one cycle (section 5).

The model's SFDR sweep and its trimmed-offset distribution are shown in the
two figures below, both from ``make records`` at commit 0bdffd9.

.. figure:: figures/model_sfdr_sweep.png

   SFDR of the model against the lane at three tones (model; lane points from
   the schematic cells around the extracted core).

.. figure:: figures/trimmed_offset_distribution.png

   Trimmed-offset distribution of the model with decision noise.

8 Layout
--------

The buffer core cislane_buffer is drawn by ``layout/pcells.py`` (the kit's
KLayout PCells of the MOS devices, rppd resistors and cap_cmim units) and
``layout/cislane_buffer.tcl`` (Magic, which places the kit's npn13G2 cells and
draws the wires), run by ``make layout``. The two sides are mirror images. Q1
of both sides is one row of 20 units in ABBA order with a dummy at each end,
and Q2 one row of 16 units in ABBA order with a dummy at each end.
Cs (four units a side) and Cr (eight units a side) form one common-centroid
array of 100 fF units inside a ring of 26 dummies, and the wires from Cr to
the Q2 emitters and from Cs to the hold nodes are mirrored between the sides.
The M1 and M3 units fill four mirrored sink rows of nine, so that M1p and M1n,
and M3p and M3n, share their centroids. ``tests/test_layout_centroid.py``
reads the drawn GDS, tells the sides apart by the drawn nets and puts the
centroids of both sides of Q1, Q2, M1, M3, Cr and Cs 0.000 um apart. Every
lane bench simulates the extracted core with its capacitances, with the
parallel fingers of each MOS merged into one device.

The checks of ``signoff/cislane_buffer.toml`` in the clean-clone sign-off run
of commit 3db0b50 are given in the following table.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit deck)
     - No violation. Density rules are not run on this cell, and antenna
       rules are not run
   * - LVS (kit deck)
     - 130 devices and 12 ports match
   * - Extraction
     - 988 fF of wiring capacitance (69 fF on outp, 244 fF on emitp), no
       resistance (capacitance only)
   * - Area
     - 34010 um2
   * - Row buffer_sfdr
     - 61.71 to 74.67 dBc at the five corners (section 4.1)
   * - Planted layout fault
     - A replica unit wired to the other side, caught by LVS

.. figure:: figures/buffer_layout.png

   cislane_buffer as drawn. The capacitor array is at the top, the Q1 row and
   the Q2 row below it, and the four sink rows at the bottom.

9 Open items
------------

The items of ``signoff/pending`` are given in the following table, with their
figures from the clean-clone sign-off run of commit 3db0b50 unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Item
     - Figure
     - Limit or missing part
   * - trim_step
     - 0.249 to 0.604 mV, 19 of 50 samples outside (all ten at slow_hot,
       four at slow_cold, four at fast_hot, one at tt). The step is PTAT by
       design and spreads by 2.4 from fast_cold to slow_hot, against the 2.0
       of the window, and offset_corner covers its drift (section 4.4)
     - 0.2 to 0.4 mV at every corner
   * - comp_offset
     - 1.70 mV sigma at tt over 10 samples. The 10 um2 pair with the kit's
       L draw, the rppd load draw and the latch together exceed the budget
     - at most 1.4 mV
   * - replica_hd3 (stretch)
     - -17.2 dB at tt (-69.1 dBc joined, -86.3 dBc open). The joined HD3 is
       set by the trim DAC's current on the output node, and three designs
       are recorded (``doc/notes/replica-attempts.md``)
     - at least 10 dB, gates nothing
   * - crossed_lane_operating_point
     - No operating point of the lane bench at ss, bcs, -20 C, VDD 1.14 V,
       VCCA 1.71 V (crossed-corner run of commit b903ccf)
     - the lane working at every allowed combination
   * - crossed_lv_voltage
     - 1.677 V on a sampler lv device at ss, wcs, -20 C, VDD 1.26 V,
       VCCA 1.71 V (crossed-corner run of commit b903ccf)
     - at most 1.65 V
   * - crossed_dac_settling
     - 0.081 and 0.078 mV at the bit-2 wait at ff, 105 C, with wcs passives
       and with bcs passives at low supplies (crossed-corner run of commit
       b903ccf)
     - at most 0.075 mV
   * - comp_tail_driver
     - The preamplifier's 200u tail switch takes its gate from a latch node
       of the enable level shifter with a 0.5u pull-up, and the inverter after
       that latch drives nothing. An inverter driving the switch was run and
       taken out again, because it redraws the samples and one new draw had
       no operating point in the trim search deck
       (``doc/notes/comparator-tail-driver.md``)
     - a driven tail switch gate
   * - cpu_budget
     - The whole .ci/run took 48 minutes on 8 cores, 47 of them for
       signoff/cislane.toml, with 335 CPU minutes of bench time, 237 of them
       in the 50 trim samples and 45 in the six lane runs
     - 60 minutes, with an aim of 30
