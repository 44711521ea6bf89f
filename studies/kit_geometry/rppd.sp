rppd geometries of rumble-sizer against the kit's rppd model at res_typ and 27 C
* geometry.inc sets w<n>_um, l<n>_um and b<n> of each slot
* 10 mV across each keeps the model's field-dependent terms out
.lib cornerRES.lib res_typ
.include geometry.inc
.temp 27
.param v_test=0.01

vr1 a1 0 dc {v_test}
xr1 a1 0 0 rppd w={w1_um*1e-6} l={l1_um*1e-6} b={b1}
vr2 a2 0 dc {v_test}
xr2 a2 0 0 rppd w={w2_um*1e-6} l={l2_um*1e-6} b={b2}
vr3 a3 0 dc {v_test}
xr3 a3 0 0 rppd w={w3_um*1e-6} l={l3_um*1e-6} b={b3}
vr4 a4 0 dc {v_test}
xr4 a4 0 0 rppd w={w4_um*1e-6} l={l4_um*1e-6} b={b4}
vr5 a5 0 dc {v_test}
xr5 a5 0 0 rppd w={w5_um*1e-6} l={l5_um*1e-6} b={b5}
vr6 a6 0 dc {v_test}
xr6 a6 0 0 rppd w={w6_um*1e-6} l={l6_um*1e-6} b={b6}

.control
op
let xr1_ohm = v(a1)/(-i(vr1))
let xr2_ohm = v(a2)/(-i(vr2))
let xr3_ohm = v(a3)/(-i(vr3))
let xr4_ohm = v(a4)/(-i(vr4))
let xr5_ohm = v(a5)/(-i(vr5))
let xr6_ohm = v(a6)/(-i(vr6))
print xr1_ohm xr2_ohm xr3_ohm xr4_ohm xr5_ohm xr6_ohm
.endc
.end
