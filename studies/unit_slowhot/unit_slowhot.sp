* half-circuit cascode at slow_hot: 4 extracted hbt_unit a row, with and without a bypass across each ballast
* cbyp to ground also stands, in the differential mode, for half its value between the paired emitters of the halves
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.include hbt_unit.spice
.param vbe_v=1.05 cbyp_f=1e-18
vbias vbb 0 dc {vbe_v}
rfeed vbb b1 1k
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
cin in b1 1u
xq1 m b1 e1 0 0 hbt_unit
xq2 m b1 e2 0 0 hbt_unit
xq3 m b1 e3 0 0 hbt_unit
xq4 m b1 e4 0 0 hbt_unit
cb1 e1 0 {cbyp_f}
cb2 e2 0 {cbyp_f}
cb3 e3 0 {cbyp_f}
cb4 e4 0 {cbyp_f}
vcas vcb 0 dc 2.0
rbig vcb b2 1
cb2x b2 0 2p
xc1 c b2 m 0 npn13G2 Nx=1
xc2 c b2 m 0 npn13G2 Nx=1
xc3 c b2 m 0 npn13G2 Nx=1
xc4 c b2 m 0 npn13G2 Nx=1
vcc vcc 0 dc 2.25
lc vcc c 1u
cout c out 1u
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.temp 125
.control
foreach c 1e-18 0.3e-12 1e-12
  alterparam cbyp_f = $c
  reset
  op
  let ic_unit_ma = -i(vcc)*1000/4
  echo cbyp_f = $c
  echo ic_unit_ma = $&ic_unit_ma
  sp dec 40 1e9 200e9
  let d = S_1_1*S_2_2 - S_1_2*S_2_1
  let k = (1 - abs(S_1_1)^2 - abs(S_2_2)^2 + abs(d)^2)/(2*abs(S_1_2*S_2_1))
  let mu = (1 - abs(S_1_1)^2)/(abs(S_2_2 - d*conj(S_1_1)) + abs(S_1_2*S_2_1))
  let msgdb = 10*log10(abs(S_2_1)/abs(S_1_2))
  let kc = k*(k gt 1) + 1*(k le 1)
  let gmaxdb = msgdb + 10*log10(kc - sqrt(kc*kc-1))
  meas sp mu_min min mu from=1e9 to=200e9
  meas sp gmax_db find gmaxdb at=135e9
  echo gmax_db = $&gmax_db
  echo mu_min = $&mu_min
end
.endc
.end
