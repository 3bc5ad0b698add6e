* fro_tune: control voltage to vtune through a replica of the tuning PMOS
.subckt fro_tune vctrl iref vtune vdd vss

* The replica fixes the gate-source voltage per 1u/0.13u finger, so the ring can
* change its tuning finger count without touching this cell. More replica fingers
* scale the sink mirror along and keep the current per finger, at more power.
.param rep_fingers=1

* reference mirror, self-cascode
* upper half at five times the W/L of the lower half, so the lower half sits in
* triode and the iref pin stays near one V_GS (0.47 to 0.57 V)
xrefc iref iref nref vss sg13_lv_nmos w=20u l=0.2u ng=10
* lower half, W/L 20 for a moderate V_GS at 100 uA
xrefb nref iref vss vss sg13_lv_nmos w=20u l=1u ng=10

* floor current into the fold mirror
* one narrow finger, 2 um long, same 5:1 split as the input
xflc fold iref nfloor vss sg13_lv_nmos w=0.4u l=2u ng=1
* 10 um long to bring the floor down to about 0.5 uA
xflb nfloor iref vss vss sg13_lv_nmos w=0.4u l=10u ng=1

* NMOS leg, upper range
* Short channel on purpose. At 35 to 50 uA its V_GS drops with temperature,
* which keeps the hot slow corner ahead of slow_cold at the top of the range.
* W = 2 um gives 0.62 V of V_GS at 0.9 V and slow_cold and leaves 0.29 V of V_DS.
xvin fold vctrl nsource vss sg13_lv_nmos w=2u l=0.3u ng=1
* 7.3 kOhm typical, 35 uA at 0.9 V and slow_cold
xrn nsource vss vss rppd w=1u l=28u

* fold mirror 1:2
* wide, so its V_SG stays near 0.5 V and the converter drain keeps headroom
xpa fold fold vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20
* twice xpa
xpb sum fold vdd vdd sg13_lv_pmos w=80u l=0.5u ng=40

* PMOS leg, lower range
* The signal leg loses current as vctrl rises and its twin with the gate at vss
* does not, so the difference rises from the bottom of the range at every corner.
* The twin's resistor is 20% longer, which puts the zero of the difference at
* 0.1 to 0.15 V, below the range with margin, and keeps the floor small.
* 100 kOhm, a few uA per leg
xrsig vdd psig vss rppd w=0.5u l=190u
* own well tied to the source against body effect, W/L 8
xpsig dsig vctrl psig psig sg13_lv_pmos w=4u l=0.5u ng=2
* 120 kOhm
xrtwin vdd ptwin vss rppd w=0.5u l=228u
* same as xpsig
xptwin sum vss ptwin ptwin sg13_lv_pmos w=4u l=0.5u ng=2
* subtraction mirror 1:1, 1 um long for matching at a few uA
xda dsig dsig vss vss sg13_lv_nmos w=4u l=1u ng=2
xdb sum dsig vss vss sg13_lv_nmos w=4u l=1u ng=2

* sink mirror 1:2 per replica finger
* W/L 133 keeps it near weak inversion, so the output is still close to
* saturation at 0.1 V. The short length raises the mirror gain at the floor by
* about half but keeps more output current in the hot corner than a long one.
xxa sum sum vss vss sg13_lv_nmos w=40u l=0.3u ng=20
* twice xxa for each replica finger
xxb vtune sum vss vss sg13_lv_nmos w={80u*rep_fingers} l=0.3u ng={40*rep_fingers}

* replica, same finger as the tuning devices
xrep vtune vtune vdd vdd sg13_lv_pmos w={1u*rep_fingers} l=0.13u ng={rep_fingers}

.ends fro_tune
