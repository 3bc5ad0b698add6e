bufloop: phase margin of the fro_buf bias loop

* The loop is broken between the slicer output and the feedback resistor, with
* a 0 V source (voltage injection) and a 0 A source (current injection) at the
* break, so the operating point is the closed loop's. Middlebrook's double
* injection then gives the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2).
.include ip/fro_buf.sp

xdut in out slice feedback vdd 0 fro_buf_open
vdd vdd 0 {vdd}

* core-like source and the load
vcore core 0 dc 0.7
rcore core in 1.5k
cload out 0 30f

* break
vsense slice break dc 0
vinject feedback break dc 0 ac 0
iinject 0 break dc 0 ac 0

.control
set num_threads=1
op
let vbias = v(xdut.gate)
echo "vbias = $&vbias"

* voltage injection
alter vinject acmag=1
ac dec 100 1meg 100g
let tv = -v(break)/v(feedback)

* current injection
alter vinject acmag=0
alter iinject acmag=1
ac dec 100 1meg 100g
let ti = i(vsense)/i(vinject)

let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = abs(loop)
let phase = 180/pi*cph(loop)
let points = length(mag)

* A pass needs negative feedback at low frequency and one unity crossing.
if real(loop[0]) <= 0
  echo "bufloop: loop gain is not negative feedback at low frequency"
  quit 1
end
if mag[0] <= 1
  echo "bufloop: loop gain is below unity at low frequency"
  quit 1
end
if mag[points-1] >= 1
  echo "bufloop: loop gain never falls to unity"
  quit 1
end

meas ac ugf when mag=1 fall=1
meas ac phase_ugf find phase when mag=1 fall=1
let pm_deg = 180 + phase_ugf
let ugf_ghz = ugf/1e9
echo "pm_deg = $&pm_deg"
echo "ugf_ghz = $&ugf_ghz"
let dc_loop_gain = real(mag[0])
echo "dc_loop_gain = $&dc_loop_gain"
.endc

.end
