cascode135 bias candidate: beta multiplier (constant-gm) reference into the hbt mirror
* point.inc sets the corner's model sections, .temp and the supplies; values.inc holds the design values;
* mirror.inc turns the reference's current to vcc and holds the hbt mirror, the cb base generator and the
* core as load (load.inc); the analysis comes from analysis.inc
.include point.inc
.include values.inc

* m2, four m1 wide, with rb in its source; the pmos pair copies m1's current into m2
xp1 nam gp vdd vdd sg13_lv_pmos w=10u l=2u
vip nam na dc 0
xp2 gp gp vdd vdd sg13_lv_pmos w=10u l=2u
xm1 na na 0 0 sg13_lv_nmos w=10u l=2u
xm2 gp na nsb 0 sg13_lv_nmos w=10u l=2u m=4

* start-up: ns stays high while m1 is off and pulls the pmos gates down
xs2 ns 0 vdd vdd sg13_lv_pmos w=0.2u l=10u
xs3 ns na 0 0 sg13_lv_nmos w=2u l=0.5u
xs1 gp ns 0 0 sg13_lv_nmos w=0.5u l=1u

* a start for the operating point, which gmin stepping misses at fast_cold and -40 C; the start-up runs take
* none, as in mirror.inc
.if (startup_run == 0)
.nodeset v(na)=0.35 v(gp)=0.75
.endif

.include mirror.inc
.include load.inc
.include analysis.inc
.end
