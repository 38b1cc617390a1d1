* buffer: follower pair alone into its sampling capacitors, 960.9375 MHz
* ============================================================================
* buffer.sp      Buffer core bench, SFDR at the hold nodes
* ============================================================================

* 1 Tohm from every node lets the operating point converge at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Supply and input: 0.8 Vppd at 1.4 V from 50 ohm per side
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
.param fin = 960.9375e6
vsigp sigp 0 dc 1.4 sin(1.4  0.2 {fin})
vsign sign 0 dc 1.4 sin(1.4 -0.2 {fin})
rsrcp sigp inp 50
rsrcn sign inn 50

* ----------------------------------------------------------------------------
* Core with the replica plates on the inputs, biased by the lane's own bias
* ----------------------------------------------------------------------------

xbuf  inp inn inp inn outp outn holdp holdn vbn vb2 vcca 0 cislane_buffer
xbias vbn vb2 idac vcca 0 cislane_bias
* the DAC reference input, as a resistor
ridac idac 0 2k

* ----------------------------------------------------------------------------
* Switch, DAC and ADC load stand-ins
* ----------------------------------------------------------------------------

rswp  outp holdp 50
rswn  outn holdn 50
idacp outp 0 0.45m
idacn outn 0 0.45m
cadcp holdp 0 20f
cadcn holdn 0 20f

* A breakpoint at every 2 ns read instant, so the record needs no interpolation.
vmark mark 0 pulse(0 1 20n 1p 1p 0.998n 2n)
rmark mark 0 1k

.control
save v(holdp) v(holdn)
tran 5p 147n
let held = v(holdp) - v(holdn)
wrdata held.txt held
.endc
.end
