npn13G2 y-parameters at one emitter current with added series base and emitter resistors
* point.inc sets the corner's model section, .temp, nx, ie (A) and vce (V)
.include point.inc
* added.inc sets rbadd and readd (ohm)
.include added.inc
.nodeset v(e1)=-0.9 v(e2)=-0.9

* the substrate sits on the bench emitter node below readd, as in hbt_unit.
* vce is held across the device and readd together, so the driver adds ie*readd to it.

* copy a: ac drive at the base
ie1 e1 0 dc {ie}
ce1 e1 0 1m
lb1 b1 0 1
cb1 p1 b1 1m
vb1 p1 0 dc 0 ac 1
ec1 r1 0 e1 0 1
vc1 c1 r1 dc {vce} ac 0
rba1 b1 bd1 {rbadd}
rea1 ed1 e1 {readd}
xq1 c1 bd1 ed1 e1 npn13G2 Nx={nx}

* copy b: ac drive at the collector
ie2 e2 0 dc {ie}
ce2 e2 0 1m
lb2 b2 0 1
cb2 p2 b2 1m
vb2 p2 0 dc 0 ac 0
ec2 r2 0 e2 0 1
vc2 c2 r2 dc {vce} ac 1
rba2 b2 bd2 {rbadd}
rea2 ed2 e2 {readd}
xq2 c2 bd2 ed2 e2 npn13G2 Nx={nx}

.control
set wr_vecnames
set wr_singlescale
op
let ic_ma = -i(vc1)*1e3
let vbe_v = -v(e1)
let vce_v = v(c1) - v(e1)
print ic_ma vbe_v vce_v

ac dec 40 1e9 1e12
let y11 = -i(vb1)
let y21 = -i(vc1)
let y12 = -i(vb2)
let y22 = -i(vc2)
wrdata sweep.dat y11 y12 y21 y22

* spot frequencies appended to one file, header once
foreach f 1e9 10e9 40e9 100e9 135e9 200e9
  ac lin 1 $f $f
  let y11 = -i(vb1)
  let y21 = -i(vc1)
  let y12 = -i(vb2)
  let y22 = -i(vc2)
  wrdata spot.dat y11 y12 y21 y22
  set appendwrite
  unset wr_vecnames
end
.endc
.end
