* fro_tune: control voltage to vtune through a replica of the tuning PMOS
.subckt fro_tune vctrl iref vtune vdd vss

* The replica fixes the gate-source voltage per 1u/0.13u finger, so the ring can
* change its tuning finger count without touching this cell. More replica fingers
* scale the sink mirror and the level shift along and keep the current per finger.
.param rep_fingers=1

* reference mirror, self-cascode
* upper half at five times the W/L of the lower half, so the lower half sits in
* triode. The 0.5 um upper length keeps the copies within 2% over the corners
* at their drain levels.
xrefc iref iref nref vss sg13_lv_nmos w=50u l=0.5u ng=10
xrefb nref iref vss vss sg13_lv_nmos w=20u l=1u ng=10

* pair tails, 11 uA each
xtailcc ctrl_source iref ctrl_tail vss sg13_lv_nmos w=5.5u l=0.5u ng=1
xtailcb ctrl_tail iref vss vss sg13_lv_nmos w=2.2u l=1u ng=1
xtailrc ref_source iref ref_tail vss sg13_lv_nmos w=5.5u l=0.5u ng=1
xtailrb ref_tail iref vss vss sg13_lv_nmos w=2.2u l=1u ng=1

* 2 uA bias for the floor and the standing currents
xbiasc pbias iref nbias vss sg13_lv_nmos w=1u l=0.5u ng=1
xbiasb nbias iref vss vss sg13_lv_nmos w=0.4u l=1u ng=1
xbiasd pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2

* pair reference at vdd/2
* The reference follows the supply on purpose. At 1.08 V the pair steers
* earlier and hands the slow corners the whole tail current by 0.9 V, while at
* 1.32 V about 3% is still on the reference side there.
xdivt vdd ref vss rhigh w=0.5u l=60u
xdivb ref vss vss rhigh w=0.5u l=60u

* converter, upper range
* Degenerated pair, two tails of 11 uA. The pair's V_GS cancels, so its output
* at 0.9 V is the sum of the tails, a copy of iref, and the rppd sets the slope
* below that. Wide devices keep V_GS low for tail headroom at slow_cold.
xpairc fold vctrl ctrl_source vss sg13_lv_nmos w=20u l=0.5u ng=10
xpairr vdd ref ref_source vss sg13_lv_nmos w=20u l=0.5u ng=10
* 10.8 kOhm typical
xrpair ctrl_source ref_source vss rppd w=1u l=40u

* fold mirror 1:2
xpa fold fold vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10
xpb sum fold vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20

* standing current in the fold mirror, 2 uA
* At 0.2 V the pair leaves the fold mirror 60 nA or less, and its gate node then
* took microseconds to follow a step. The subtraction mirror carries twice this
* current, so both copies cancel in sum.
xstandc fold iref nstand vss sg13_lv_nmos w=1u l=0.5u ng=1
xstandb nstand iref vss vss sg13_lv_nmos w=0.4u l=1u ng=1

* converter, lower range
* The signal leg loses current as vctrl rises and its twin with the gate at vss
* does not, so the difference rises from the bottom of the range at every corner.
* The twin's resistor is 20% longer, which puts the zero of the difference at
* 0.1 to 0.15 V, below the range with margin.
* 100 kOhm, a few uA per leg
xrsig vdd psig vss rppd w=0.5u l=190u
* own well tied to the source against body effect, W/L 8
xpsig dsig vctrl psig psig sg13_lv_pmos w=4u l=0.5u ng=2
* 120 kOhm
xrtwin vdd ptwin vss rppd w=0.5u l=228u
xptwin sum vss ptwin ptwin sg13_lv_pmos w=4u l=0.5u ng=2
* subtraction mirror 1:1
xda dsig dsig vss vss sg13_lv_nmos w=4u l=1u ng=2
xdb sum dsig vss vss sg13_lv_nmos w=4u l=1u ng=2
* standing current, 4 uA, which also keeps dsig fast once xpsig is off near 0.9 V
xstandd dsig pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* floor, 0.25 uA
xfloor sum pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* sink mirror 1:2 per replica finger, drain-matched
* At the top of the range vtune falls to 0.05 to 0.06 V at the slow corners, so
* the output runs in triode. A diode input would then lose up to 40% of the copy.
* Instead the input drain (sum) is held at vtune. xshift sits on vtune and
* xsense on sum, and xsense turns the difference into the common gate (drive).
* Where vtune rises above the gate drive, near the bottom of the range, the loop
* gives up gracefully and xsense only closes a diode around xxa.
* In triode drive moves sum and vtune almost alike, so little loop gain is left
* at the top at the slow corners. The level shift therefore takes its bias from
* the fold mirror, 10 and 5 uA at the top and a few hundred nA at the bottom,
* where the bias would otherwise leak into the replica.
xlevel stack fold vdd vdd sg13_lv_pmos w={8u*rep_fingers} l=0.5u ng={4*rep_fingers}
xsensep drive fold vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* xstack and xcasc hold the drain of xsense one V_GS above sum, as the drain of
* xshift is above vtune, so short devices keep the offset between sum and vtune
* small and the shift node fast.
xshift shift shift vtune vss sg13_lv_nmos w={8u*rep_fingers} l=0.5u ng={4*rep_fingers}
xstack stack stack shift vss sg13_lv_nmos w={8u*rep_fingers} l=0.5u ng={4*rep_fingers}
* 7.5% wider than half of xshift, which holds sum 0.5 to 3 mV above vtune at 0.9 V
* at the slow corners. At exactly half, vtune falls to 0.03 to 0.04 V there, where
* the loop has too little gain to settle within 50 ns.
xsense middle shift sum vss sg13_lv_nmos w=4.3u l=0.5u ng=2
xcasc drive stack middle vss sg13_lv_nmos w=4u l=0.5u ng=2
* xshift sinks twice xsense's current into vtune, which cancels the bias that
* xsense adds to the input, so the replica sees only the converter and the floor
* 0.25 um long, which keeps the gate capacitance on drive near 30 fF
xxa sum drive vss vss sg13_lv_nmos w=5u l=0.25u ng=5
xxb vtune drive vss vss sg13_lv_nmos w={10u*rep_fingers} l=0.25u ng={10*rep_fingers}

* replica, same finger as the tuning devices
xrep vtune vtune vdd vdd sg13_lv_pmos w={1u*rep_fingers} l=0.13u ng={rep_fingers}

.ends fro_tune
