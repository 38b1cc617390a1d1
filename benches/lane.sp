* lane: mission mode at 960.9375 MHz, 64 held samples
* ============================================================================
* lane.sp      Lane bench, mission mode, coherent tone
* ============================================================================

.include $ROOT/spice/cislane.spice

* ----------------------------------------------------------------------------
* Follower sink M1, one side of cislane_buffer
* ----------------------------------------------------------------------------

* These follow the cell, in which M1 is 15 units of 40u/0.5u with 10 fingers.
.param m1_w  = 600u
.param m1_l  = 0.5u
.param m1_ng = 150

* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN.
.option method=gear reltol=1e-4 rshunt=1e12

* Largest transient step, read by the control section from vmax_step. Row
* sfdr_halved_step reruns the bench with step_divider = 2, and goal
* lane_step_error_db holds the two SFDR figures within 0.1 dB.
.param max_step     = 2p
.param step_divider = 1
vmax_step step_ref 0 {max_step / step_divider}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Input: 0.8 Vppd at 1.4 V from 50 ohm per side
* ----------------------------------------------------------------------------

.param fin = 960.9375e6
vsigp sigp 0 dc 1.4 sin(1.4  0.2 {fin})
vsign sign 0 dc 1.4 sin(1.4 -0.2 {fin})
rsrcp sigp inp 50
rsrcn sign inn 50

* ----------------------------------------------------------------------------
* Clock and control: 500 MHz, 20 ps edges from 50 ohm
* ----------------------------------------------------------------------------

vclk  clks 0 pulse(0 {vdd} 0 20p 20p 980p 2n)
rclk  clks clk 50
vtest test 0 0
vswap swap 0 0
vt5   trim5 0 {vdd}
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

* ----------------------------------------------------------------------------
* Lane and ADC core load
* ----------------------------------------------------------------------------

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

* ----------------------------------------------------------------------------
* Copies of M1 for its saturation voltage
* ----------------------------------------------------------------------------

* The extracted M1 is renamed in sign-off, so its VDSsat is read from copies
* whose gate and drain follow vbn and emitp, emitn through ideal sources.
evbn_copy   m1_gate  0 xlane.vbn        0 1
eemitp_copy m1p_drain 0 xlane.xbuf.emitp 0 1
eemitn_copy m1n_drain 0 xlane.xbuf.emitn 0 1
xm1p_copy m1p_drain m1_gate 0 0 sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng}
xm1n_copy m1n_drain m1_gate 0 0 sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng}

.control
save v(holdp) v(holdn) v(vcca) v(vdd) i(vvcca) i(vvdd) v(xlane.xbuf.colp) v(xlane.xbuf.coln) v(xlane.outp) v(xlane.outn) v(xlane.xbuf.emitp) v(xlane.xbuf.emitn) v(xlane.xsamp.gatep) v(xlane.xsamp.gaten) v(xlane.xsamp.bootp_top) v(xlane.xsamp.bootp_bot) v(xlane.xsamp.bootp_ctl) v(xlane.xsamp.bootp_mid) v(xlane.xsamp.bootn_top) v(xlane.xsamp.bootn_bot) v(xlane.xsamp.bootn_ctl) v(xlane.xsamp.bootn_mid) v(xlane.trk) v(xlane.trkb) v(inp) v(inn) @n.xm1p_copy.nsg13_lv_nmos[vdss] @n.xm1n_copy.nsg13_lv_nmos[vdss] @n.xm1p_copy.nsg13_lv_nmos[ids] @n.xm1n_copy.nsg13_lv_nmos[ids]
let max_step = @vmax_step[dc]
let max_step_ps = 1e12 * max_step
echo "max_step_ps = $&max_step_ps"
tran $&max_step 148n

* held record for the post script
let held = v(holdp) - v(holdn)
wrdata held.txt held

* sampler node voltages for the lv device check
write lane_nodes.raw v(holdp) v(holdn) v(vdd) v(xlane.outp) v(xlane.outn) v(xlane.xsamp.gatep) v(xlane.xsamp.gaten) v(xlane.xsamp.bootp_top) v(xlane.xsamp.bootp_bot) v(xlane.xsamp.bootp_ctl) v(xlane.xsamp.bootp_mid) v(xlane.xsamp.bootn_top) v(xlane.xsamp.bootn_bot) v(xlane.xsamp.bootn_ctl) v(xlane.xsamp.bootn_mid) v(xlane.trk) v(xlane.trkb)

* largest VCE of Q1 and Q2
let vce1p = v(xlane.xbuf.colp) - v(xlane.outp)
let vce1n = v(xlane.xbuf.coln) - v(xlane.outn)
let vce2p = v(xlane.outp) - v(xlane.xbuf.emitp)
let vce2n = v(xlane.outn) - v(xlane.xbuf.emitn)
meas tran vce1p_max max vce1p from=4n to=148n
meas tran vce1n_max max vce1n from=4n to=148n
meas tran vce2p_max max vce2p from=4n to=148n
meas tran vce2n_max max vce2n from=4n to=148n
let vce_max_v = vce1p_max
if vce1n_max > vce_max_v
  let vce_max_v = vce1n_max
end
if vce2p_max > vce_max_v
  let vce_max_v = vce2p_max
end
if vce2n_max > vce_max_v
  let vce_max_v = vce2n_max
end
echo "vce_max_v = $&vce_max_v"

* least VCE of Q2 over the held window
meas tran q2p_vce_min_v min vce2p from=20n to=148n
meas tran q2n_vce_min_v min vce2n from=20n to=148n
let q2_vce_min_v = q2p_vce_min_v
if q2n_vce_min_v < q2_vce_min_v
  let q2_vce_min_v = q2n_vce_min_v
end
echo "q2_vce_min_v = $&q2_vce_min_v"

* least VDS less VDSsat of M1 over the held window
let m1p_vdss   = @n.xm1p_copy.nsg13_lv_nmos[vdss]
let m1n_vdss   = @n.xm1n_copy.nsg13_lv_nmos[vdss]
let m1p_margin = v(xlane.xbuf.emitp) - m1p_vdss
let m1n_margin = v(xlane.xbuf.emitn) - m1n_vdss
meas tran m1p_margin_min_v min m1p_margin from=20n to=148n
meas tran m1n_margin_min_v min m1n_margin from=20n to=148n
let m1_margin_min_v = m1p_margin_min_v
if m1n_margin_min_v < m1_margin_min_v
  let m1_margin_min_v = m1n_margin_min_v
end
echo "m1_margin_min_v = $&m1_margin_min_v"

* follower stack, side p
let emit_rest_v    = v(xlane.xbuf.emitp)[0]
let m1_vdss_rest_v = m1p_vdss[0]
let m1_rest_ma     = 1e3 * @n.xm1p_copy.nsg13_lv_nmos[ids][0]
let q1p_vcb        = v(xlane.xbuf.colp) - v(inp)
let m1p_ma         = 1e3 * @n.xm1p_copy.nsg13_lv_nmos[ids]
meas tran out_trough_v min v(xlane.outp) from=20n to=148n
meas tran out_crest_v  max v(xlane.outp) from=20n to=148n
meas tran emit_dip_v   min v(xlane.xbuf.emitp) from=20n to=148n
meas tran emit_dip_time min_at v(xlane.xbuf.emitp) from=20n to=148n
meas tran m1_dip_vdss_v find m1p_vdss at=emit_dip_time
meas tran q2_trough_time min_at vce2p from=20n to=148n
meas tran q2_trough_ma find m1p_ma at=q2_trough_time
meas tran q1_vcb_min_v min q1p_vcb from=20n to=148n
echo "emit_rest_v = $&emit_rest_v"
echo "m1_vdss_rest_v = $&m1_vdss_rest_v"
echo "m1_rest_ma = $&m1_rest_ma"

* power over the held window
let supply_power = -(i(vvcca) * v(vcca) + i(vvdd) * v(vdd))
meas tran power_w avg supply_power from=20n to=148n
let power_mw = 1e3 * power_w
meas tran vcca_a avg i(vvcca) from=20n to=148n
meas tran vdd_a  avg i(vvdd)  from=20n to=148n
let vcca_ma = -1e3 * vcca_a
let vdd_ma  = -1e3 * vdd_a
echo "vcca_ma = $&vcca_ma"
echo "vdd_ma = $&vdd_ma"
echo "power_mw = $&power_mw"
.endc
.end
