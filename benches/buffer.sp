* buffer: follower pair alone into its sampling capacitors, 960.9375 MHz
* ============================================================================
* buffer.sp      Buffer core bench, SFDR at the hold nodes
* ============================================================================

* 1 Tohm from every node lets the operating point converge at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies and input: 0.8 Vppd at 1.4 V from 50 ohm per side
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
.param fin = 960.9375e6
vsigp sigp 0 dc 1.4 sin(1.4  0.2 {fin})
vsign sign 0 dc 1.4 sin(1.4 -0.2 {fin})
rsrcp sigp inp 50
rsrcn sign inn 50

* ----------------------------------------------------------------------------
* Core with the replica plates on the inputs
* ----------------------------------------------------------------------------

xbuf  inp inn inp inn outp outn holdp holdn vbn vb2 vcca 0 cislane_buffer

* The lane's own bias and trim DAC at half scale (code 32) are fixtures here,
* so that the sink bias and the DAC current drawn from each output follow the
* corner. They are read from their netlists, not judged by this bench.
.include $ROOT/build/xschem/cislane_bias.spice
.include $ROOT/build/xschem/cislane_trimdac.spice
xbias vbn vb2 idac icomp vcca 0 cislane_bias
vvdd  vdd   0 {vdd}
vt5   trim5 0 {vdd}
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
xdac  trim0 trim1 trim2 trim3 trim4 trim5 outp outn idac vdd 0 cislane_trimdac

* ----------------------------------------------------------------------------
* Switch and ADC load stand-ins
* ----------------------------------------------------------------------------

rswp  outp holdp 50
rswn  outn holdn 50
cadcp holdp 0 20f
cadcn holdn 0 20f

* A breakpoint at every 2 ns read instant, so the record needs no interpolation.
vmark mark 0 pulse(0 1 20n 1p 1p 0.998n 2n)
rmark mark 0 1k

.control
save v(holdp) v(holdn)
tran 20p 147n
let held = v(holdp) - v(holdn)
wrdata held.txt held
.endc
.end
