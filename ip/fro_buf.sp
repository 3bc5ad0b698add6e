* fro_buf: AC-coupled self-biased phase buffer, one per core node

* Open form: the feedback resistor's far end (feedback) is a port of its own, so
* that bench bufloop can break the bias loop between it and slice. In fro_buf
* both ports are tied, so the product and the bench use the same devices.
.subckt fro_buf_open in out slice feedback vdd vss

* input coupling and bias
* cmim about 25 fF, some 10x the gate node, so about 90% of the core swing
* reaches the gate while in sees under 2.5 fF; bottom plate on the gate side
xcouple in gate cap_cmim w=4u l=4u
* rhigh about 18 kOhm at minimum width and about 0.3 fF at each end; the
* slicer's 1/gm dominates the bias resistance, so tau is 0.13 to 0.7 ns
xfeedback feedback gate vss rhigh w=0.5u l=6u
* bottom plate and gate wiring estimate
xwiregate gate vss cparasitic c=0.5f

* self-biased slicer, one unit finger: the smallest gate that keeps in
* under 2.5 fF; P/N = 2 puts the trip near vdd/2 with balanced edges
xslicen slice gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xslicep slice gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* tapered chain, all in the slicer's unit fingers so that every stage
* has the slicer's trip point
* fanout 1: gain before any load is added
xamp1n amp1 slice vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xamp1p amp1 slice vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* fanout 2
xamp2n amp2 amp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xamp2p amp2 amp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* fanout 2
xamp3n amp3 amp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xamp3p amp3 amp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
* fanout 2; about 40 ps edges into 30 fF at tt
xdrivern out amp3 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
xdriverp out amp3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
.ends fro_buf_open

.subckt fro_buf in out vdd vss
xbuffer in out bias bias vdd vss fro_buf_open
.ends fro_buf
