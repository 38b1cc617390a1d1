* follower_whole: follower HD3 of the whole core with its parts made ideal
* ============================================================================
* follower_whole.sp      Whole core, DAC or source made ideal
* ============================================================================

* 10 Gohm from every node lets the operating point converge at this reltol
* with the sampling capacitors drawn as four units each, and at slow_cold.
.option method=gear reltol=1e-6 rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and input tone, 50 ohm per side
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
.param fin = 960.9375e6 input_cm = 1.4 vppd = 0.8 source_ohm = 50
vsigp sigp 0 dc {input_cm} sin({input_cm}  {vppd / 4} {fin})
vsign sign 0 dc {input_cm} sin({input_cm} {-vppd / 4} {fin})
rsrcp sigp inp {source_ohm}
rsrcn sign inn {source_ohm}

* replica plates joined to the inputs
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
vt5   trim5 0 {dac_supply * (floor(code / 32) - 2 * floor(code / 64))}
vt4   trim4 0 {dac_supply * (floor(code / 16) - 2 * floor(code / 32))}
vt3   trim3 0 {dac_supply * (floor(code / 8) - 2 * floor(code / 16))}
vt2   trim2 0 {dac_supply * (floor(code / 4) - 2 * floor(code / 8))}
vt1   trim1 0 {dac_supply * (floor(code / 2) - 2 * floor(code / 4))}
vt0   trim0 0 {dac_supply * (code - 2 * floor(code / 2))}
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
xdac  trim0 trim1 trim2 trim3 trim4 trim5 dacp dacn idac dacsupply 0 cislane_trimdac
xbias vbn vb2 idac icomp vcca 0 cislane_bias

* the lane's loads outside the drawn core: sampler wires and the ADC core
* DAC on the outputs, or held at their DC voltage with its DC current drawn
* from the outputs by ideal sinks; its own supply sets its switches' gate drive
.param dac_supply = {vdd}
vdacsupply dacsupply 0 {dac_supply}
.param dac_ideal = 0 dac_p_a = 0 dac_n_a = 0 out_p_v = 0.5 out_n_v = 0.5
vdacp dacjoinp dacp 0
vdacn dacjoinn dacn 0
rdacp outp dacjoinp {dac_ideal ? 1e12 : 1m}
rdacn outn dacjoinn {dac_ideal ? 1e12 : 1m}
rdacholdp dacholdp dacjoinp {dac_ideal ? 1m : 1e12}
rdacholdn dacholdn dacjoinn {dac_ideal ? 1m : 1e12}
vdacholdp dacholdp 0 {out_p_v}
vdacholdn dacholdn 0 {out_n_v}
idacp outp 0 {dac_ideal ? dac_p_a : 0}
idacn outn 0 {dac_ideal ? dac_n_a : 0}

cwoutp outp 0 5f
cwoutn outn 0 5f
cwholdp holdp 0 28f
cwholdn holdn 0 28f

.control
save v(xsamp.bootp_top) v(xsamp.bootp_bot) v(xsamp.bootn_top) v(xsamp.bootn_bot) v(vdd) v(outp) v(outn) vdacp#branch vdacn#branch
tran 5p 10n
let boot_p_wave = v(xsamp.bootp_top) - v(xsamp.bootp_bot)
meas tran boot_p find boot_p_wave at=8.5n
let boot_n_wave = v(xsamp.bootn_top) - v(xsamp.bootn_bot)
meas tran boot_n find boot_n_wave at=8.5n
meas tran dac_p find vdacp#branch at=0
meas tran dac_n find vdacn#branch at=0
meas tran out_p find v(outp) at=0
meas tran out_n find v(outn) at=0
let supply = v(vdd)
let vdd_now = supply[0]
alterparam clock_low = $&vdd_now
alterparam keep_p = $&boot_p
alterparam keep_n = $&boot_n
alterparam keep_r = 100
alterparam dac_p_a = $&dac_p
alterparam dac_n_a = $&dac_n
alterparam out_p_v = $&out_p
alterparam out_n_v = $&out_n

reset
save v(outp) v(outn) v(inp) v(inn) vdacp#branch vdacn#branch
tran 5p 41.625n
let follower = v(outp) - v(outn)
let input = v(inp) - v(inn)
let dac = vdacp#branch - vdacn#branch
wrdata whole.txt follower input dac
.endc
.end
