cap_cmim geometries of rumble-sizer against the kit's cap_cmim model at cap_typ, 135 GHz
* geometry.inc sets w<n>_um and l<n>_um of each slot
.lib cornerCAP.lib cap_typ
.include geometry.inc
.temp 27

vc1 a1 0 dc 0 ac 1
xc1 a1 0 cap_cmim w={w1_um*1e-6} l={l1_um*1e-6}
vc2 a2 0 dc 0 ac 1
xc2 a2 0 cap_cmim w={w2_um*1e-6} l={l2_um*1e-6}
vc3 a3 0 dc 0 ac 1
xc3 a3 0 cap_cmim w={w3_um*1e-6} l={l3_um*1e-6}
vc4 a4 0 dc 0 ac 1
xc4 a4 0 cap_cmim w={w4_um*1e-6} l={l4_um*1e-6}
vc5 a5 0 dc 0 ac 1
xc5 a5 0 cap_cmim w={w5_um*1e-6} l={l5_um*1e-6}

.control
ac lin 1 135e9 135e9
let omega = 2*pi*real(frequency)
let xc1_f = imag(-i(vc1)/v(a1))/omega
let xc2_f = imag(-i(vc2)/v(a2))/omega
let xc3_f = imag(-i(vc3)/v(a3))/omega
let xc4_f = imag(-i(vc4)/v(a4))/omega
let xc5_f = imag(-i(vc5)/v(a5))/omega
print xc1_f xc2_f xc3_f xc4_f xc5_f
.endc
.end
