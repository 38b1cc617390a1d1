* trim corner: held offset with the 27 C code, and the step at codes 31 and 32
* ============================================================================
* trim_corner.sp      Held offset with fused code at the corner
* ============================================================================

.include header.spice
.include cells.spice
.include lane.spice
.include fuse.spice
* 10 Gohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN. Each code starts
* from its own operating point, and with 1 Tohm and a gmin of 10 pS code 31
* still failed for some mismatch samples. 10 Gohm drains both held nodes
* alike, by 0.13 mV in a hold.
.option method=gear reltol=1e-4 rshunt=1e10 gmin=1e-11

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
* Fuse code
* ----------------------------------------------------------------------------

* fuse.spice defines trimmed_k, the trimmed code's bit k in volts
.csparam high = {vdd}
vt5 trim5 0 dc {trimmed_5}
vt4 trim4 0 dc {trimmed_4}
vt3 trim3 0 dc {trimmed_3}
vt2 trim2 0 dc {trimmed_2}
vt1 trim1 0 dc {trimmed_1}
vt0 trim0 0 dc {trimmed_0}

* ----------------------------------------------------------------------------
* Lane and ADC core load
* ----------------------------------------------------------------------------

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

* ----------------------------------------------------------------------------
* Trimmed code, then codes 31 and 32
* ----------------------------------------------------------------------------

* Each code starts a transient from its own operating point, so no
* self-heating tail of a code change is left in the step. A jump of 31 codes
* still moves the held offset by 0.1 mV 20 ns later.
.control
save v(holdp) v(holdn)
tran 100p 24n
linearize
wrdata trace.txt v(holdp) v(holdn)

* fuse.spice sets step_runs to 0 where only the fused code is read
if step_runs > 0.5

alter vt5 dc = 0
alter vt4 dc = $&high
alter vt3 dc = $&high
alter vt2 dc = $&high
alter vt1 dc = $&high
alter vt0 dc = $&high
tran 100p 10n
linearize
wrdata code31.txt v(holdp) v(holdn)

alter vt5 dc = $&high
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
tran 100p 10n
linearize
wrdata code32.txt v(holdp) v(holdn)

end
.endc
.end
