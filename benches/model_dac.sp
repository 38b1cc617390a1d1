* model dac: trim DAC driven by the follower output tone, mission mode
* ============================================================================
* model_dac.sp      Model block run of the trim DAC output current
* ============================================================================

.include header.spice
.include cells.spice
* hold_drive.spice defines out_dc and out_peak, the follower output's DC
* level and tone amplitude from the track run of the same corner
.include hold_drive.spice
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies, half-scale trim, comparator idle
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
vt5   trim5 0 {vdd}
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
vclkc clkc 0 0
vtest test 0 0
vswap swap 0 0
vheld held 0 {out_dc}

* ----------------------------------------------------------------------------
* DAC with its bias cell, outputs driven by the bench
* ----------------------------------------------------------------------------

* The comparator loads the bias cell's icomp output as in the lane.
xbias vbn vb2 idac icomp vcca 0 cislane_bias
xdac  trim0 trim1 trim2 trim3 trim4 trim5 outp outn idac vdd 0 cislane_trimdac
xcomp held held clkc test swap cmp icomp vcca vdd 0 cislane_comp
cwidac  idac  0 10f
cwicomp icomp 0 10f

.param fin = 960.9375e6
vdrivep outp 0 dc {out_dc} sin({out_dc}  {out_peak} {fin})
vdriven outn 0 dc {out_dc} sin({out_dc} {-out_peak} {fin})

.control
* static compliance of each output over the follower's swing
let low  = @vheld[dc] - 0.22
let high = @vheld[dc] + 0.22
dc vdrivep $&low $&high 5m
wrdata model_dac_dc_p.txt i(vdrivep)
dc vdriven $&low $&high 5m
wrdata model_dac_dc_n.txt i(vdriven)

* both outputs driven by the tone, at the lane bench's largest step
save v(outp) v(outn) i(vdrivep) i(vdriven)
tran 2p 12n
wrdata model_dac.txt v(outp) i(vdrivep) v(outn) i(vdriven)
.endc
.end
