inload: a phase buffer's input load on its core node, in the running ring at 0.9 V control

* fro_top's wiring, repeated with a 0 V sense source ahead of buffer 0 so that its
* input current can be read; it must change together with fro_top
xtune vctrl iref vtune vdd 0 fro_tune
xcore p0 p1 p2 p3 p4 vtune vdd 0 fro_core
vsense p0 in0 0
xbuf0 in0 out0 vdd 0 fro_buf
xbuf1 p4 out1 vdd 0 fro_buf
xbuf2 p3 out2 vdd 0 fro_buf
xbuf3 p2 out3 vdd 0 fro_buf
xbuf4 p1 out4 vdd 0 fro_buf

vdd vdd 0 {vdd}

* reference current with a finite output impedance
iref vdd iref dc 100u
rref vdd iref 1meg

* the top of the range, where the load costs the most frequency
vset ctrl 0 0.9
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
.save v(p0) v(p1) v(p2) v(p3) v(p4) vsense#branch

.control
set num_threads=1

op
let p0 = v(p0)
let p1 = v(p1)
let p2 = v(p2)
let p3 = v(p3)
let p4 = v(p4)
let kick = p0 + 1m
set level0 = $&kick
set level1 = $&p1
set level2 = $&p2
set level3 = $&p3
set level4 = $&p4
alterparam kick0 = $level0
alterparam kick1 = $level1
alterparam kick2 = $level2
alterparam kick3 = $level3
alterparam kick4 = $level4
reset

* The ring is at full swing within 1 ns and the buffers' bias loops settle
* within about 4 ns (bench startup), so the load is read from 6 to 8 ns, some
* 18 periods at 9 GHz. Samples before 6 ns are not kept.
tran 0.5p 8n 6n
linearize

* frequency at p0 from the first and the eleventh rising crossing of its mean
let mid = mean(v(p0))
let t_first = -1e30
let t_last = -1e30
meas tran t_first when v(p0)=$&mid rise=1 > /dev/null
meas tran t_last when v(p0)=$&mid rise=11 > /dev/null
if t_first = -1e30
  echo "ERROR: p0 does not cross its mean"
  quit 1
end
if t_last = -1e30
  echo "ERROR: p0 has fewer than 11 rising crossings from 6 to 8 ns"
  quit 1
end
let f_hz = 10 / (t_last - t_first)
let w = 2 * pi * f_hz

* fundamental of v(p0) and of the buffer's input current over the ten whole
* periods between the two crossings, as means over the record with zeros
* outside those periods; the current into the buffer is the sense source's
* branch current
let t = time
let inside = (t ge t_first) * (t le t_last)
let v0 = (v(p0) - mid) * inside
let i0 = vsense#branch * inside
let vc = mean(v0 * cos(w * t))
let vs = mean(v0 * sin(w * t))
let ic = mean(i0 * cos(w * t))
let is = mean(i0 * sin(w * t))
* Y = I / V with V = vc - j vs and I = ic - j is; their common factors cancel
let vmag2 = vc * vc + vs * vs
let g_s = (ic * vc + is * vs) / vmag2
let b_s = (ic * vs - is * vc) / vmag2
let cin_ff = 1e15 * b_s / w
let gin_us = 1e6 * g_s
let f_ghz = 1e-9 * f_hz
echo "f_ghz = $&f_ghz"
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"
.endc
.end
