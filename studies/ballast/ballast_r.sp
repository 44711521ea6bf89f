* hbt_unit's emitter ballast: one rppd 2 um wide, 1.24 um long, bar 0, at res_typ and 27 C
* hand value 260 ohm/sq x 1.24/2.012 sq + 2 heads x 35 ohm um / 2 um = 160.24 + 35 = 195.24 ohm
.lib cornerRES.lib res_typ
.param w_um=2 l_um=1.24 v_test=0.1
vt a 0 dc {v_test}
xrb a 0 0 rppd w={w_um*1e-6} l={l_um*1e-6} b=0
.control
op
let ballast_ohm = 0.1/(-i(vt))
echo ballast_ohm = $&ballast_ohm
.endc
.end
