* fro_stage: resistor-loaded NMOS stage of the feed-forward ring
.subckt fro_stage prev prev2 out vtune vdd vss

* direct and forward devices, alpha = 2 by finger count
* 1.5 um fingers in pairs that share a drain, so the two devices interleave with the other
* stages' in one row; W sets gm/ID near 8 at the slow corner with tuning fully on, gmR near 1.2
xdirect out prev vss vss sg13_lv_nmos w=6u l=0.13u ng=4
* twice the direct device, same finger, so alpha tracks over process
xforward out prev2 vss vss sg13_lv_nmos w=12u l=0.13u ng=8

* load: 4.8 squares of rppd, trimmed from 6 so that the drawn core, with 15 fF of wiring on
* every node, still reaches 8 GHz at every corner; the bottom of the range stays below 6 GHz
* at the fast corner
* drawn as two 0.5 um halves in parallel, one on each side of the array's centre
xload0 vdd out vss rppd w=0.5u l=4.8u
xload1 vdd out vss rppd w=0.5u l=4.8u

* tuning device, triode beside the load; 1 um fingers match the replica in fro_tune
xtune out vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12

.ends fro_stage
