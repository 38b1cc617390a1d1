* dacstep: held offset after each single-bit toggle of the trim code
* ============================================================================
* dacstep.sp      Trim DAC settling after single-bit toggles
* ============================================================================

.include $ROOT/spice/cislane.spice
* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies, shorted inputs, clock
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
vinp  cm 0 1.4
rsrcp cm inp 50
rsrcn cm inn 50
vclk  clks 0 pulse(0 {vdd} 0 20p 20p 980p 2n)
rclk  clks clk 50
vtest test 0 0
vswap swap 0 0

* ----------------------------------------------------------------------------
* Trim code 32, 33, 35, 39, 47, 63, 31: one bit toggles every 32 ns
* ----------------------------------------------------------------------------

* Each toggle comes 20 ps after a rising clock edge, as from the controller.
vt0 trim0 0 pwl(0 0 10.02n 0 10.04n {vdd})
vt1 trim1 0 pwl(0 0 42.02n 0 42.04n {vdd})
vt2 trim2 0 pwl(0 0 74.02n 0 74.04n {vdd})
vt3 trim3 0 pwl(0 0 106.02n 0 106.04n {vdd})
vt4 trim4 0 pwl(0 0 138.02n 0 138.04n {vdd})
vt5 trim5 0 pwl(0 {vdd} 170.02n {vdd} 170.04n 0)

* ----------------------------------------------------------------------------
* Lane and ADC core load
* ----------------------------------------------------------------------------

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

.control
save v(holdp) v(holdn)
tran 50p 202n
let held = 1e3 * (v(holdp) - v(holdn))
meas tran before find held at=9.95n
meas tran early0 find held at=11.95n
meas tran waited0 find held at=11.95n
meas tran late0 find held at=39.95n
meas tran early1 find held at=43.95n
meas tran waited1 find held at=45.95n
meas tran late1 find held at=71.95n
meas tran early2 find held at=75.95n
meas tran waited2 find held at=81.95n
meas tran late2 find held at=103.95n
meas tran early3 find held at=107.95n
meas tran waited3 find held at=117.95n
meas tran late3 find held at=135.95n
meas tran early4 find held at=139.95n
meas tran waited4 find held at=151.95n
meas tran late4 find held at=167.95n
meas tran early5 find held at=171.95n
meas tran waited5 find held at=187.95n
meas tran late5 find held at=199.95n

* worst error at the controller's wait for each bit (1, 2, 4, 6, 7 and 9
* cycles), and the raw 2 ns error of each bit
let settle_error_mv = 0
let error0 = abs(waited0 - late0)
if error0 > settle_error_mv
  let settle_error_mv = error0
end
let early_error0 = early0 - late0
echo "early_error0_mv = $&early_error0"
let error1 = abs(waited1 - late1)
if error1 > settle_error_mv
  let settle_error_mv = error1
end
let early_error1 = early1 - late1
echo "early_error1_mv = $&early_error1"
let error2 = abs(waited2 - late2)
if error2 > settle_error_mv
  let settle_error_mv = error2
end
let early_error2 = early2 - late2
echo "early_error2_mv = $&early_error2"
let error3 = abs(waited3 - late3)
if error3 > settle_error_mv
  let settle_error_mv = error3
end
let early_error3 = early3 - late3
echo "early_error3_mv = $&early_error3"
let error4 = abs(waited4 - late4)
if error4 > settle_error_mv
  let settle_error_mv = error4
end
let early_error4 = early4 - late4
echo "early_error4_mv = $&early_error4"
let error5 = abs(waited5 - late5)
if error5 > settle_error_mv
  let settle_error_mv = error5
end
let early_error5 = early5 - late5
echo "early_error5_mv = $&early_error5"
let step0_mv = before - late0
echo "step0_mv = $&step0_mv"
echo "settle_error_mv = $&settle_error_mv"
.endc
.end
