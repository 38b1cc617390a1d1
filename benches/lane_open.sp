* lane_open: the lane at 960.9375 MHz with its replica plates joined or open
* ============================================================================
* lane_open.sp      Lane bench with the replica plates apart
* ============================================================================

* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias and the followers otherwise end in NaN.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}

* ----------------------------------------------------------------------------
* Input: 0.8 Vppd at 1.4 V from 50 ohm per side
* ----------------------------------------------------------------------------

.param fin = 960.9375e6
vsigp sigp 0 dc 1.4 sin(1.4  0.2 {fin})
vsign sign 0 dc 1.4 sin(1.4 -0.2 {fin})
rsrcp sigp inp 50
rsrcn sign inn 50

* replica plates: joined to the inputs, or left open by 1 Tohm
.param plates_open = 1
rrepp inp repp {plates_open ? 1e12 : 1m}
rrepn inn repn {plates_open ? 1e12 : 1m}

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
* Lane blocks and wire loads, as in the lane subcircuit with the drawn core
* ----------------------------------------------------------------------------

xbuf  inp inn repp repn outp outn holdp holdn vbn vb2 vcca 0 cislane_buffer
xsamp outp outn holdp holdn trk trkb vdd 0 cislane_sampler
xclk  clk test trk trkb clkc vdd 0 cislane_clkgen
xcomp holdp holdn clkc test swap cmp icomp vcca vdd 0 cislane_comp
xdac  trim0 trim1 trim2 trim3 trim4 trim5 outp outn idac vdd 0 cislane_trimdac
xbias vbn vb2 idac icomp vcca 0 cislane_bias

cwoutp  outp  0 5f
cwoutn  outn  0 5f
cwholdp holdp 0 8f
cwholdn holdn 0 8f
cwtrk   trk   0 10f
cwtrkb  trkb  0 10f
cwclkc  clkc  0 15f
cwidac  idac  0 10f
cwicomp icomp 0 10f

* ADC core load
cadcp holdp 0 20f
cadcn holdn 0 20f

.control
save v(holdp) v(holdn) v(trk)
* the lane bench's largest step
tran 2p 148n
let held = v(holdp) - v(holdn)
let track = v(trk)
wrdata held.txt held track
.endc
.end
