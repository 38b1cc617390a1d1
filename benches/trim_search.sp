* trim search: controller in d_cosim at 27 C and nominal supplies
* ============================================================================
* trim_search.sp      Offset trim search, two passes
* ============================================================================

.include header.spice
.include cells.spice
.include lane.spice
.include controller.spice
* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN. Some mismatch samples
* at slow_cold also need a gmin of 10 pS.
* Trapezoidal integration: the search is the longest simulation of the
* sign-off, and at tt it ran 24% faster than Gear with the held difference
* within 0.5 uV and the same decisions over its first 20 cycles.
.option reltol=1e-4 rshunt=1e12 gmin=1e-11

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

* ----------------------------------------------------------------------------
* Controller: reset until 1 ns, start sampled at the 4 ns edge
* ----------------------------------------------------------------------------

* Blank fuses, as in production, so the first trial is a 32-code jump.
vrst   rst_n 0 pwl(0 0 1n 0 1.02n {vdd})
vstart start 0 pwl(0 0 2.5n 0 2.52n {vdd} 4.5n {vdd} 4.52n 0)
vfuse  fuse  0 0

* The bridges carry 10 ps instead of their 1 ns default, because the decision
* arrives about 0.9 ns before the clock edge that reads it. One threshold,
* because a pass through the unknown state counts as a second posedge.
aread [clk rst_n start cmp fuse fuse fuse fuse fuse fuse]
+ [dclk drst dstart dcmp df5 df4 df3 df2 df1 df0] read_bridge
.model read_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

atrim [dclk drst dstart dcmp df5 df4 df3 df2 df1 df0]
+ [dtest dswap dt5 dt4 dt3 dt2 dt1 dt0 dc5 dc4 dc3 dc2 dc1 dc0 dclamp ddone] cislane_trim_model

adrive [dtest dswap dt5 dt4 dt3 dt2 dt1 dt0 dc5 dc4 dc3 dc2 dc1 dc0 dclamp ddone]
+ [test swap trim5 trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 clamp done] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* ----------------------------------------------------------------------------
* Lane and ADC core load
* ----------------------------------------------------------------------------

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

.control
save v(holdp) v(holdn) v(cmp) v(test) v(swap) v(done) v(clamp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100p 178n
linearize
wrdata trace.txt v(holdp) v(holdn) v(cmp) v(test) v(swap) v(done) v(clamp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
