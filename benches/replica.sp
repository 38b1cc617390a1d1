* replica: follower HD3 with the replica joined and left open
* ============================================================================
* replica.sp      Buffer linearity, replica against no replica
* ============================================================================

* 10 Gohm from every node lets the operating point converge at this reltol
* with the sampling capacitors drawn as four units each, and at slow_cold.
.option method=gear reltol=1e-6 rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and input tone, 50 ohm per side
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
.param fin = 960.9375e6 input_cm = 1.4 vppd = 0.8
vsigp sigp 0 dc {input_cm} sin({input_cm}  {vppd / 4} {fin})
vsign sign 0 dc {input_cm} sin({input_cm} {-vppd / 4} {fin})
rsrcp sigp inp 50
rsrcn sign inn 50

* replica plates: joined to the inputs, or left open by 1 Tohm
.param replica_r = 1m
rrepp inp repp {replica_r}
rrepn inn repn {replica_r}

* ----------------------------------------------------------------------------
* Clock running for the drive, then held high with the bootstrap charge
* ----------------------------------------------------------------------------

.param clock_low = 0 keep_p = 0 keep_n = 0 keep_r = 1e12 code = 32
vclk  clks 0 pulse({clock_low} {vdd} 0 20p 20p 980p 2n)
rclk  clks clk 50
vtest test 0 0
vswap swap 0 0
vt5   trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vt4   trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt3   trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2   trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1   trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0   trim0 0 {vdd * (code - 2 * floor(code / 2))}
vkeepp xsamp.bootp_top keepp {keep_p}
rkeepp keepp xsamp.bootp_bot {keep_r}
vkeepn xsamp.bootn_top keepn {keep_n}
rkeepn keepn xsamp.bootn_bot {keep_r}

* ----------------------------------------------------------------------------
* Lane blocks, wired as in the lane but with the replica plates apart
* ----------------------------------------------------------------------------

xbuf  inp inn repp repn outp outn holdp holdn vbn vb2 vcca 0 cislane_buffer
xsamp outp outn holdp holdn trk trkb vdd 0 cislane_sampler
xclk  clk test trk trkb clkc vdd 0 cislane_clkgen
xcomp holdp holdn clkc test swap cmp icomp vcca vdd 0 cislane_comp
xdac  trim0 trim1 trim2 trim3 trim4 trim5 outp outn idac vdd 0 cislane_trimdac
xbias vbn vb2 idac icomp vcca 0 cislane_bias

* the lane's loads outside the drawn core: sampler wires and the ADC core
cwoutp outp 0 5f
cwoutn outn 0 5f
cwholdp holdp 0 28f
cwholdn holdn 0 28f

.control
save v(xsamp.bootp_top) v(xsamp.bootp_bot) v(xsamp.bootn_top) v(xsamp.bootn_bot) v(vdd)
tran 5p 10n
let boot_p_wave = v(xsamp.bootp_top) - v(xsamp.bootp_bot)
meas tran boot_p find boot_p_wave at=8.5n
let boot_n_wave = v(xsamp.bootn_top) - v(xsamp.bootn_bot)
meas tran boot_n find boot_n_wave at=8.5n
let supply = v(vdd)
let vdd_now = supply[0]
alterparam clock_low = $&vdd_now
alterparam keep_p = $&boot_p
alterparam keep_n = $&boot_n
alterparam keep_r = 100

* Q2 and replica units of side p
* Signoff renumbers the extracted devices, so the unit names are read from
* the simulated netlist at run time; the post script checks the list.
shell PYTHONPATH=$ROOT python3 -m cislane.post_replica units cells.spice replica_units.ngs
source replica_units.ngs

* joined, 0.8 Vppd, code 32
reset
save v(outp) v(outn) v(xbuf.colp) $q2_units $cr_forward $cr_backward
tran 5p 41.625n
let follower = v(outp) - v(outn)
let collector = v(xbuf.colp)
let q2_current = 0 * collector
foreach unit $q2_units
  let q2_current = q2_current + $unit
end
let replica_current = 0 * collector
foreach unit $cr_forward
  let replica_current = replica_current + $unit
end
foreach unit $cr_backward
  let replica_current = replica_current - $unit
end
wrdata replica_on.txt follower collector q2_current replica_current

* open, 0.8 Vppd
alterparam replica_r = 1e12
reset
save v(outp) v(outn) v(xbuf.colp)
tran 5p 41.625n
let follower = v(outp) - v(outn)
let collector = v(xbuf.colp)
wrdata replica_open.txt follower collector

* open, 0.4 Vppd
alterparam vppd = 0.4
reset
save v(outp) v(outn)
tran 5p 41.625n
let follower = v(outp) - v(outn)
wrdata replica_open_0v4.txt follower

* joined, 0.4 Vppd
alterparam replica_r = 1m
reset
save v(outp) v(outn)
tran 5p 41.625n
let follower = v(outp) - v(outn)
wrdata replica_on_0v4.txt follower

* joined, 0.8 Vppd, trim codes 0 and 63
alterparam vppd = 0.8
alterparam code = 0
reset
save v(outp) v(outn)
tran 5p 41.625n
let follower = v(outp) - v(outn)
wrdata replica_code0.txt follower

alterparam code = 63
reset
save v(outp) v(outn)
tran 5p 41.625n
let follower = v(outp) - v(outn)
wrdata replica_code63.txt follower
.endc
.end
