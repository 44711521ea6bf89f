* hbt_unit's emitter ballast: one rppd 4 um wide, 2.74 um long, bar 0, at res_typ and 27 C
* hand value 260 ohm/sq x 2.74/4.012 sq + 2 heads x 35 ohm um / 4 um = 177.57 + 17.5 = 195.07 ohm
.lib cornerRES.lib res_typ
.param w_um=4 l_um=2.74 v_test=0.1
vt a 0 dc {v_test}
xrb a 0 0 rppd w={w_um*1e-6} l={l_um*1e-6} b=0
.control
op
let ballast_ohm = 0.1/(-i(vt))
echo ballast_ohm = $&ballast_ohm
.endc
.end
