* fro_buf: AC-coupled self-biased phase buffer, one per core node

* Open form: each feedback resistor's far end (feedback, feedback2, feedback3)
* is a port of its own, so that bench bufloop can break any of the three bias
* loops. In fro_buf they are tied, so the product and the bench use the same
* devices.
.subckt fro_buf_open in out slice feedback slice2 feedback2 feedback3 vdd vss

* input coupling, about 37 fF
* some 6x the gate node, so about 87% of the core swing reaches it; bottom
* plate on the gate side
xcouple in gate cap_cmim w=4.9u l=4.9u
* rhigh about 20 kOhm at tt; the bias loop crosses unity near 0.6 GHz
xfeedback feedback gate vss rhigh w=0.5u l=6u
xwiregate gate vss cparasitic c=0.5f

* self-biased slicer
* shared-drain fingers (ng even) halve the drain junction, which sets the
* inverter's own delay in this kit. The slicer sets the input load (5.3 fF at
* tt, 5.85 fF at fast, bench inload). Its faster edge into gain1 cut the
* buffer's mismatch spread by about 15%, and 10% narrower it loses the duty at
* slow_cold.
xslicen slice gate vss vss sg13_lv_nmos w=1.56u l=0.13u ng=2
xslicep slice gate vdd vdd sg13_lv_pmos w=2.73u l=0.13u ng=2

* gain stages, fanout 1.0 and 1.3
* A fanout above about 1.4 loses swing at 9 GHz at tt. Gain stages 1.5x wider
* slowed a smaller slicer's edge and more than doubled the mismatch spread.
xgain1n gain1 slice vss vss sg13_lv_nmos w=1.57u l=0.13u ng=4
xgain1p gain1 slice vdd vdd sg13_lv_pmos w=2.75u l=0.13u ng=4
xgain2n gain2 gain1 vss vss sg13_lv_nmos w=2.06u l=0.13u ng=4
xgain2p gain2 gain1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4

* second coupling, about 140 fF
* The chain is cut here and re-centred, because a DC-coupled chain this close
* to its speed limit turns a small offset into a lost edge.
xcouple2 gain2 gate2 cap_cmim w=9.6u l=9.6u
* half the first loop's resistance, so that this loop still crosses unity near
* 1 GHz with the larger coupling capacitor
xfeedback2 feedback2 gate2 vss rhigh w=1u l=6u
xwiregate2 gate2 vss cparasitic c=0.5f

* self-biased restoring stage
* It carried the largest share of the mismatch spread at half this width. The
* kit draws the length mismatch (2 nm) once per instance, whatever its area, so
* wider devices cut only the threshold part, about half of the spread.
xrestoren slice2 gate2 vss vss sg13_lv_nmos w=4.6u l=0.13u ng=4
xrestorep slice2 gate2 vdd vdd sg13_lv_pmos w=8.42u l=0.13u ng=4

* predriver, fanout about 1.2
xpredrivern predrive slice2 vss vss sg13_lv_nmos w=5.42u l=0.13u ng=6
xpredriverp predrive slice2 vdd vdd sg13_lv_pmos w=9.92u l=0.13u ng=6

* third coupling, about 55 fF, into the driver
* Held at its own trip point, the driver keeps its output's mean near vdd/2
* even where the stages before it cannot reach the rails, as with fast devices
* at 1.08 V at the top of the range, where a DC-coupled driver turns the
* predriver's uneven slewing into a duty error. The driver's gate gets 72 to
* 76% of the predriver's swing (tt, and fast devices at 1.08 V and -20 C); the
* feedback resistor and the smaller drive cost some output swing. A larger
* coupling or resistor settles later after the core's common step: start-up at
* tt and 0.9 V takes 1.82 ns with an 8 um square and 3 um of rhigh, or with
* this square and 6 um, against 1.71 ns. A 5 um square leaves the outputs at
* 0.09 and 1.10 V at tt and 0.9 V.
xcouple3 predrive gate3 cap_cmim w=6u l=6u
* rhigh about 6.8 kOhm at tt; the loop crosses unity near 1.6 GHz at tt
xfeedback3 feedback3 gate3 vss rhigh w=1u l=4.5u
xwiregate3 gate3 vss cparasitic c=0.5f

* self-biased driver into 30 fF
xdrivern out gate3 vss vss sg13_lv_nmos w=5.67u l=0.13u ng=10
xdriverp out gate3 vdd vdd sg13_lv_pmos w=9.58u l=0.13u ng=10
.ends fro_buf_open

.subckt fro_buf in out vdd vss
xbuffer in out bias bias bias2 bias2 out vdd vss fro_buf_open
.ends fro_buf
