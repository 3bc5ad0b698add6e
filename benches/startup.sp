fro start-up from the operating point with a 1 mV kick on p0
.include ip/fro_top.sp

xdut vctrl iref out0 out1 out2 out3 out4 vdd 0 fro_top
vdd vdd 0 {vdd}

* reference current with a finite output impedance
iref vdd iref dc 100u
rref vdd iref 1meg

* control through a series resistor, as from a loop filter
vset ctrl 0 {vctrl}
rctrl ctrl vctrl 10k

* 30 fF at every phase output
xload0 out0 0 cparasitic c=30f
xload1 out1 0 cparasitic c=30f
xload2 out2 0 cparasitic c=30f
xload3 out3 0 cparasitic c=30f
xload4 out4 0 cparasitic c=30f

* The kick: the core nodes are held at their operating point, p0 1 mV above it, and released at
* t = 0. The levels are filled in after the op.
.param kick0=0 kick1=0 kick2=0 kick3=0 kick4=0
.ic v(xdut.p0)={kick0} v(xdut.p1)={kick1} v(xdut.p2)={kick2} v(xdut.p3)={kick3} v(xdut.p4)={kick4}

.option method=gear reltol=1e-4
.save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(out0) v(out1) v(out2) v(out3) v(out4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let p0 = v(xdut.p0)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p3 = v(xdut.p3)
let p4 = v(xdut.p4)
let spread = abs(p0 - p1) + abs(p1 - p2) + abs(p2 - p3) + abs(p3 - p4) + abs(p4 - p0)
let spread_mv = 1000 * spread
echo "op_spread_mv = $&spread_mv"
echo "p0=$&p0,p1=$&p1,p2=$&p2,p3=$&p3,p4=$&p4" > startup_op.txt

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

* 3 ns after the kick; t_lock_ns reads 3 when the ring never settles in the wanted mode
tran 0.5p 3n
let p0 = v(xdut.p0)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p3 = v(xdut.p3)
let p4 = v(xdut.p4)
let out0 = v(out0)
let out1 = v(out1)
let out2 = v(out2)
let out3 = v(out3)
let out4 = v(out4)
wrdata startup.dat p0 p1 p2 p3 p4 out0 out1 out2 out3 out4
.endc
.end
