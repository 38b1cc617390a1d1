* trim corner: held offset with the 27 C code, read at the corner
* ============================================================================
* trim_corner.sp      Held offset with fused code at the corner
* ============================================================================

.include header.spice
.include cells.spice
.include lane.spice
.include fuse.spice
* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN. Some mismatch samples
* at slow_cold also need a gmin of 10 pS.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11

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
* Fuse code: trimmed code, then codes 31 and 32 for the step
* ----------------------------------------------------------------------------

* fuse.spice defines trimmed_k, the trimmed code's bit k in volts
vt5 trim5 0 pwl(0 {trimmed_5} 24n {trimmed_5} 24.02n {0} 46n {0} 46.02n {vdd})
vt4 trim4 0 pwl(0 {trimmed_4} 24n {trimmed_4} 24.02n {vdd} 46n {vdd} 46.02n {0})
vt3 trim3 0 pwl(0 {trimmed_3} 24n {trimmed_3} 24.02n {vdd} 46n {vdd} 46.02n {0})
vt2 trim2 0 pwl(0 {trimmed_2} 24n {trimmed_2} 24.02n {vdd} 46n {vdd} 46.02n {0})
vt1 trim1 0 pwl(0 {trimmed_1} 24n {trimmed_1} 24.02n {vdd} 46n {vdd} 46.02n {0})
vt0 trim0 0 pwl(0 {trimmed_0} 24n {trimmed_0} 24.02n {vdd} 46n {vdd} 46.02n {0})

* ----------------------------------------------------------------------------
* Lane and ADC core load
* ----------------------------------------------------------------------------

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

.control
save v(holdp) v(holdn)
tran 100p 64n
linearize
wrdata trace.txt v(holdp) v(holdn)
.endc
.end
