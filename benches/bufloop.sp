bufloop: phase margins of the three fro_buf bias loops

* Each loop is broken between its inverter's output and its feedback resistor, with
* a 0 V source (voltage injection) and a 0 A source (current injection) at the
* break, so the operating point is the closed loop's. Middlebrook's double
* injection then gives the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2). Three copies
* of the buffer each have one loop broken and the others closed.
.include ip/fro_buf.sp

vdd vdd 0 {vdd}

* core-like source
vcore core 0 dc 0.7

* first loop, at the slicer
xdut1 in1 out1 slice1 feedback1 bias1 bias1 out1 vdd 0 fro_buf_open
rcore1 core in1 1.5k
cload1 out1 0 30f
vsense1 slice1 break1 dc 0
vinject1 feedback1 break1 dc 0 ac 0
iinject1 0 break1 dc 0 ac 0

* second loop, at the restoring stage
xdut2 in2 out2 bias2 bias2 slice2 feedback2 out2 vdd 0 fro_buf_open
rcore2 core in2 1.5k
cload2 out2 0 30f
vsense2 slice2 break2 dc 0
vinject2 feedback2 break2 dc 0 ac 0
iinject2 0 break2 dc 0 ac 0

* third loop, at the driver, whose output carries the 30 fF load
xdut3 in3 out3 bias3 bias3 bias32 bias32 feedback3 vdd 0 fro_buf_open
rcore3 core in3 1.5k
cload3 out3 0 30f
vsense3 out3 break3 dc 0
vinject3 feedback3 break3 dc 0 ac 0
iinject3 0 break3 dc 0 ac 0

.control
set num_threads=1
op
let vbias1 = v(xdut1.gate)
let vbias2 = v(xdut2.gate2)
let vbias3 = v(xdut3.gate3)
echo "vbias1 = $&vbias1"
echo "vbias2 = $&vbias2"
echo "vbias3 = $&vbias3"

* voltage injection
alter vinject1 acmag=1
alter vinject2 acmag=1
alter vinject3 acmag=1
ac dec 100 1meg 100g
let tv1 = -v(break1)/v(feedback1)
let tv2 = -v(break2)/v(feedback2)
let tv3 = -v(break3)/v(feedback3)

* current injection
alter vinject1 acmag=0
alter vinject2 acmag=0
alter vinject3 acmag=0
alter iinject1 acmag=1
alter iinject2 acmag=1
alter iinject3 acmag=1
ac dec 100 1meg 100g
let ti1 = i(vsense1)/i(vinject1)
let ti2 = i(vsense2)/i(vinject2)
let ti3 = i(vsense3)/i(vinject3)

let loop1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let loop2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let loop3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let mag1 = abs(loop1)
let mag2 = abs(loop2)
let mag3 = abs(loop3)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
let phase3 = 180/pi*cph(loop3)
let points = length(mag1)

* A pass needs negative feedback at low frequency and one unity crossing in each loop.
if real(loop1[0]) <= 0
  echo "bufloop: the first loop is not negative feedback at low frequency"
  quit 1
end
if real(loop2[0]) <= 0
  echo "bufloop: the second loop is not negative feedback at low frequency"
  quit 1
end
if real(loop3[0]) <= 0
  echo "bufloop: the third loop is not negative feedback at low frequency"
  quit 1
end
if mag1[0] <= 1
  echo "bufloop: the first loop gain is below unity at low frequency"
  quit 1
end
if mag2[0] <= 1
  echo "bufloop: the second loop gain is below unity at low frequency"
  quit 1
end
if mag3[0] <= 1
  echo "bufloop: the third loop gain is below unity at low frequency"
  quit 1
end
if mag1[points-1] >= 1
  echo "bufloop: the first loop gain never falls to unity"
  quit 1
end
if mag2[points-1] >= 1
  echo "bufloop: the second loop gain never falls to unity"
  quit 1
end
if mag3[points-1] >= 1
  echo "bufloop: the third loop gain never falls to unity"
  quit 1
end

meas ac ugf1 when mag1=1 fall=1
meas ac phase_ugf1 find phase1 when mag1=1 fall=1
meas ac ugf2 when mag2=1 fall=1
meas ac phase_ugf2 find phase2 when mag2=1 fall=1
meas ac ugf3 when mag3=1 fall=1
meas ac phase_ugf3 find phase3 when mag3=1 fall=1
let pm1_deg = 180 + phase_ugf1
let pm2_deg = 180 + phase_ugf2
let pm3_deg = 180 + phase_ugf3
let pm_deg = min(pm1_deg, min(pm2_deg, pm3_deg))
let ugf1_ghz = ugf1/1e9
let ugf2_ghz = ugf2/1e9
let ugf3_ghz = ugf3/1e9
echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
echo "pm3_deg = $&pm3_deg"
echo "pm_deg = $&pm_deg"
echo "ugf1_ghz = $&ugf1_ghz"
echo "ugf2_ghz = $&ugf2_ghz"
echo "ugf3_ghz = $&ugf3_ghz"
let dc_loop_gain1 = real(mag1[0])
let dc_loop_gain2 = real(mag2[0])
let dc_loop_gain3 = real(mag3[0])
echo "dc_loop_gain1 = $&dc_loop_gain1"
echo "dc_loop_gain2 = $&dc_loop_gain2"
echo "dc_loop_gain3 = $&dc_loop_gain3"
.endc

.end
