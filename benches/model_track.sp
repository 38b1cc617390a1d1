* model track: follower, replica residual, switch, gain and noise, switch on
* ============================================================================
* model_track.sp      Model block runs of the lane in track
* ============================================================================

.include header.spice
.include cells.spice
.include lane.spice
* 1 Tohm from every node lets the operating point converge at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and input, 50 ohm per side
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
vcm   cm   0 1.4
vsigp sigp cm dc 0 ac  0.5
vsign sign cm dc 0 ac -0.5
rsrcp sigp inp 50
rsrcn sign inn 50

* ----------------------------------------------------------------------------
* Clock running for the bootstrap drive, then held high
* ----------------------------------------------------------------------------

.param clock_low = 0
vclk  clks 0 pulse({clock_low} {vdd} 0 20p 20p 980p 2n)
rclk  clks clk 50
vtest test 0 0
vswap swap 0 0
vt5   trim5 0 {vdd}
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

* A DC solution can't hold the charge of a bootstrap capacitor, so a source
* with a series resistor holds the voltage measured in the transient.
.param keep_p = 0 keep_n = 0 keep_r = 1e12
vkeepp xlane.xsamp.bootp_top keepp {keep_p}
rkeepp keepp xlane.xsamp.bootp_bot {keep_r}
vkeepn xlane.xsamp.bootn_top keepn {keep_n}
rkeepn keepn xlane.xsamp.bootn_bot {keep_r}

* ----------------------------------------------------------------------------
* Lane and ADC core load
* ----------------------------------------------------------------------------

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------

* extra load on the p follower, current into the p replica emitter, a
* current through the p replica cascode from collector to emitter, and a
* test current through each switch
ixp  xlane.outp 0 dc 0
ixe  0 xlane.xbuf.emitp dc 0
ixq  xlane.outp xlane.xbuf.emitp dc 0 ac 0
itp  holdp 0 dc 0
itn  holdn 0 dc 0

* Each follower output is forced to follow its own input less the measured
* VBE, so the follower carries no signal current and the current of the
* forcing source is what the rest of the output node draws. The path is
* 1 Tohm until the VBE is known.
.param vbe_p = 0 vbe_n = 0 force_r = 1e12
eforcep fcp 0 inp 0 1
voffp   fcp fop dc {vbe_p}
vmeterp fop fmp 0
rforcep fmp xlane.outp {force_r}
eforcen fcn 0 inn 0 1
voffn   fcn fon dc {vbe_n}
vmetern fon fmn 0
rforcen fmn xlane.outn {force_r}

btemp tsense 0 v = temper

.control
save v(xlane.xsamp.bootp_top) v(xlane.xsamp.bootp_bot) v(xlane.xsamp.bootn_top) v(xlane.xsamp.bootn_bot) v(vdd)
tran 5p 10n
let boot_p_wave = v(xlane.xsamp.bootp_top) - v(xlane.xsamp.bootp_bot)
meas tran boot_p find boot_p_wave at=8.5n
let boot_n_wave = v(xlane.xsamp.bootn_top) - v(xlane.xsamp.bootn_bot)
meas tran boot_n find boot_n_wave at=8.5n
let supply = v(vdd)
let vdd_now = supply[0]
set vdd_value = $&vdd_now
alterparam clock_low = $vdd_value
alterparam keep_p = $&boot_p
alterparam keep_n = $&boot_n
alterparam keep_r = 100
reset

* operating point in track
save all
op
let temp_c = v(tsense)
let vin_p = v(inp)
let vout_p = v(xlane.outp)
let vhold_p = v(holdp)
let vbe_p_now = v(inp) - v(xlane.outp)
let vbe_n_now = v(inn) - v(xlane.outn)
let offset_32 = v(holdp) - v(holdn)
set vbe_p_value = $&vbe_p_now
set vbe_n_value = $&vbe_n_now
set offset_32_value = $&offset_32
echo "temp_c = $&temp_c"
echo "vin_p = $&vin_p"
echo "vout_p = $&vout_p"
echo "vhold_p = $&vhold_p"

* follower VBE against extra load current
dc ixp -1.0m 1.0m 0.05m
let vbe1 = v(inp) - v(xlane.outp)
wrdata model_vbe1.txt vbe1

* replica cascode VBE against current pushed into its emitter
dc ixe -1.0m 1.0m 0.05m
let vbe2 = v(xlane.vb2) - v(xlane.xbuf.emitp)
wrdata model_vbe2.txt vbe2

* switch resistance against level, test current either way
alter itp dc = 50u
dc vcm 1.0 1.8 0.02
let drop_plus = v(xlane.outp) - v(holdp)
let level_plus = v(xlane.outp)
wrdata model_ron_plus.txt level_plus drop_plus
alter itp dc = -50u
dc vcm 1.0 1.8 0.02
let drop_minus = v(xlane.outp) - v(holdp)
let level_minus = v(xlane.outp)
wrdata model_ron_minus.txt level_minus drop_minus
alter itp dc = 0

* trim step: code 31 against code 32
alter vt5 dc = 0
alter vt4 dc = $vdd_value
alter vt3 dc = $vdd_value
alter vt2 dc = $vdd_value
alter vt1 dc = $vdd_value
alter vt0 dc = $vdd_value
op
let offset_31 = v(holdp) - v(holdn)
let step_mv = 1e3 * (offset_31 - $offset_32_value)
echo "step_mv = $&step_mv"
alter vt5 dc = $vdd_value
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0

* small-signal response, source to input, follower output and held node
ac dec 40 1e7 2e10
let in_p = v(inp) / 0.5
let out_p = v(xlane.outp) / 0.5
let held = v(holdp) - v(holdn)
let held_db = db(held)
let in_re = real(in_p)
let in_im = imag(in_p)
let out_re = real(out_p)
let out_im = imag(out_p)
let held_re = real(held)
let held_im = imag(held)
let emit_p = (v(xlane.xbuf.emitp) - v(xlane.vb2)) / 0.5
let emit_re = real(emit_p)
let emit_im = imag(emit_p)
wrdata model_ac.txt in_re in_im out_re out_im held_re held_im emit_re emit_im
meas ac held_low find held_db at=1e7
let held_edge = held_low - 3
meas ac bw_hz when held_db=held_edge fall=1
let bw_ghz = bw_hz / 1e9
echo "bw_ghz = $&bw_ghz"

* held-node noise, 1 MHz to 20 GHz
noise v(holdp, holdn) vsigp dec 40 1e6 20e9 1
let noise_uv = 1e6 * onoise_total
echo "noise_uv = $&noise_uv"

* output response to a current inside the replica cascode, the Norton
* form of its VBE error, through Cr and the input node and through its
* own collector
alter vsigp acmag = 0
alter vsign acmag = 0
alter ixq acmag = 1
ac dec 40 1e7 2e10
let cascode_re = real(v(xlane.outp))
let cascode_im = imag(v(xlane.outp))
wrdata model_inject.txt cascode_re cascode_im
alter ixq acmag = 0
alter vsigp acmag = 0.5
alter vsign acmag = -0.5

* current the rest of the output node draws with the follower forced
alterparam vbe_p = $vbe_p_value
alterparam vbe_n = $vbe_n_value
alterparam force_r = 1e-3
reset
op
let forced_error_mv = 1e3 * (v(inp) - v(xlane.outp) - $vbe_p_value)
echo "forced_error_mv = $&forced_error_mv"
ac dec 40 1e7 2e10
let node_i = i(vmeterp)
let node_v = v(xlane.outp)
let admittance = node_i / node_v
let y_re = real(admittance)
let y_im = imag(admittance)
let drive = v(inp) - v(xlane.xbuf.emitp)
let drive_re = real(drive / node_v)
let drive_im = imag(drive / node_v)
wrdata model_residual.txt y_re y_im drive_re drive_im
.endc
.end
