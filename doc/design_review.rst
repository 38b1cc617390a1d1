.. ===========================================================================
.. design_review.rst      Plan review findings and their tests
.. ===========================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was fixed in the plan, and each
is covered by the test or run named in the last column. A second reading of the
plan added case S1. The table gives the failing case, its severity, the fix and
the covering file.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Lane offset +3.4 mV with an NMOS comparator offset of +8 mV drives the
       first pass into the end code, and the averaged code leaves up to 1.7 mV.
     - serious
     - PMOS input pair of at least 7 um2 per device (offset sigma at most
       1.4 mV), and clamp when a pass ends at code 0 or 63.
     - ``benches/comp.sp`` (row comp_offset), ``cislane/trim_bench.py``
       (pass codes, clamp, row trim_clamp), cmp stuck high and low in
       ``tests/logic/cislane_trim_tb.sv`` (row logic_bench)
   * - D2
     - The area draw scales re with IS, so the pre-trim sigma is 1.7 mV, not
       the 1.2 mV first budgeted.
     - budget
     - Budget restated, D1 sized on it.
     - ``cislane/trim_bench.py`` (row offset_pretrim_sigma)
   * - D3
     - The step formula left out re and self-heating. An MSB trial read 7 ns
       after its step is 0.26 mV too strong.
     - moderate
     - Step 2 Iu (VT/I + re/N), Iu near 15 uA, rounded mean of the pass codes,
       10 ns wait after the two largest trial steps.
     - ``cislane/trim_bench.py`` (row trim_step), ``benches/dacstep.sp``
       (row dac_settling), every parity of the two pass codes in
       ``tests/logic/cislane_trim_tb.sv`` (row logic_bench)
   * - D4
     - An lv NMOS comparator at a 0.51 V held common mode starts in weak
       inversion at ss and takes 1 to 5 ns against a 0.8 ns window.
     - serious
     - PMOS-input StrongARM, transmission-gate swap switches.
     - ``benches/comp.sp`` (row comp_decision at ss, 27 C, 1.2 V)
   * - D5
     - At fast_hot a single gate-discharge NMOS holds about 2.0 V across
       drain and source.
     - serious
     - Cascode in the discharge path with its gate at VDD, boost PMOS well on
       the capacitor top plate, no lv device over 1.65 V.
     - ``cislane/device_check.py`` in ``benches/lane.sp`` (row lv_voltage)
       and ``benches/startup.sp`` (row lv_voltage_startup)
   * - D6
     - A 1 us VCCA ramp starts the bias through displacement current with no
       start-up device, and a start-up that never releases still passes.
     - moderate
     - Slow ramps, start-up branch current printed and bounded at 1%.
     - ``benches/startup.sp`` (row startup_release), fault
       ``tests/faults/no_startup.patch`` on row startup
   * - D7
     - Decision noise (about 230 uVrms per decision) was missing from the trim
       residual, which then reached 1.03 mV.
     - moderate
     - Residual budget carries decision noise. The trim transient is
       noiseless, so the model carries this term.
     - ``cislane/model.py`` (trimmed-offset distribution with decision
       noise in ``doc/records.md``, lane offsets of row interleave_spur)
   * - D8
     - A trim run is about 80 cycles, and 50 runs at 1.5 minutes each missed
       the CI budget.
     - serious
     - One continuous transient per temperature with the controller in
       d_cosim, one decision a cycle, circuit faults on short rows.
     - ``cislane/trim_bench.py``, CPU time of every bench in the CI log
   * - D9
     - The follower's HD3 with the replica open (about -90 dBc) lies under the
       floor of a 64-point FFT at reltol 1e-4.
     - moderate
     - Replica bench on the buffer with the switch held on, reltol 1e-6,
       replica plates joined and left open.
     - ``benches/replica.sp``, ``cislane/post_replica.py`` (known-answer test
       ``tests/test_post_replica.py``)
   * - S1
     - A slow VCCA ramp hides a start-up that takes 20 us once VCCA is usable,
       and a bias that never starts is flat at its own final value.
     - serious
     - A fast VCCA ramp from the zero-current state beside the slow ramps,
       the longer time printed, and a failing time unless the follower
       current matches its share of the core current.
     - ``benches/startup.sp`` (row startup, row startup_current)


The first transistor-level lane was reviewed as built, and the changed
comparator plan was read before new design work. The findings R1 to R10 and
their covering files are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Offset after trim reaches 4.29 mV while an ideal comparator trims the
       same sample to 0.14 mV. The error does not reverse with the swap.
     - serious
     - Swap switches of at most 40 ps into the preamplifier, a continuous
       PMOS preamplifier on VCCA with a cascode, an NMOS StrongARM latch.
     - ``benches/comp.sp`` (rows comp_offset, comp_decision, comp_kick),
       ``cislane/trim_bench.py`` (rows offset_trimmed, offset_corner), record
       in ``doc/notes/comparator-trim-error.md``
   * - R2
     - The comparator bench drives its inputs through 100 ohm, so a kick that
       the floating held nodes keep drains in 40 ps.
     - serious
     - The bench holds the inputs with the lane's own sampler and clock
       generator on 420 fF per side, fed from 50 ohm.
     - ``benches/comp.sp``
   * - R3
     - With VCCA up and VDD at 0 V a swap gate at VCCA puts 1.89 V from gate
       to source on an lv device.
     - serious
     - sg13_hv pull-downs hold the swap gates and the preamplifier enable low
       until VDD is present.
     - ``benches/startup.sp`` (row lv_voltage_startup, both ramp orders)
   * - R4
     - Clocked 200 ps after the sampling edge, the comparator sees only 35 to
       53% of the sampling pedestal.
     - serious
     - The comparator is clocked once the preamplifier has settled within 1%,
       and its decision is read one cycle later.
     - ``benches/comp.sp``, ``cislane/trim_bench.py`` (row offset_trimmed)
   * - R5
     - 370 CPU minutes and 48 minutes on 8 cores against a 240 CPU minute
       budget.
     - serious
     - Budget of 60 minutes on 8 cores with the extracted core. The trim decks
       simulate no cycle that a row does not read.
     - ``cislane/bench_times.py`` in ``.ci/run`` (row cpu_budget in
       ``signoff/pending`` while the aim is missed)
   * - R6
     - With fixed bias voltages the buffer's own row would fail at slow_cold
       because the sinks starve.
     - moderate
     - Bench buffer biases the core with cislane_bias and draws the DAC's
       half-scale current.
     - ``benches/buffer.sp`` (row buffer_sfdr of
       ``signoff/cislane_buffer.toml``)
   * - R7
     - The step row reads code 31 16 to 22 ns after a jump of up to 31 codes,
       and 0.13 mV of self-heating tail is left at the MSB read.
     - moderate
     - Search from blank fuses, the step read where no tail is left, waits
       set from the DAC step bench.
     - ``cislane/trim_bench.py`` (row trim_step), ``benches/dacstep.sp`` (row
       dac_settling)
   * - R8
     - amplitude_mv printed an RMS value, the datasheet described the first
       comparator as a StrongARM, and cpu_budget quoted an older run.
     - moderate
     - Peak amplitude printed as amplitude_peak_mv, each cell described as
       built, the last run quoted.
     - ``tests/test_spectrum.py`` (known answer that catches the square root
       of 2), ``doc/datasheet.rst``
   * - R9
     - ``make test`` stopped on a fresh machine with no pytest.
     - moderate
     - ``make test`` installs ``requirements.txt`` itself.
     - ``Makefile``, ``.ci/run`` (calls ``make test`` with no install step of
       its own for Python packages)
   * - R10
     - The replica cancels half of the follower's collector current swing,
       because about 290 fF beyond Cs hang on the output node.
     - moderate
     - Cr sized for the output node's whole capacitance.
     - ``benches/replica.sp`` (swing with the replica joined and open, row
       replica_hd3)

The model, the controller's flow and a reading of the comparator's enable
path added the findings M1, L1 and C1, given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Both passes end on the floor of their own target, so with a small
       comparator offset the two codes are equal and the rounded mean leaves
       up to a whole step (0.37 mV at tt), not the half step of the budget.
     - budget
     - None in the design. The model's trim search follows the controller,
       so its trimmed-offset distribution carries the whole-step term.
     - ``cislane/model.py``, ``doc/records.md``,
       ``doc/notes/trim-quantization-model.md``
   * - L1
     - At the slow Liberty corner the routed controller puts trim at the lane
       0.90 ns after the clk edge, about 0.1 ns before the sampling edge on
       which bits 1 and 0 were decided. The trim bench drives trim through
       10 ps bridges and cannot show it.
     - serious
     - trial and test registered, trim from a small select module, and one
       wait cycle for bits 1 and 0, so every trial has at least a whole cycle
       after its change.
     - ``flow/run.sh`` (row flow_slack with a 1 ns output delay on trim),
       ``tests/logic/cislane_trim_tb.sv`` (row logic_bench),
       ``benches/dacstep.sp`` (row dac_settling at the new waits)
   * - C1
     - The comparator's 200u tail switch takes its gate from a latch node of
       the enable level shifter with a 0.5u pull-up, and the inverter after
       that latch drives nothing.
     - moderate
     - An inverter driving the tail switch was built and run, and taken out
       again because its devices redraw the samples and one new draw had no
       operating point in the search deck. Open.
     - ``doc/notes/comparator-tail-driver.md``, row comp_tail_driver in
       ``signoff/pending``

The review of the drawn core and the trim chain, and a reading of the changed
plan, added the findings below on the follower's headroom, the layout and the
start-up and trim rows. Their fixes and covering files are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The follower's open-replica HD3 of -91.1 dBc is two terms of about
       -72 dBc cancelling, M1 runs below saturation at every corner and Q2's
       VCE falls to 0.26 V at the trough.
     - serious
     - The second term found with runs: the trim DAC's nonlinear current on
       the output node, then Q2's VBE against the replica current. M1
       saturated at every corner by a vb2 that follows its VDSsat.
     - ``cislane/follower_bench.py`` and ``benches/follower_whole.sp``
       (``make follower``), ``benches/replica.sp`` (row replica_hd3),
       ``benches/lane.sp`` (rows m1_saturation, q2_headroom, sfdr)
   * - R12
     - The Q2 row, the M3 pair and the M1 centroids of the drawn core are not
       common-centroid.
     - moderate
     - Q2 interleaved between end dummies, sink rows mirrored.
     - ``tests/test_layout_centroid.py``, LVS of
       ``signoff/cislane_buffer.toml``
   * - R16
     - Row startup_current divides the Rc drop by a fixed 40 ohm.
     - minor
     - The current is read from copies of Rc at the corner.
     - ``benches/startup.sp`` (row startup_current)
   * - R17
     - The trim step is PTAT by design, and its window spans five
       temperatures.
     - analysis
     - Step measured again with M1 saturated. offset_corner covers the drift.
     - ``cislane/trim_bench.py`` (rows trim_step, offset_corner)
   * - R18
     - The cold troughs cannot hold a fixed M1 margin and Q2's VCE together.
     - serious
     - vb2 from a VGS difference of two M1-sized devices, so Ve2 follows
       M1's VDSsat, and Q2 as eight units a side.
     - ``benches/lane.sp`` (rows m1_saturation, q2_headroom),
       ``doc/notes/follower-headroom.md``
   * - R19
     - A much wider M1 shunts the replica current through its drain
       capacitance.
     - serious
     - M1 kept at 600 um a side; its margin comes from vb2.
     - ``benches/replica.sp`` (q2_share, q2_phase_deg)
   * - R22
     - A saturated M1 carries its whole mirror ratio, which takes the
       follower current over 5 mA at fast_hot.
     - moderate
     - The vbn mirror set from 20 to 16 units, so M1 carries about 2.1 mA
       at tt.
     - ``benches/startup.sp`` (row startup_current), ``benches/lane.sp``
       (row power)
   * - M2
     - A 20 ps lane step left SFDR unconverged and hid a 3.25 dB model miss.
     - moderate
     - 2 ps step, checked at 1 ps in sign-off. The model gains the DAC
       current and the cascode's collector path.
     - ``benches/lane.sp`` (goal lane_step_error_db)

2 Status
--------

The clean-clone sign-off run of commit 70cdc8f (buffer core extracted, other
cells from their schematics), whose figures equal those of the run of commit
2b88519, and the runs named in the rows gave the following status for the
tests of each finding.

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - D1
     - Open. The rebuilt comparator's offset sigma is 1.70 mV against 1.4 mV,
       but no pass clamps in any sample at any corner. The logic bench's
       stuck cases assert clamp (row logic_bench).
   * - D2
     - Reported: pre-trim sigma 2.29 mV at tt over 10 seeds.
   * - D3
     - Partly met. The settling at the controller's waits is 0.0715 mV at tt,
       and the logic bench checks the rounded mean for every parity of the
       two pass codes, although the rounding bounds the quantization at a
       whole step, not half (M1). The step across the major carry spreads
       from 0.249 to 0.604 mV over the corners, 19 of 50 samples outside
       (R17).
   * - D4
     - Met: every sample of the rebuilt comparator decides in 0.452 to
       0.679 ns at ss, 27 C, 1.2 V. The samples without an operating point in
       the run of e8c91ec were redrawn by the bias cell's new devices, and
       the cause of those failures was not found.
   * - D5
     - Met: 1.61 V in the lane (fast_cold), 1.26 V at power-up.
   * - D6
     - Met: start-up branch at 4.4e-8 % of the core current at most, and the
       planted fault fails row startup.
   * - D7
     - Met in the model: over 10 000 draws with decision noise the trimmed
       offset has a sigma of 0.235 mV and none exceeds 1.0 mV (``make
       records`` at commit 310aa1c).
   * - D8
     - Open. Row cpu_budget in ``signoff/pending`` gives the run time.
   * - D9
     - Replaced by R10. The replica bench resolves the figure, and with the
       replica sized for the whole output node it reads -20.0 dB.
   * - S1
     - Met: 0.76 to 1.35 us over both orders and the fast ramp at every
       corner.
   * - R1
     - Met. The first comparator's error is recorded decision by decision.
       In the rebuilt comparator a first decision taken while the
       preamplifier's bias still settled was found the same way and fixed
       (``doc/notes/trim-ff-sample-6.md``). Every one of the 50 samples trims
       to 0.36 mV or less and leaves at most 0.56 mV at its corner, and
       comp_kick is met (at most 0.021 mV), while comp_offset stays open
       (D1).
   * - R2
     - Met: the comparator bench holds its inputs with the lane's sampler and
       clock generator on floating held nodes.
   * - R3
     - Met: row lv_voltage_startup at 1.26 V in both ramp orders with the new
       comparator.
   * - R4
     - Met in the design: clkc comes 0.77 to 1.01 ns after the sampling edge
       at 27 C, and cmp is read one cycle later.
   * - R5
     - Open. Row cpu_budget in ``signoff/pending``.
   * - R6
     - Met: bench buffer biases the core from cislane_bias and draws the
       DAC's current (row buffer_sfdr).
   * - R7
     - Partly met. The step is read from each code's operating point, the
       search starts from blank fuses and row dac_settling is met. Row
       trim_step is open over the corners (D3, R17).
   * - R8
     - Met: amplitude_peak_mv, a known-answer test against the RMS value, and
       each cell described as built.
   * - R9
     - Met: ``make test`` installs ``requirements.txt``.
   * - R10
     - Met as asked, with a finding against its premise. Cr is eight 100 fF
       units and cancels the swing (0.015 mA joined against 0.93 mA open at
       tt), but the follower's HD3 is worse joined than open, because the
       trim DAC's current on the output node sets it (R11).
   * - M1
     - Recorded. The model's trim search carries the whole-step quantization
       (+0.092 mV mean, 0.368 mV largest at tt without other terms), and the
       trim bench's offsets after trim include it.
   * - L1
     - Met in the design: trim reaches the pin 0.9 ns after the clk edge at
       the slow corner (row flow_slack +0.034 ns), and bits 1 and 0 wait one
       cycle, so every trial has at least 2 ns after trim arrives.
   * - C1
     - Open (row comp_tail_driver in ``signoff/pending``).
   * - R11
     - Met for M1 and found for HD3. M1 is saturated over the whole cycle at
       every corner (row m1_saturation, +0.013 V at slow_hot to +0.046 V) and
       Q2 keeps 0.140 to 0.210 V at the trough (q2_headroom). The second term
       is the trim DAC's nonlinear current on the output node (the joined HD3
       moves from -71.0 to -78.5 dBc at tt with the DAC held off the
       outputs) and then Q2's VBE against the replica current
       (``doc/notes/follower-second-term.md``). Saturating M1 cost the lane
       up to 2.7 dB of SFDR at tt and the slow corners
       (``doc/notes/follower-headroom.md``), and replica_hd3 stays open at
       -17.2 dB.
   * - R12
     - Met: Q1, Q2, M1, M3, Cr and Cs of the two sides share their centroids
       to 0.000 um, and LVS matches 130 devices.
   * - R16
     - Met: startup_current reads 2.22 to 4.86 mA at the corners' Rc.
   * - R17
     - Measured again with M1 saturated: 0.249 to 0.604 mV, 19 of 50 samples
       outside, because the lower follower current made the step larger.
       Row trim_step stays in ``signoff/pending`` with its three recorded
       designs, and offset_corner (at most 0.56 mV) covers the drift.
   * - R18
     - Met in the design: Ve2 follows M1's VDSsat from 0.17 V at slow_cold to
       0.26 V at fast_hot, M1 keeps at least 0.013 V over the cycle and Q2's
       VCE is 0.11 to 0.17 V inside the device by estimate.
   * - R19
     - Met for M1's width (600 um a side, unchanged). The Q2 emitter node
       carries an estimated 0.52 pF with eight Q2 units, and 96% of the
       replica current reaches the output, 4.0 degrees late (q2_share,
       q2_phase_deg of the replica bench).
   * - R22
     - Met: the vbn mirror is 16 units, M1 carries 2.09 mA at tt, power is
       13.5 mW and startup_current is 4.86 mA at fast_hot.
