fro tuning, vctrl 0.2 to 0.9 V in 0.1 V steps
.include ip/fro_top.sp

xdut vctrl iref out0 out1 out2 out3 out4 vdd 0 fro_top
vdd vdd 0 {vdd}

* reference current with a finite output impedance
iref vdd iref dc 100u
rref vdd iref 1meg

* control through a series resistor; each point is its own run from its operating point
.param control=0.2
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
.ic v(xdut.p0)={kick0} v(xdut.p1)={kick1} v(xdut.p2)={kick2} v(xdut.p3)={kick3} v(xdut.p4)={kick4}

.option method=gear reltol=1e-4
.save v(ctrl) v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.vtune) v(out0) v(out1) v(out2) v(out3) v(out4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* Each point runs 14 ns and the last 4 ns are measured: where start-up takes past 3 ns, the
* buffers' couplings take up to about 10 ns to settle.
set count = 0
while $count < 8
  let control = 0.2 + 0.1 * $count
  set control = $&control
  alterparam control = $control
  reset
  op
  let level0 = v(xdut.p0) + 1m
  let level1 = v(xdut.p1)
  let level2 = v(xdut.p2)
  let level3 = v(xdut.p3)
  let level4 = v(xdut.p4)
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
  tran 1p 14n
  let vctrl = v(ctrl)
  let p0 = v(xdut.p0)
  let vtune = v(xdut.vtune)
  let out0 = v(out0)
  let out1 = v(out1)
  let out2 = v(out2)
  let out3 = v(out3)
  let out4 = v(out4)
  wrdata tune_{$count}.dat vctrl p0 vtune out0 out1 out2 out3 out4
  let count = $count + 1
  set count = $&count
end
.endc
.end
