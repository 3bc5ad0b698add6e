tunebias: fro_tune alone, DC sweep of vctrl

* supply, with the block's own current sensed
vdd vdd 0 {vdd}
vsense vdd vdd_tune 0

* 100 uA reference with 1 MOhm output resistance
iref vdd_tune iref 100u
rref vdd_tune iref 1meg

* control input through its source resistance
vcsrc ctrl_src 0 0.2
rctrl ctrl_src vctrl 10k

xdut vctrl iref vtune vdd_tune 0 fro_tune

* gates of the five stages' tuning devices, drains at a mid-swing level
vload load 0 0.7
xtune0 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune1 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune2 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune3 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12
xtune4 load vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12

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
.endc
.end
