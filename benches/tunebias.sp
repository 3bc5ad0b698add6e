tunebias: fro_tune alone, DC sweep and settling of vtune after 0.1 V control steps

* supply, with the block's own current sensed
vdd vdd 0 {vdd}
vsense vdd vdd_tune 0

* 100 uA reference with 1 MOhm output resistance
iref vdd_tune iref 100u
rref vdd_tune iref 1meg

* control input through its source resistance
* The staircase climbs from 0.2 to 0.9 V and back down in 0.1 V steps with 100 ps
* edges. Each level is held 8 us, far beyond the 50 ns budget, because small
* tails near the ends of the range take some microseconds to flatten. A step
* that is still moving at the end of its hold reads as the whole hold.
.param hold=8u edge=100p
vcsrc ctrl_src 0 dc 0.2 pwl(
+ 0 0.2 {1*hold} 0.2
+ {1*hold+edge} 0.3 {2*hold} 0.3
+ {2*hold+edge} 0.4 {3*hold} 0.4
+ {3*hold+edge} 0.5 {4*hold} 0.5
+ {4*hold+edge} 0.6 {5*hold} 0.6
+ {5*hold+edge} 0.7 {6*hold} 0.7
+ {6*hold+edge} 0.8 {7*hold} 0.8
+ {7*hold+edge} 0.9 {8*hold} 0.9
+ {8*hold+edge} 0.8 {9*hold} 0.8
+ {9*hold+edge} 0.7 {10*hold} 0.7
+ {10*hold+edge} 0.6 {11*hold} 0.6
+ {11*hold+edge} 0.5 {12*hold} 0.5
+ {12*hold+edge} 0.4 {13*hold} 0.4
+ {13*hold+edge} 0.3 {14*hold} 0.3
+ {14*hold+edge} 0.2 {15*hold} 0.2)
rctrl ctrl_src vctrl 10k

xdut vctrl iref vtune vdd_tune 0 fro_tune

* gates of the five stages' tuning devices, drains at a mid-swing level
vload load 0 0.7
xtune0 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune1 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune2 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune3 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune4 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
* wire estimate on vtune, as in fro_core
xwiretune vtune 0 cparasitic c=10f

.csparam hold = {hold}

.control
set num_threads=1
save v(vdd) v(vtune) i(vsense) i(vcsrc) @n.xdut.xrep.nsg13_lv_pmos[ids]

* The sweep runs past both ends so that 0.2 V and 0.9 V are inside it and each
* measure finds its point even with the rounding of the sweep steps.
dc vcsrc 0.15 0.95 0.05

let irep = @n.xdut.xrep.nsg13_lv_pmos[ids]*1e6
let ivctrl = i(vcsrc)*(-1e9)
let pbias = v(vdd)*i(vsense)*1e3

* A failed meas leaves the sentinel in place, so every figure is checked. The
* meas lines print to /dev/null to keep name = value lines for the figures only.
let vtune_low = -1e30
meas dc vtune_low find v(vtune) at=0.2 > /dev/null
if vtune_low = -1e30
  echo "ERROR: vtune_low not found"
  quit 1
end

let vtune_high = -1e30
meas dc vtune_high find v(vtune) at=0.9 > /dev/null
if vtune_high = -1e30
  echo "ERROR: vtune_high not found"
  quit 1
end

let ivctrl_na = -1e30
meas dc ivctrl_na find ivctrl at=0.9 > /dev/null
if ivctrl_na = -1e30
  echo "ERROR: ivctrl_na not found"
  quit 1
end

let p_bias_mw = -1e30
meas dc p_bias_mw find pbias at=0.9 > /dev/null
if p_bias_mw = -1e30
  echo "ERROR: p_bias_mw not found"
  quit 1
end

* replica current at every 0.1 V point, smallest relative rise per step
let irep_step_min_pct = 1e30
let irep_low_ua = -1e30
let irep_high_ua = -1e30
let irep_prev = -1e30
foreach point 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  let irep_here = -1e30
  meas dc irep_here find irep at=$point > /dev/null
  if irep_here = -1e30
    echo "ERROR: replica current not found at vctrl = $point"
    quit 1
  end
  if irep_here <= 0
    echo "ERROR: no replica current at vctrl = $point"
    quit 1
  end
  if irep_prev > 0
    let irep_rise = 100*(irep_here/irep_prev - 1)
    if irep_rise < irep_step_min_pct
      let irep_step_min_pct = irep_rise
    end
  else
    let irep_low_ua = irep_here
  end
  let irep_prev = irep_here
end
let irep_high_ua = irep_prev
if irep_step_min_pct = 1e30
  echo "ERROR: irep_step_min_pct not found"
  quit 1
end

echo "vtune_low = $&vtune_low"
echo "vtune_high = $&vtune_high"
echo "irep_low_ua = $&irep_low_ua"
echo "irep_high_ua = $&irep_high_ua"
echo "irep_step_min_pct = $&irep_step_min_pct"
echo "ivctrl_na = $&ivctrl_na"
echo "p_bias_mw = $&p_bias_mw"

* staircase, with time steps of 1 ns at most
* The tighter tolerance is set only now, so the DC figures above stay as they
* were. The run goes 1 ns past the last hold so that its end can be measured.
option method=gear reltol=1e-4
let run_end = 15*hold + 1n
tran 1n $&run_end 0 1n

* A step has settled once vtune stays within 1% of the step's change in vtune
* around its final value, the value at the end of the hold. vtune must also be
* flat over the second half of the hold (drift under a quarter of that band),
* otherwise the end value is not final and the step reads as the whole hold.
let vtune_final = -1e30
meas tran vtune_final find v(vtune) at=$&hold > /dev/null
if vtune_final = -1e30
  echo "ERROR: vtune not found before the first step"
  quit 1
end
let settle_ns = -1
let settle_from_v = -1
let settle_to_v = -1
let step = 1
while step <= 14
  let start = step*hold
  let stop = (step + 1)*hold
  let middle = stop - hold/2
  let level_from = 0.2 + 0.1*(step - 1)
  let level_to = 0.2 + 0.1*step
  if step > 7
    let level_from = 0.9 - 0.1*(step - 8)
    let level_to = 0.9 - 0.1*(step - 7)
  end
  let vtune_start = vtune_final

  let vtune_final = -1e30
  meas tran vtune_final find v(vtune) at=$&stop > /dev/null
  if vtune_final = -1e30
    echo "ERROR: vtune not found at the end of step $&step"
    quit 1
  end
  let vtune_middle = -1e30
  meas tran vtune_middle find v(vtune) at=$&middle > /dev/null
  if vtune_middle = -1e30
    echo "ERROR: vtune not found in the middle of step $&step"
    quit 1
  end

  let change = abs(vtune_final - vtune_start)
  if change < 1m
    echo "ERROR: vtune moves by less than 1 mV on step $&step"
    quit 1
  end
  let band = 0.01*change
  let outside = (abs(v(vtune) - vtune_final) gt band) * (time ge start) * (time le stop)
  let last_out = vecmax(outside*time)
  if last_out < start
    echo "ERROR: no settling edge found on step $&step"
    quit 1
  end
  * first sample back inside the band for good, so the figure never reads low
  let back_in = vecmin(time + (time le last_out))
  let settle = (back_in - start)*1e9
  if abs(vtune_final - vtune_middle) > band/4
    let settle = hold*1e9
    echo "step $&level_from to $&level_to V: vtune still moving at the end of the hold"
  end
  echo "step $&level_from to $&level_to V: vtune $&vtune_start to $&vtune_final V, settled in $&settle ns"
  if settle > settle_ns
    let settle_ns = settle
    let settle_from_v = level_from
    let settle_to_v = level_to
  end
  let step = step + 1
end

echo "settle_ns = $&settle_ns"
echo "settle_from_v = $&settle_from_v"
echo "settle_to_v = $&settle_to_v"
.endc
.end
