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

* 2 uA bias for the level shift and the floor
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

* floor, 0.25 uA
xfloor sum pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* sink mirror 1:2 per replica finger, drain-matched
* At the top of the range vtune falls to 0.05 to 0.07 V at the slow corners, so
* the output runs in triode. A diode input would then lose up to 40% of the copy.
* Instead the input drain (sum) is held at vtune. xshift sits on vtune and
* xsense on sum at the same current density, and xsense turns the difference
* into the common gate (drive). Where vtune rises above the gate drive, near
* the bottom of the range, the loop gives up gracefully and xsense only
* closes a diode around xxa.
xlevel shift pbias vdd vdd sg13_lv_pmos w={8u*rep_fingers} l=2u ng={4*rep_fingers}
xsensep drive pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=2
* long, so the offset between sum and vtune stays within a few mV
xshift shift shift vtune vss sg13_lv_nmos w={8u*rep_fingers} l=4u ng={4*rep_fingers}
xsense drive shift sum vss sg13_lv_nmos w=4u l=4u ng=2
* xshift sinks twice xsense's current into vtune, which cancels the bias that
* xsense adds to the input, so the replica sees only the converter and the floor
xxa sum drive vss vss sg13_lv_nmos w=20u l=1u ng=10
xxb vtune drive vss vss sg13_lv_nmos w={40u*rep_fingers} l=1u ng={20*rep_fingers}

* replica, same finger as the tuning devices
xrep vtune vtune vdd vdd sg13_lv_pmos w={1u*rep_fingers} l=0.13u ng={rep_fingers}

.ends fro_tune
