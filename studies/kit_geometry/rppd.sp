resistor geometries of rumble-sizer against the kit's rppd, rsil and rhigh models
* corner.inc sets the section of cornerRES.lib and the temperature, geometry.inc w<n>_um, l<n>_um and b<n>
* of each slot: 1 to 6 rppd, 7 to 9 rsil, 10 to 12 rhigh
* 10 mV across each keeps the model's field-dependent terms out
.include corner.inc
.include geometry.inc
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
vr7 a7 0 dc {v_test}
xr7 a7 0 0 rsil w={w7_um*1e-6} l={l7_um*1e-6} b={b7}
vr8 a8 0 dc {v_test}
xr8 a8 0 0 rsil w={w8_um*1e-6} l={l8_um*1e-6} b={b8}
vr9 a9 0 dc {v_test}
xr9 a9 0 0 rsil w={w9_um*1e-6} l={l9_um*1e-6} b={b9}
vr10 a10 0 dc {v_test}
xr10 a10 0 0 rhigh w={w10_um*1e-6} l={l10_um*1e-6} b={b10}
vr11 a11 0 dc {v_test}
xr11 a11 0 0 rhigh w={w11_um*1e-6} l={l11_um*1e-6} b={b11}
vr12 a12 0 dc {v_test}
xr12 a12 0 0 rhigh w={w12_um*1e-6} l={l12_um*1e-6} b={b12}

.control
op
let xr1_ohm = v(a1)/(-i(vr1))
let xr2_ohm = v(a2)/(-i(vr2))
let xr3_ohm = v(a3)/(-i(vr3))
let xr4_ohm = v(a4)/(-i(vr4))
let xr5_ohm = v(a5)/(-i(vr5))
let xr6_ohm = v(a6)/(-i(vr6))
let xr7_ohm = v(a7)/(-i(vr7))
let xr8_ohm = v(a8)/(-i(vr8))
let xr9_ohm = v(a9)/(-i(vr9))
let xr10_ohm = v(a10)/(-i(vr10))
let xr11_ohm = v(a11)/(-i(vr11))
let xr12_ohm = v(a12)/(-i(vr12))
print xr1_ohm xr2_ohm xr3_ohm xr4_ohm xr5_ohm xr6_ohm xr7_ohm xr8_ohm xr9_ohm xr10_ohm xr11_ohm xr12_ohm
.endc
.end
