Cislane comparator testbench: offset, kick and decision time on held nodes
* ============================================================================
* comp.sp      Comparator offset, kick and decision time
* ============================================================================

.param decision = 1
.param vcm      = 0.55
.param vdif     = 0
.param swapped  = 0
bmode mode 0 v = {decision}

* ----------------------------------------------------------------------------
* Supplies, 50 ohm sources, clock
* ----------------------------------------------------------------------------

vvcca vcca 0 {vcca}
vvdd  vdd  0 {vdd}
vplus  srcp 0 {vcm + vdif/2}
vminus srcn 0 {vcm - vdif/2}
rplus  srcp inp 50
rminus srcn inn 50

* The run starts in hold, where the operating point charges the bootstrap
* capacitors, tracks for 1 ns and samples at about 1.11 ns.
vclk  clks 0 pulse(0 {vdd} 0.1n 20p 20p 980p 2n)
rclk  clks clk 50
vtest test 0 {vdd}
vswap swap 0 {swapped * vdd}
vidac idac 0 0.6

* ----------------------------------------------------------------------------
* Held nodes as in the lane
* ----------------------------------------------------------------------------

xsamp inp inn holdp holdn trk trkb vdd 0 cislane_sampler
xclk  clk test trk trkb clkc vdd 0 cislane_clkgen
xcsp  holdp 0 cap_cmim w=16.3u l=16.3u m=1
xcsn  holdn 0 cap_cmim w=16.3u l=16.3u m=1
cadcp holdp 0 20f
cadcn holdn 0 20f
cwirep holdp 0 14f
cwiren holdn 0 14f
cwclkc clkc 0 15f
cwicomp icomp 0 10f
xcomp holdp holdn clkc test swap cmp icomp vcca vdd 0 cislane_comp
xbias vbn vb2 idac icomp vcca 0 cislane_bias
cload cmp 0 5f

* 1 Tohm from every node lets the operating point converge at slow_cold,
* where the bias otherwise ends in NaN.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Search plan
* ----------------------------------------------------------------------------

* decision = 0 bisects the trip point at 0.55 V held common mode, swap
* straight and then crossed. decision = 1 bisects it straight at 0.50 and
* 0.60 V and then times the decision 0.15 mV either side of it. Every
* transient plot is destroyed once read, so the search state lives in the
* const plot.
op
let mode_now = v(mode)
set timing = "$&mode_now"
destroy all

let targets    = vector(2)
let swaps      = vector(2)
let trips      = vector(2)
let kicks      = vector(2)
let targets[0] = 0.55
let targets[1] = 0.55
let swaps[1]   = 1
let runs       = 9
if $timing > 0.5
  let targets[0] = 0.50
  let targets[1] = 0.60
  let swaps[1]   = 0
  let runs       = 11
end

* The first run of each case reads the held common mode and the preamplifier
* output at vdif = 0. Its nominal gain of 8.5 centres a 4 mV bracket on the
* trip point, so 8 halvings leave 16 uV.
let gain_nominal = 8.5
let bracket      = 4m
let worst        = 0
let case_index   = 0

while case_index < 2
  let target  = targets[case_index]
  let crossed = swaps[case_index]
  let source  = target
  let low     = 0
  let high    = 0
  let kick    = 0
  let trip    = 0
  alterparam swapped = $&crossed
  let run = 0
  while run < runs
    let input = 0
    if run > 0
      let input = (low + high)/2
    end
    if run = 9
      let input = trip + 0.15m
    end
    if run = 10
      let input = trip - 0.15m
    end
    alterparam vcm  = $&source
    alterparam vdif = $&input
    reset
    tran 5p 3.3n 0 25p

    * Held nodes and preamplifier at the comparator clock edge
    meas tran supply find v(vdd) at=0.5n
    let half = supply/2
    meas tran tclock when v(clkc)=$&half rise=1
    meas tran ttrack when v(clk)=$&half rise=2
    let held     = v(holdp) - v(holdn)
    let preamp   = v(xcomp.outa) - v(xcomp.outb)
    let common   = (v(holdp) + v(holdn))/2
    let latch    = v(xcomp.xa) - v(xcomp.xb)
    meas tran held_clock   find held   at=tclock
    meas tran common_clock find common at=tclock
    meas tran preamp_clock find preamp at=tclock

    * Decision: xb falls when the preamplifier's vip input is the higher
    meas tran latch_high max latch from=tclock to=3.3n
    meas tran latch_low  min latch from=tclock to=3.3n
    let sign = 0
    let delay = 99n
    let held_decision = held_clock
    if latch_high > half
      let sign = 1
      meas tran tdecide when latch=$&half rise=1 from=tclock
      let delay = tdecide - tclock
      let tkick = tdecide
      if ttrack < tdecide
        let tkick = ttrack
      end
      meas tran held_at find held at=tkick
      let held_decision = held_at
    end
    if latch_low < -half
      let sign = -1
      let minus_half = -half
      meas tran tdecide when latch=$&minus_half fall=1 from=tclock
      let delay = tdecide - tclock
      let tkick = tdecide
      if ttrack < tdecide
        let tkick = ttrack
      end
      meas tran held_at find held at=tkick
      let held_decision = held_at
    end
    let above = sign
    if crossed > 0.5
      let above = -sign
    end
    set above       = "$&above"
    set delay       = "$&delay"
    set held_clock  = "$&held_clock"
    set common_now  = "$&common_clock"
    set preamp_now  = "$&preamp_clock"
    set kick_now    = "$&held_decision"
    destroy all

    * Bracket update in source units, the held pedestal being constant
    let pedestal = $held_clock - input
    if run = 0
      let source = source + target - $common_now
      let centre = 0 + $preamp_now / gain_nominal
      if crossed > 0.5
        let centre = 0 - $preamp_now / gain_nominal
      end
      let low  = centre - bracket/2
      let high = centre + bracket/2
    end
    if run > 0 & run < 9
      if $above > 0
        let high = input
      else
        let low = input
      end
      let trip = (low + high)/2
      let kick = $kick_now - $held_clock
    end
    if run > 8
      let input_mv = input*1000
      echo "case common $&target input_mv $&input_mv delay $delay"
      if $delay > worst
        let worst = $delay
      end
    end
    let run = run + 1
  end
  let trips[case_index] = trip + pedestal
  let kicks[case_index] = kick
  let case_index = case_index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* kick_mv is the part of the held differential change that does not reverse
* with the swap: the magnitude of the mean of the straight and crossed
* changes, each taken in the last run of its search (at the trip point) from
* the clkc edge to the decision, or to the next rising clk edge if the
* decision comes later, because the held nodes track again from there.
if $timing > 0.5
  let trip050 = trips[0]*1000
  let trip060 = trips[1]*1000
  let decision_time = worst*1e9
  echo "trip_cm050_mv = $&trip050"
  echo "trip_cm060_mv = $&trip060"
  echo "decision_ns = $&decision_time"
else
  let offset         = trips[0]*1000
  let offset_crossed = trips[1]*1000
  let kick_straight  = kicks[0]*1000
  let kick_crossed   = kicks[1]*1000
  let kick_kept      = abs(kick_straight + kick_crossed)/2
  echo "offset_mv = $&offset"
  echo "offset_crossed_mv = $&offset_crossed"
  echo "kick_straight_mv = $&kick_straight"
  echo "kick_crossed_mv = $&kick_crossed"
  echo "kick_mv = $&kick_kept"
end
.endc

.end
