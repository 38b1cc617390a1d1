* dacstep: held offset after the blank-fuse jump and each single-bit toggle
* ============================================================================
* dacstep.sp      Trim DAC settling at the controller's waits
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
* Trim code 0, 32, 33, 35, 39, 47, 63, 31
* ----------------------------------------------------------------------------

* Blank fuses put the first trial 32 codes away from code 0. That jump's tail
* still moves the held offset by 0.07 mV over the 30 ns after its late read,
* so the single-bit toggles start 64 ns after it and then come every 32 ns.
* Each toggle comes 20 ps after a rising clock edge, as from the controller.
vt5 trim5 0 pwl(0 0 10.02n 0 10.04n {vdd} 234.02n {vdd} 234.04n 0)
vt0 trim0 0 pwl(0 0 74.02n 0 74.04n {vdd})
vt1 trim1 0 pwl(0 0 106.02n 0 106.04n {vdd})
vt2 trim2 0 pwl(0 0 138.02n 0 138.04n {vdd})
vt3 trim3 0 pwl(0 0 170.02n 0 170.04n {vdd})
vt4 trim4 0 pwl(0 0 202.02n 0 202.04n {vdd})

* ----------------------------------------------------------------------------
* Lane and ADC core load
* ----------------------------------------------------------------------------

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

* ----------------------------------------------------------------------------
* Held offset 2 ns, at the wait and 30 ns after each change
* ----------------------------------------------------------------------------

* A wait of w extra cycles reads the held sample 2(w+1) ns less 50 ps after
* the change. The waits are 11, 9, 6, 2, 1 and 1 cycles for bits 5 to 0.
.control
save v(holdp) v(holdn)
tran 50p 266n
let held = 1e3 * (v(holdp) - v(holdn))

meas tran earlyjump  find held at=11.95n
meas tran waitedjump find held at=33.95n
meas tran latejump   find held at=39.95n
meas tran before     find held at=73.95n
meas tran early0     find held at=75.95n
meas tran waited0    find held at=77.95n
meas tran late0      find held at=103.95n
meas tran early1     find held at=107.95n
meas tran waited1    find held at=109.95n
meas tran late1      find held at=135.95n
meas tran early2     find held at=139.95n
meas tran waited2    find held at=143.95n
meas tran late2      find held at=167.95n
meas tran early3     find held at=171.95n
meas tran waited3    find held at=183.95n
meas tran late3      find held at=199.95n
meas tran early4     find held at=203.95n
meas tran waited4    find held at=221.95n
meas tran late4      find held at=231.95n
meas tran early5     find held at=235.95n
meas tran waited5    find held at=257.95n
meas tran late5      find held at=263.95n

* worst error at the waits, and the raw 2 ns error of each change
let settle_error_mv = abs(waitedjump - latejump)
let early_error_jump_mv = earlyjump - latejump
echo "early_error_jump_mv = $&early_error_jump_mv"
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
