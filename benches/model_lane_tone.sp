* model lane tone: the lane bench's mission-mode run at a tone set per run
* ============================================================================
* model_lane_tone.sp      Lane held record at any coherent tone
* ============================================================================

.include header.spice
.include cells.spice
.include lane.spice
* tone.spice defines fin, a coherent tone of the 64-sample record
.include tone.spice
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and input: 0.8 Vppd at 1.4 V from 50 ohm per side
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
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

.control
save v(holdp) v(holdn)
* the lane bench's largest step
tran 2p 148n
let held = v(holdp) - v(holdn)
wrdata held.txt held
.endc
.end
