* track: bandwidth, noise and peaking with the switch held on
* ============================================================================
* track.sp      Small-signal bench, switch in track
* ============================================================================

.include $ROOT/spice/cislane.spice
* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and differential source, 50 ohm per side
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
vsigp sigp 0 dc 1.4 ac  0.5
vsign sign 0 dc 1.4 ac -0.5
rsrcp sigp inp 50
rsrcn sign inn 50

* ----------------------------------------------------------------------------
* Clock: running for the drive measurement, then held high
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

* ----------------------------------------------------------------------------
* Bootstrap keepers
* ----------------------------------------------------------------------------

* A DC solution can't hold the charge of a bootstrap capacitor, so a source
* with a series resistor holds the voltage measured in the transient. The
* resistor is 1 Tohm while the clock runs.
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
* Lone rppd for the 4kT/R check
* ----------------------------------------------------------------------------

ichk 0 rchk dc 10u ac 1
xrchk rchk 0 0 rppd w=1u l=4u m=1 b=0
btemp tsense 0 v = temper

.control
save v(xlane.xsamp.bootp_top) v(xlane.xsamp.bootp_bot) v(xlane.xsamp.bootn_top) v(xlane.xsamp.bootn_bot) v(xlane.xsamp.gatep) v(xlane.outp) v(vdd) v(tsense) v(rchk)
tran 5p 10n

* drive in the fifth track phase
let boot_p_wave = v(xlane.xsamp.bootp_top) - v(xlane.xsamp.bootp_bot)
meas tran boot_p find boot_p_wave at=8.5n
let boot_n_wave = v(xlane.xsamp.bootn_top) - v(xlane.xsamp.bootn_bot)
meas tran boot_n find boot_n_wave at=8.5n
let drive_wave = v(xlane.xsamp.gatep) - v(xlane.outp)
meas tran gate_drive_v find drive_wave at=8.5n
let supply = v(vdd)
let vdd_now = supply[0]
echo "boot_p_v = $&boot_p"
echo "boot_n_v = $&boot_n"
echo "gate_drive_v = $&gate_drive_v"

* hold the clock high and the bootstrap charge
alterparam clock_low = $&vdd_now
alterparam keep_p = $&boot_p
alterparam keep_n = $&boot_n
alterparam keep_r = 100
reset
op
let temp_k = v(tsense) + 273.15
let rchk_ohm = v(rchk) / 10u
set temp_k_value = $&temp_k
set rchk_value = $&rchk_ohm

* response from the source to the held nodes and the follower outputs
ac dec 40 1e6 40e9
let held = v(holdp) - v(holdn)
let follower = v(xlane.outp) - v(xlane.outn)
let held_db = db(held)
let follower_db = db(follower)
wrdata track_ac.txt held_db follower_db
meas ac held_low find held_db at=1e6
meas ac follower_low find follower_db at=1e6
let held_edge = held_low - 3
meas ac bw_hz when held_db=held_edge fall=1
let bw_ghz = bw_hz / 1e9
echo "bw_ghz = $&bw_ghz"
meas ac held_peak max held_db
meas ac follower_peak max follower_db
let peaking_held = held_peak - held_low
let peaking_follower = follower_peak - follower_low
let peaking_db = peaking_held
if peaking_follower > peaking_db
  let peaking_db = peaking_follower
end
echo "peaking_db = $&peaking_db"
echo "gain_low_db = $&held_low"

* output noise, 1 MHz to 20 GHz, with the keepers' share
noise v(holdp, holdn) vsigp dec 40 1e6 20e9 1
setplot noise2
let noise_uv = 1e6 * onoise_total
let keeper_share = (onoise_total_rkeepp^2 + onoise_total_rkeepn^2) / onoise_total^2
let keeper_noise_pct = 100 * keeper_share
echo "noise_uv = $&noise_uv"
echo "keeper_noise_pct = $&keeper_noise_pct"

* lone rppd against 4kT/R
noise v(rchk) ichk lin 1 1e6 1e6
setplot noise3
let expected = sqrt(4 * 1.380649e-23 * $temp_k_value * $rchk_value)
let rppd_noise_ratio = onoise_spectrum / expected
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
