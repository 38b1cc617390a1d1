Cislane bias start-up
* ---------------------------------------------------------------------------
* startup.sp    Lane bias start-up in both ramp orders
* ---------------------------------------------------------------------------

.include $ROOT/spice/cislane.spice

* ===========================================================================
* Follower and bias geometry
* ===========================================================================

* These follow cislane_buffer (Rc, M1 and M3 per side), cislane_bias (Rcore,
* Rstart, the vbn diode MNvbn, MPvbn and MPdac over MP2) and cislane_trimdac
* (63 unit sources over the reference MN2).
.param rc_w        = 10u
.param rc_l        = 1.6u
.param rcore_w     = 1u
.param rcore_l     = 22.8u
.param rstart_w    = 0.5u
.param rstart_l    = 38u
.param m1_w        = 600u
.param m3_w        = 120u
.param vbn_diode_w = 20u
.param vbn_mirror  = 4
.param dac_units   = 63
.param dac_unit_w  = 12u
.param dac_ref_w   = 10.76u
.param dac_mirror  = 0.75

* The sinks' and half the DAC's share of the core current, per side
.csparam follower_per_core = {(m1_w + m3_w) / vbn_diode_w * vbn_mirror + dac_units / 2 * dac_unit_w / dac_ref_w * dac_mirror}

* ===========================================================================
* Supplies and ramps
* ===========================================================================

* Each slow ramp moves its rail by at most 0.38 V/us. Displacement current
* through the PMOS drains into ngate (about 15 nA) then lifts ngate by under
* 10 mV across Rhold, far below the level where the core's loop gain reaches
* one, so the core can't start without Mstart. The ramp is kept this short
* because its last 10% counts towards time_us.
.param ramp_slow = 5u
.param ramp_fast = 1u
.param fast      = 0

.param vcca_start = {fast ? 0.1u : (vcca_first ? 0 : ramp_slow)}
.param vcca_ramp  = {fast ? ramp_fast : ramp_slow}
.param vdd_start  = {vcca_first ? ramp_slow : 0}
.param vdd_begin  = {fast ? vdd : 0}

vvcca vccan 0 pulse(0 {vcca} {vcca_start} {vcca_ramp} 1u 1 2)
vvdd  vddn  0 pulse({vdd_begin} {vdd} {vdd_start} {ramp_slow} 1u 1 2)

* ===========================================================================
* Inputs, controls and loads
* ===========================================================================

* The input common mode comes up with VCCA, as from a driver on the same
* rail, to avoid forward-biasing the follower collectors while VCCA is low.
vin   insrc 0 pulse(0 1.4 {vcca_start} {vcca_ramp} 1u 1 2)
rinp  insrc inp 50
rinn  insrc inn 50

vclk  clk   0 0
vtest test  0 0
vswap swap  0 0
vt0   trim0 0 0
vt1   trim1 0 0
vt2   trim2 0 0
vt3   trim3 0 0
vt4   trim4 0 0
vt5   trim5 vddn 0

choldp holdp 0 20f
choldn holdn 0 20f

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vccan vddn 0 cislane

* ===========================================================================
* Resistor copies at the corner
* ===========================================================================

* Copies of Rc, Rcore and Rstart held at the lane's node voltages through
* ideal sources carry the lane resistors' currents at the corner's sheet
* resistance and temperature, and load nothing in the lane.
erc_p_top    rc_p_top    0 vccan                  0 1
erc_p_bottom rc_p_bottom 0 xlane.xbuf.colp        0 1
erc_n_bottom rc_n_bottom 0 xlane.xbuf.coln        0 1
ercore_top   rcore_top   0 xlane.xbias.nsource    0 1
erstart_top  rstart_top  0 xlane.xbias.start_source 0 1
erstart_bottom rstart_bottom 0 xlane.xbias.ngate  0 1
virc_p    rc_p_top   rc_p_sense  0
virc_n    rc_p_top   rc_n_sense  0
vircore   rcore_top  rcore_sense 0
virstart  rstart_top rstart_sense 0
xrc_p_copy   rc_p_sense   rc_p_bottom   0 rppd w={rc_w}     l={rc_l}     b=0
xrc_n_copy   rc_n_sense   rc_n_bottom   0 rppd w={rc_w}     l={rc_l}     b=0
xrcore_copy  rcore_sense  0             0 rppd w={rcore_w}  l={rcore_l}  b=0
xrstart_copy rstart_sense rstart_bottom 0 rppd w={rstart_w} l={rstart_l} b=0

* Both cases start with VCCA at 0 V, where the operating point is the bias
* core's zero-current state. An .ic on the core nodes is not used, because
* the npn13G2 self-heating nodes then fail the first operating point.

* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save all

* Slow ramps end at 10 us, and the fast case settles within 5 us.
let stop_times  = vector(2)
let stop_times[0] = 15u
let stop_times[1] = 6u

let time_worst  = 0
let start_worst = 0
let follower    = 0
let case_index  = 0

while case_index < 2
  if case_index = 1
    alterparam fast = 1
    reset
  end
  let stop_time = stop_times[case_index]
  tran 5n $&stop_time 0 10n
  if case_index = 0
    write startup_slow.raw
  else
    write startup_fast.raw
  end

  * Final values
  let last    = length(time) - 1
  let drop_p  = v(vccan) - v(xlane.xbuf.colp)
  let drop_n  = v(vccan) - v(xlane.xbuf.coln)
  let final_p = drop_p[last]
  let final_n = drop_n[last]
  let current_p     = i(virc_p)[last]
  let current_n     = i(virc_n)[last]
  let current_core  = i(vircore)[last]
  let current_start = i(virstart)[last]

  * Later rail at 90%
  let vcca_90 = 0.9 * v(vccan)[last]
  let vdd_90  = 0.9 * v(vddn)[last]
  let t_vcca  = vecmin(time + (v(vccan) lt vcca_90))
  let t_vdd   = vecmin(time + (v(vddn) lt vdd_90))
  let t_ready = t_vcca
  if t_vdd > t_vcca
    let t_ready = t_vdd
  end

  * Follower current within 1% from here on
  let outside_p = abs(drop_p - final_p) gt 0.01 * abs(final_p)
  let outside_n = abs(drop_n - final_n) gt 0.01 * abs(final_n)
  let t_settle  = vecmax(time * (outside_p | outside_n))
  let time_case = (t_settle - t_ready) / 1u
  if time_case < 0
    let time_case = 0
  end

  * A follower current more than 20% off its share of the core current
  * means the bias never reached its operating point.
  let expected = current_core * follower_per_core + 1e-6
  let ratio_p  = current_p / expected
  let ratio_n  = current_n / expected
  if ratio_p < 0.8 | ratio_p > 1.2 | ratio_n < 0.8 | ratio_n > 1.2
    let time_case = 1000
  end
  echo "case $&case_index: drop $&final_p V, $&ratio_p of expected, settled in $&time_case us"

  let start_pct = 100 * abs(current_start) / (abs(current_core) + 1e-15)
  if time_case > time_worst
    let time_worst = time_case
  end
  if start_pct > start_worst
    let start_worst = start_pct
  end
  if case_index = 0
    let follower = 1000 * (current_p + current_n) / 2
  end
  let case_index = case_index + 1
end

echo "time_us = $&time_worst"
echo "startup_branch_pct = $&start_worst"
echo "follower_ma = $&follower"
.endc

.end
