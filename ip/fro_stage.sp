* fro_stage: resistor-loaded NMOS stage of the feed-forward ring
.subckt fro_stage prev prev2 out vtune vdd vss

* direct and forward devices, alpha = 2 by finger count
* 3 um fingers keep gm/ID near 8 at the slow corner with tuning fully on, so gmR stays near 1.2
xdirect out prev vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* twice the direct device, same finger, so alpha tracks over process
xforward out prev2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4

* load: 6 squares of rppd set the bottom of the tuning range below 6 GHz at the fast corner
xload vdd out vss rppd w=1u l=6u

* tuning device, triode beside the load; 1 um fingers match the replica in fro_tune
xtune out vtune vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12

.ends fro_stage
