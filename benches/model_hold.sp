* model hold: sampler driven by a tone at the follower outputs, clock running
* ============================================================================
* model_hold.sp      Model block run of the sampling edge and hold
* ============================================================================

.include header.spice
.include cells.spice
.include lane.spice
* hold_drive.spice defines out_dc and out_peak, the follower output's DC
* level and tone amplitude from the track run of the same corner
.include hold_drive.spice
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies, clock, mission mode at half-scale trim
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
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
* Sampler inputs driven by the bench
* ----------------------------------------------------------------------------

* The follower bases sit at 0 V, so each follower is off and the sources
* alone set the follower outputs. The sinks and the replica cascode still
* draw their bias from these sources.
.param fin = 960.9375e6
vinp inp 0 0
vinn inn 0 0
vdrivep xlane.outp 0 dc {out_dc} sin({out_dc}  {out_peak} {fin})
vdriven xlane.outn 0 dc {out_dc} sin({out_dc} {-out_peak} {fin})

xlane inp inn holdp holdn clk test swap trim0 trim1 trim2 trim3 trim4 trim5 cmp vcca vdd 0 cislane
cadcp holdp 0 20f
cadcn holdn 0 20f

.control
save v(holdp) v(holdn) v(xlane.trk) v(xlane.outp) v(xlane.outn)
tran 2p 58n
wrdata model_hold.txt v(holdp) v(holdn) v(xlane.trk) v(xlane.outp) v(xlane.outn)
.endc
.end
