fro at 8 GHz: phase spacing and supply power

* fro_top's wiring, repeated with one supply per block so that the power can be
* split; it must change together with fro_top
xtune vctrl iref vtune vdd_bias 0 fro_tune
xcore p0 p1 p2 p3 p4 vtune vdd_core 0 fro_core
xbuf0 p0 out0 vdd_buf 0 fro_buf
xbuf1 p4 out1 vdd_buf 0 fro_buf
xbuf2 p3 out2 vdd_buf 0 fro_buf
xbuf3 p2 out3 vdd_buf 0 fro_buf
xbuf4 p1 out4 vdd_buf 0 fro_buf

* three supplies at the same level
vdd_core vdd_core 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* reference current with a finite output impedance, from the bias supply
iref vdd_bias iref dc 100u
rref vdd_bias iref 1meg

* control through a series resistor; the search below sets its level
.param control=0.55
vset ctrl 0 {control}
rctrl ctrl vctrl 10k

* 30 fF at every phase output
xload0 out0 0 cparasitic c=30f
xload1 out1 0 cparasitic c=30f
xload2 out2 0 cparasitic c=30f
xload3 out3 0 cparasitic c=30f
xload4 out4 0 cparasitic c=30f

* 1 mV kick on p0 from the operating point, as in the start-up bench
.param kick0=0 kick1=0 kick2=0 kick3=0 kick4=0
.ic v(p0)={kick0} v(p1)={kick1} v(p2)={kick2} v(p3)={kick3} v(p4)={kick4}

.option method=gear reltol=1e-4
.csparam supply = {vdd}
.save vdd_core#branch vdd_buf#branch vdd_bias#branch v(p0) v(p1) v(p2) v(p3) v(p4) v(out0) v(out1) v(out2) v(out3) v(out4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* secant search of vctrl for 8.0 GHz at p0, from two starting points, six runs at most
set target = 8e9
set control_a = 0.5
set control_b = 0.7
set count = 0
while $count < 6
  if $count = 0
    set control = $control_a
  end
  if $count = 1
    set control = $control_b
  end
  alterparam control = $control
  reset
  op
  let level0 = v(p0) + 1m
  let level1 = v(p1)
  let level2 = v(p2)
  let level3 = v(p3)
  let level4 = v(p4)
  set level0 = $&level0
  set level1 = $&level1
  set level2 = $&level2
  set level3 = $&level3
  set level4 = $&level4
  alterparam kick0 = $level0
  alterparam kick1 = $level1
  alterparam kick2 = $level2
  alterparam kick3 = $level3
  alterparam kick4 = $level4
  reset
  tran 1p 3n
  meas tran level avg v(p0) from=1.5n to=3n
  meas tran first when v(p0)=level rise=1 from=1.5n
  meas tran last when v(p0)=level rise=6 from=1.5n
  let frequency = 5 / (last - first)
  if $count = 0
    set freq_a = $&frequency
  end
  if $count = 1
    set freq_b = $&frequency
  end
  if $count > 1
    set control_a = $control_b
    set freq_a = $freq_b
    set control_b = $control
    set freq_b = $&frequency
  end
  if $count > 0
    let gap = abs($control_b - $control_a)
    let change = abs($freq_b - $freq_a)
    if gap < 1e-4
      break
    end
    if change < 1e6
      break
    end
    let slope = ($freq_b - $freq_a) / ($control_b - $control_a)
    let next = $control_b + ($target - $freq_b) / slope
    if next > 0.9
      let next = 0.9
    end
    if next < 0.2
      let next = 0.2
    end
    set control = $&next
  end
  let count = $count + 1
  set count = $&count
end
echo "vctrl_v = $control"

* the found level, run long enough for the buffers' coupling bias to settle
alterparam control = $control
reset
op
let level0 = v(p0) + 1m
let level1 = v(p1)
let level2 = v(p2)
let level3 = v(p3)
let level4 = v(p4)
set level0 = $&level0
set level1 = $&level1
set level2 = $&level2
set level3 = $&level3
set level4 = $&level4
alterparam kick0 = $level0
alterparam kick1 = $level1
alterparam kick2 = $level2
alterparam kick3 = $level3
alterparam kick4 = $level4
reset
tran 0.5p 8n
let out0 = v(out0)
let out1 = v(out1)
let out2 = v(out2)
let out3 = v(out3)
let out4 = v(out4)
wrdata eight_ghz.dat out0 out1 out2 out3 out4

* supply power over the measured window, iref included, and its split
* A failed meas keeps the sentinel and an empty window averages to 0, so each
* average must be a negative supply current other than the sentinel.
let supply_current = vdd_core#branch + vdd_buf#branch + vdd_bias#branch
let current = -1e30
meas tran current avg supply_current from=6n to=8n
let current_core = -1e30
meas tran current_core avg vdd_core#branch from=6n to=8n > /dev/null
let current_buf = -1e30
meas tran current_buf avg vdd_buf#branch from=6n to=8n > /dev/null
let current_bias = -1e30
meas tran current_bias avg vdd_bias#branch from=6n to=8n > /dev/null
foreach average current current_core current_buf current_bias
  if $average = -1e30
    echo "ERROR: $average not measured"
    quit 1
  end
  if $average >= 0
    echo "ERROR: $average is not drawn from its supply"
    quit 1
  end
end
let p_mw = -1000 * current * supply
let p_core_mw = -1000 * current_core * supply
let p_buf_mw = -1000 * current_buf * supply
let p_bias_mw = -1000 * current_bias * supply
echo "p_mw = $&p_mw"
echo "p_core_mw = $&p_core_mw"
echo "p_buf_mw = $&p_buf_mw"
echo "p_bias_mw = $&p_bias_mw"
.endc
.end
