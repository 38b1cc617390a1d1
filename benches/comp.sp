* Cislane comparator testbench: input offset and decision time
* ==========================================================================
* comp.sp                cislane_comp offset and decision time
* ==========================================================================

* decision = 0 finds the offset at 0.55 V common mode; decision = 1 finds the
* trip points at 0.50 and 0.60 V and times the decision at each of them.
.param decision = 1
.param vcm  = 0.55
.param vdif = 0
bmode mode 0 v = {decision}

* --------------------------------------------------------------------------
* Held nodes
* --------------------------------------------------------------------------
vsupply   vdd     0       {vdd}
vplus     srcp    0       {vcm + vdif/2}
vminus    srcn    0       {vcm - vdif/2}
rplus     srcp    inp     100
rminus    srcn    inn     100
choldp    inp     0       400f
choldn    inn     0       400f

* --------------------------------------------------------------------------
* Clock, mode and load
* --------------------------------------------------------------------------
* clkc rises at 0.2, 2.2 and 4.2 ns and is high for 0.8 ns, the longest
* window the clock generator gives.
vclock    clksrc  0       pulse(0 {vdd} 0.2n 20p 20p 0.78n 2n)
rclock    clksrc  clkc    50
vtest     test    0       {vdd}
vswap     swap    0       0
cload     cmp     0       5f

x1 inp inn clkc test swap cmp vdd 0 cislane_comp

.option method=gear reltol=1e-4

.control
set num_threads=1

* --------------------------------------------------------------------------
* Trip point search and decision time
* --------------------------------------------------------------------------
* The search state is kept in the const plot and every transient plot is
* destroyed once read, because vectors made after a tran land in that
* tran's plot. The decision of the third clock is used to let the memory of
* the operating point settle.
op
let mode_now = v(mode)
set timing = "$&mode_now"
destroy all
let cmlist    = vector(3)
let cmlist[0] = 0.55
let cmlist[1] = 0.50
let cmlist[2] = 0.60
let trips     = vector(3)
let worst     = 0
let k = 0
let last = 0
if $timing > 0.5
  let k = 1
  let last = 2
end
while k <= last
  let cm = cmlist[k]
  alterparam vcm = $&cm

  * binary search, 40 mV span, 12 steps
  let low  = -20m
  let high = 20m
  let step = 0
  while step < 12
    let mid = (low + high)/2
    alterparam vdif = $&mid
    reset
    tran 5p 5.9n
    meas tran final  find v(cmp) at=5.85n
    meas tran supply find v(vdd) at=1n
    let above = final - supply/2
    set above = "$&above"
    destroy all
    if $above > 0
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let trips[k] = (low + high)/2

  * delay at the trip point plus and minus 0.15 mV
  if k > 0
    let polarity = -1
    while polarity < 2
      let input = trips[k] + polarity*0.15m
      alterparam vdif = $&input
      reset
      tran 2p 5.9n
      meas tran supply find v(vdd) at=1n
      let half  = supply/2
      let delay = 99n
      meas tran tclock when v(clkc)=$&half rise=3
      if polarity > 0
        meas tran peak max v(x1.onb) from=4.1n to=5.9n
        if peak > half
          meas tran tdecide when v(x1.onb)=$&half rise=1 from=4.1n
          let delay = tdecide - tclock
        end
      else
        meas tran peak max v(x1.opb) from=4.1n to=5.9n
        if peak > half
          meas tran tdecide when v(x1.opb)=$&half rise=1 from=4.1n
          let delay = tdecide - tclock
        end
      end
      set delay = "$&delay"
      destroy all
      let input_mv = input*1000
      echo "case cm $&cm input_mv $&input_mv delay $delay"
      if $delay > worst
        let worst = $delay
      end
      let polarity = polarity + 2
    end
  end
  let k = k + 1
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------
if $timing > 0.5
  let trip050  = trips[1]*1000
  let trip060  = trips[2]*1000
  let decision_time = worst*1e9
  echo "trip_cm050_mv = $&trip050"
  echo "trip_cm060_mv = $&trip060"
  echo "decision_ns = $&decision_time"
else
  let offset = trips[0]*1000
  echo "offset_mv = $&offset"
end
.endc

.end
