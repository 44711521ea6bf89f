cascode135 bias candidate: current-mode bandgap reference into the hbt mirror
* point.inc sets the corner's model sections, .temp and the supplies; values.inc holds the design values;
* mirror.inc turns the reference's current to vcc and holds the hbt mirror, the cb base generator and the
* core as load (load.inc); the analysis comes from analysis.inc
.include point.inc
.include values.inc

* bandgap core: q1 with r1a across it, q2 (eight units) behind r0 with r1b across both
xp1 nam gp vdd vdd sg13_lv_pmos w=10u l=2u
vip nam na dc 0
xp2 nb gp vdd vdd sg13_lv_pmos w=10u l=2u
xq1 na na 0 0 npn13G2 Nx=1
xq2a nc nc 0 0 npn13G2 Nx=1
xq2b nc nc 0 0 npn13G2 Nx=1
xq2c nc nc 0 0 npn13G2 Nx=1
xq2d nc nc 0 0 npn13G2 Nx=1
xq2e nc nc 0 0 npn13G2 Nx=1
xq2f nc nc 0 0 npn13G2 Nx=1
xq2g nc nc 0 0 npn13G2 Nx=1
xq2h nc nc 0 0 npn13G2 Nx=1

* amplifier holding na at nb, its tail a copy of the branch
xp4 ntl gp vdd vdd sg13_lv_pmos w=5u l=2u
xnb ntl ntl 0 0 sg13_lv_nmos w=2u l=2u
xn0 nt ntl 0 0 sg13_lv_nmos w=2u l=2u
xn1 gp na nt 0 sg13_lv_nmos w=4u l=1u
xn2 nl nb nt 0 sg13_lv_nmos w=4u l=1u
xpl1 gp nl vdd vdd sg13_lv_pmos w=2.5u l=2u
xpl2 nl nl vdd vdd sg13_lv_pmos w=2.5u l=2u
xcc gp vdd cap_cmim w=30u l=30u

* start-up: xs3 copies q1's current, and the mirrors xs5-xs6 and xs7-xs8 pull it from ns against a
* sixteenth of the branch (xs4) and a weak pull-up (xs2), so xs1 pulls the pmos gates down until the
* diodes carry current; the amplifier alone would hold na at nb with the diodes off. The mirrors keep xs3
* out of saturation.
xs3 nsp na 0 0 npn13G2 Nx=1
xs5 nsp nsp vdd vdd sg13_lv_pmos w=2u l=1u
xs6 nsm nsp vdd vdd sg13_lv_pmos w=2u l=1u
xs7 nsm nsm 0 0 sg13_lv_nmos w=1u l=1u
xs8 ns nsm 0 0 sg13_lv_nmos w=1u l=1u
xs2 ns 0 vdd vdd sg13_lv_pmos w=0.15u l=20u
xs4 ns gp vdd vdd sg13_lv_pmos w=0.625u l=2u
xs1 gp ns 0 0 sg13_lv_nmos w=0.5u l=1u

.include mirror.inc
.include load.inc
.include analysis.inc
.end
