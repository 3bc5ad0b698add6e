* fro_core: five fro_stage instances in a feed-forward ring
.include fro_stage.sp

.subckt fro_core p0 p1 p2 p3 p4 vtune vdd vss

* stage k drives p[k] from p[k-1], and from p[k-2] through the forward device
xstage0 p4 p3 p0 vtune vdd vss fro_stage
xstage1 p0 p4 p1 vtune vdd vss fro_stage
xstage2 p1 p0 p2 vtune vdd vss fro_stage
xstage3 p2 p1 p3 vtune vdd vss fro_stage
xstage4 p3 p2 p4 vtune vdd vss fro_stage

* estimated wire loads until the core is drawn
* 2 fF a node covers the direct link, the forward link and the tap to the buffer
xwire0 p0 vss cparasitic c=2f
xwire1 p1 vss cparasitic c=2f
xwire2 p2 vss cparasitic c=2f
xwire3 p3 vss cparasitic c=2f
xwire4 p4 vss cparasitic c=2f
xwiretune vtune vss cparasitic c=10f

.ends fro_core
