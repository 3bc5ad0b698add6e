nodecap: small-signal capacitance of each fro_core node at the operating point
.include ip/fro_core.sp

vdd vdd 0 {vdd}

* V_SG of 0.75 V on the tuning devices keeps vtune near the middle of its range at
* every corner (tt 0.45 V in 0.23 to 0.67 V, slow 0.33 V in 0.06 to 0.53 V, fast
* 0.57 V in 0.42 to 0.81 V, bench tunebias at 0.9 and 0.2 V control)
vtune vtune 0 {vdd - 0.75}

* free copy for the operating point
xfree free0 free1 free2 free3 free4 vtune vdd 0 fro_core

* measured copy, every node held at the free copy's level
.param level0=0 level1=0 level2=0 level3=0 level4=0
xdut p0 p1 p2 p3 p4 vtune vdd 0 fro_core
vhold0 p0 0 dc {level0} ac 0
vhold1 p1 0 dc {level1} ac 0
vhold2 p2 0 dc {level2} ac 0
vhold3 p3 0 dc {level3} ac 0
vhold4 p4 0 dc {level4} ac 0

* With AC 1 on one node and every other node at AC ground, the current into the
* node is G + jwC. C counts the drains and the load on the node, the gates it
* drives with their overlap to the held nodes, and the wire with its coupling to
* the other core nodes in full. It leaves out the Miller effect of the running
* ring, where the neighbours swing 72 and 144 degrees apart; that part is the same
* on every node of a symmetric core. The gm of a device does not enter, because
* its gate is another node and is held.

.control
set num_threads=1

* operating point of the free copy
let free_level0 = -1e30
op
let free_level0 = v(free0)
if free_level0 = -1e30
  echo "ERROR: no operating point for the free core"
  quit 1
end
let free_levels = vector(5)
let free_levels[0] = v(free0)
let free_levels[1] = v(free1)
let free_levels[2] = v(free2)
let free_levels[3] = v(free3)
let free_levels[4] = v(free4)
let supply = v(vdd)
if vecmin(free_levels) < 0.05
  echo "ERROR: a core node sits at ground in the free operating point"
  quit 1
end
if vecmax(free_levels) > supply - 0.05
  echo "ERROR: a core node sits at the supply in the free operating point"
  quit 1
end

* The five nodes of a symmetric ring agree at its operating point. A failed op
* falls back to a transient one, which can leave the ring anywhere.
let op_spread_mv = 1000 * (vecmax(free_levels) - vecmin(free_levels))
if op_spread_mv > 1
  echo "ERROR: the core nodes disagree by $&op_spread_mv mV at the operating point"
  quit 1
end
let level = free_levels[0]
set level0 = $&level
let level = free_levels[1]
set level1 = $&level
let level = free_levels[2]
set level2 = $&level
let level = free_levels[3]
set level3 = $&level
let level = free_levels[4]
set level4 = $&level
alterparam level0 = $level0
alterparam level1 = $level1
alterparam level2 = $level2
alterparam level3 = $level3
alterparam level4 = $level4
reset

* the hold sources of the measured copy must carry no DC current
let hold_ua = -1e30
op
let hold_currents = vector(5)
let hold_currents[0] = abs(vhold0#branch)
let hold_currents[1] = abs(vhold1#branch)
let hold_currents[2] = abs(vhold2#branch)
let hold_currents[3] = abs(vhold3#branch)
let hold_currents[4] = abs(vhold4#branch)
let hold_ua = 1e6 * vecmax(hold_currents)
if hold_ua = -1e30
  echo "ERROR: no operating point for the held core"
  quit 1
end
if hold_ua > 1
  echo "ERROR: $&hold_ua uA in a hold source, so the held core is off the free operating point"
  quit 1
end

* one node driven at a time, read at 1 GHz and again at 8 GHz
* ngspice's "ac lin 2" returns a single point, so the sweep has eight, 1 GHz apart.
* A failed ac leaves the previous plot in place, where the node now driven
* reads 0 V, so the drive is checked before the current is used.
foreach node 0 1 2 3 4
  alter vhold$node acmag = 1
  let drive = 0
  ac lin 8 1g 8g
  let drive = mag(v(p$node))
  if drive[0] < 0.999
    echo "ERROR: no AC result with p$node driven"
    quit 1
  end
  let cap_here = imag(-i(vhold$node)) / (2 * pi * frequency)
  let cap_1g = cap_here[0]
  let cap_8g = cap_here[7]
  set cap_1g_$node = $&cap_1g
  set cap_8g_$node = $&cap_8g
  alter vhold$node acmag = 0
end

let caps = vector(5)
let caps[0] = $cap_1g_0
let caps[1] = $cap_1g_1
let caps[2] = $cap_1g_2
let caps[3] = $cap_1g_3
let caps[4] = $cap_1g_4
let caps_8g = vector(5)
let caps_8g[0] = $cap_8g_0
let caps_8g[1] = $cap_8g_1
let caps_8g[2] = $cap_8g_2
let caps_8g[3] = $cap_8g_3
let caps_8g[4] = $cap_8g_4
if vecmin(caps) <= 0
  echo "ERROR: a core node reads no capacitance"
  quit 1
end

let c_p0_ff = 1e15 * caps[0]
let c_p1_ff = 1e15 * caps[1]
let c_p2_ff = 1e15 * caps[2]
let c_p3_ff = 1e15 * caps[3]
let c_p4_ff = 1e15 * caps[4]
let c_mean_ff = 1e15 * mean(caps)
let spread_pct = 100 * (vecmax(caps) - vecmin(caps)) / mean(caps)
* how far C moves from 1 to 8 GHz, worst node; near zero with capacitance alone
let c_8g_shift_pct = 100 * vecmax(abs(caps_8g / caps - 1))
echo "c_p0_ff = $&c_p0_ff"
echo "c_p1_ff = $&c_p1_ff"
echo "c_p2_ff = $&c_p2_ff"
echo "c_p3_ff = $&c_p3_ff"
echo "c_p4_ff = $&c_p4_ff"
echo "c_mean_ff = $&c_mean_ff"
echo "spread_pct = $&spread_pct"
echo "c_8g_shift_pct = $&c_8g_shift_pct"
.endc
.end
