* fro_core: five fro_stage instances in a feed-forward ring
.include fro_stage.sp

.subckt fro_core p0 p1 p2 p3 p4 vtune vdd vss

* stage k drives p[k] from p[k-1], and from p[k-2] through the forward device
xstage0 p4 p3 p0 vtune vdd vss fro_stage
xstage1 p0 p4 p1 vtune vdd vss fro_stage
xstage2 p1 p0 p2 vtune vdd vss fro_stage
xstage3 p2 p1 p3 vtune vdd vss fro_stage
xstage4 p3 p2 p4 vtune vdd vss fro_stage

.ends fro_core
