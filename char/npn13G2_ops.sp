npn13G2 y-parameters at the two operating points of a cascode
* ops.inc sets the corner's model sections, .temp, ie (A), vcc, the ce's reverse bias vr, the generator's
* ceiling vclamp and the output resistor's drop vout_drop (V), the drawn ballast, fzero (Hz) and the
* emitters' starting guess, and draws the ce feed and the stabilising resistor on nfeed and nstab
* each device is a three-port (base, collector, substrate) against its emitter, one copy a driven port
.include ops.inc

* one unit's ballast at the unit current, and the drawn ce feed and stabilising resistor
iball 0 nball dc {ie}
xball nball 0 0 rppd w={ball_w} l={ball_l} b=0
ifeed 0 nfeed dc 10u
istab 0 nstab dc 10u

* cb base by its law, the ce's vbe, the ballast drop and the cb's vbe above vr, clamped under vcc
bvcb nvcb 0 v = min(v(nball) - v(e1) - v(e4) + vr, vclamp)

* cb device, copies 4-6: collector at vcc less the output drop and the base bias, substrate at ground
ie4 e4 0 dc {ie}
ce4 e4 0 1m
lb4 b4 0 1
cb4 p4 b4 1m
vb4 p4 0 dc 0 ac 1
er4 r4 0 nvcb 0 -1
vc4 c4 r4 dc {vcc - vout_drop} ac 0
eq4 q4 0 nvcb 0 -1
vs4 s4 q4 dc 0 ac 0
xq4 c4 b4 e4 s4 npn13G2 Nx=1

ie5 e5 0 dc {ie}
ce5 e5 0 1m
lb5 b5 0 1
cb5 p5 b5 1m
vb5 p5 0 dc 0 ac 0
er5 r5 0 nvcb 0 -1
vc5 c5 r5 dc {vcc - vout_drop} ac 1
eq5 q5 0 nvcb 0 -1
vs5 s5 q5 dc 0 ac 0
xq5 c5 b5 e5 s5 npn13G2 Nx=1

ie6 e6 0 dc {ie}
ce6 e6 0 1m
lb6 b6 0 1
cb6 p6 b6 1m
vb6 p6 0 dc 0 ac 0
er6 r6 0 nvcb 0 -1
vc6 c6 r6 dc {vcc - vout_drop} ac 0
eq6 q6 0 nvcb 0 -1
vs6 s6 q6 dc 0 ac 1
xq6 c6 b6 e6 s6 npn13G2 Nx=1

* ce device, copies 1-3: vce is the cb base less the cb's vbe and the ballast drop, and the substrate lies the
* drop below the emitter
ie1 e1 0 dc {ie}
ce1 e1 0 1m
lb1 b1 0 1
cb1 p1 b1 1m
vb1 p1 0 dc 0 ac 1
er1 r1 0 poly(4) nvcb 0 e1 0 e4 0 nball 0 0 1 1 1 -1
vc1 c1 r1 dc 0 ac 0
eq1 q1 0 poly(2) e1 0 nball 0 0 1 -1
vs1 s1 q1 dc 0 ac 0
xq1 c1 b1 e1 s1 npn13G2 Nx=1

ie2 e2 0 dc {ie}
ce2 e2 0 1m
lb2 b2 0 1
cb2 p2 b2 1m
vb2 p2 0 dc 0 ac 0
er2 r2 0 poly(4) nvcb 0 e2 0 e4 0 nball 0 0 1 1 1 -1
vc2 c2 r2 dc 0 ac 1
eq2 q2 0 poly(2) e2 0 nball 0 0 1 -1
vs2 s2 q2 dc 0 ac 0
xq2 c2 b2 e2 s2 npn13G2 Nx=1

ie3 e3 0 dc {ie}
ce3 e3 0 1m
lb3 b3 0 1
cb3 p3 b3 1m
vb3 p3 0 dc 0 ac 0
er3 r3 0 poly(4) nvcb 0 e3 0 e4 0 nball 0 0 1 1 1 -1
vc3 c3 r3 dc 0 ac 0
eq3 q3 0 poly(2) e3 0 nball 0 0 1 -1
vs3 s3 q3 dc 0 ac 1
xq3 c3 b3 e3 s3 npn13G2 Nx=1

.control
set wr_vecnames
set wr_singlescale
op
let ce_ic_ma = -i(vc1)*1e3
let ce_vbe_v = -v(e1)
let ce_vce_v = v(c1) - v(e1)
let ce_vcs_v = v(c1) - v(s1)
let cb_ic_ma = -i(vc4)*1e3
let cb_vbe_v = -v(e4)
let cb_vce_v = v(c4) - v(e4)
let cb_vcs_v = v(c4) - v(s4)
let ballast_ohm = v(nball)/@iball[dc]
let feed_ohm = v(nfeed)/@ifeed[dc]
let stab_ohm = v(nstab)/@istab[dc]
let vcb_v = v(nvcb)
let drop_v = v(nball)
print ce_ic_ma ce_vbe_v ce_vce_v ce_vcs_v cb_ic_ma cb_vbe_v cb_vce_v cb_vcs_v ballast_ohm feed_ohm stab_ohm vcb_v drop_v

* 10 a decade from 1 GHz: the stop is the 24th point, 10^2.3 GHz, so that ac and sp make the same grid
ac dec 10 1e9 199.5262315e9
let ce_y11 = -i(vb1)
let ce_y21 = -i(vc1)
let ce_y31 = -i(vs1)
let ce_y12 = -i(vb2)
let ce_y22 = -i(vc2)
let ce_y32 = -i(vs2)
let ce_y13 = -i(vb3)
let ce_y23 = -i(vc3)
let ce_y33 = -i(vs3)
let cb_y11 = -i(vb4)
let cb_y21 = -i(vc4)
let cb_y31 = -i(vs4)
let cb_y12 = -i(vb5)
let cb_y22 = -i(vc5)
let cb_y32 = -i(vs5)
let cb_y13 = -i(vb6)
let cb_y23 = -i(vc6)
let cb_y33 = -i(vs6)
wrdata grid.dat ce_y11 ce_y12 ce_y13 ce_y21 ce_y22 ce_y23 ce_y31 ce_y32 ce_y33 cb_y11 cb_y12 cb_y13 cb_y21 cb_y22 cb_y23 cb_y31 cb_y32 cb_y33
set appendwrite
unset wr_vecnames

* 200 GHz and the centre frequency appended
foreach f 200e9 $&fzero
  ac lin 1 $f $f
  let ce_y11 = -i(vb1)
  let ce_y21 = -i(vc1)
  let ce_y31 = -i(vs1)
  let ce_y12 = -i(vb2)
  let ce_y22 = -i(vc2)
  let ce_y32 = -i(vs2)
  let ce_y13 = -i(vb3)
  let ce_y23 = -i(vc3)
  let ce_y33 = -i(vs3)
  let cb_y11 = -i(vb4)
  let cb_y21 = -i(vc4)
  let cb_y31 = -i(vs4)
  let cb_y12 = -i(vb5)
  let cb_y22 = -i(vc5)
  let cb_y32 = -i(vs5)
  let cb_y13 = -i(vb6)
  let cb_y23 = -i(vc6)
  let cb_y33 = -i(vs6)
  wrdata grid.dat ce_y11 ce_y12 ce_y13 ce_y21 ce_y22 ce_y23 ce_y31 ce_y32 ce_y33 cb_y11 cb_y12 cb_y13 cb_y21 cb_y22 cb_y23 cb_y31 cb_y32 cb_y33
end
.endc
.end
