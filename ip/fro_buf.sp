* fro_buf: AC-coupled self-biased phase buffer, one per core node

* Open form: each feedback resistor's far end (feedback, feedback2) is a port of
* its own, so that bench bufloop can break either bias loop. In fro_buf both
* pairs are tied, so the product and the bench use the same devices.
.subckt fro_buf_open in out slice feedback slice2 feedback2 vdd vss

* input coupling, about 24 fF
* some 4x the slicer's gate, so about 90% of the core swing reaches it and in
* sees about 4 fF from 5 to 9 GHz; bottom plate on the gate side
xcouple in gate cap_cmim w=4.9u l=4.9u
* rhigh about 20 kOhm at tt; the bias loop crosses unity near 0.6 GHz
xfeedback feedback gate vss rhigh w=0.5u l=6u
xwiregate gate vss cparasitic c=0.5f

* self-biased slicer
* shared-drain fingers (ng even) halve the drain junction, which sets the
* inverter's own delay in this kit; the gate stays near 6 fF
xslicen slice gate vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
xslicep slice gate vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=2

* gain stages, fanout 1.3
* a fanout above about 1.4 loses swing at 9 GHz at tt
xgain1n gain1 slice vss vss sg13_lv_nmos w=1.57u l=0.13u ng=4
xgain1p gain1 slice vdd vdd sg13_lv_pmos w=2.75u l=0.13u ng=4
xgain2n gain2 gain1 vss vss sg13_lv_nmos w=2.06u l=0.13u ng=4
xgain2p gain2 gain1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4

* second coupling, about 46 fF
* The chain is cut here and re-centred, because a DC-coupled chain this close
* to its speed limit turns a small offset into a lost edge.
xcouple2 gain2 gate2 cap_cmim w=6.8u l=6.8u
xfeedback2 feedback2 gate2 vss rhigh w=0.5u l=6u
xwiregate2 gate2 vss cparasitic c=0.5f

* self-biased restoring stage
xrestoren slice2 gate2 vss vss sg13_lv_nmos w=2.3u l=0.13u ng=4
xrestorep slice2 gate2 vdd vdd sg13_lv_pmos w=4.21u l=0.13u ng=4

* predriver and driver, fanout about 1.6 and 1.2 into 30 fF
xpredrivern predrive slice2 vss vss sg13_lv_nmos w=3.61u l=0.13u ng=6
xpredriverp predrive slice2 vdd vdd sg13_lv_pmos w=6.61u l=0.13u ng=6
xdrivern out predrive vss vss sg13_lv_nmos w=5.67u l=0.13u ng=10
xdriverp out predrive vdd vdd sg13_lv_pmos w=9.58u l=0.13u ng=10
.ends fro_buf_open

.subckt fro_buf in out vdd vss
xbuffer in out bias bias bias2 bias2 vdd vss fro_buf_open
.ends fro_buf
