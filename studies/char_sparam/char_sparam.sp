npn13G2 unit at one bias from s-parameters, against the characterisation's y-parameter bench
.lib cornerHBT.lib hbt_typ
.temp 27
* vbe of the point hbt_typ_27c_nx1_p17
.param vbe=0.8923
vbb bb 0 dc {vbe}
lb bb b 1
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
cin in b 1m
vcc cc 0 dc 1.2
lc cc c 1
cout c out 1m
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
xq c b 0 0 npn13G2 Nx=1

.control
op
let ic_ma = -i(vcc)*1e3
print ic_ma

* h21 and mason's u from s
sp dec 40 1e9 1e12
let h21 = -2*S_2_1/((1-S_1_1)*(1+S_2_2) + S_1_2*S_2_1)
let d = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - abs(S_1_1)^2 - abs(S_2_2)^2 + abs(d)^2)/(2*abs(S_1_2*S_2_1))
let r = S_2_1/S_1_2
let u = abs(r-1)^2/(2*k*abs(r) - 2*real(r))
let h21_mag = abs(h21)
* meas sp crashes ngspice 45, so the sp plot is measured as ac
meas ac ft_cross_hz when h21_mag=1 fall=1
meas ac fmax_cross_hz when u=1 fall=1
let ft_cross_ghz = ft_cross_hz/1e9
let fmax_cross_ghz = fmax_cross_hz/1e9
print ft_cross_ghz fmax_cross_ghz

sp lin 1 40e9 40e9
let h21 = -2*S_2_1/((1-S_1_1)*(1+S_2_2) + S_1_2*S_2_1)
let d = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - abs(S_1_1)^2 - abs(S_2_2)^2 + abs(d)^2)/(2*abs(S_1_2*S_2_1))
let r = S_2_1/S_1_2
let u = abs(r-1)^2/(2*k*abs(r) - 2*real(r))
let ft_ghz = abs(h21)*40
let fmax_ghz = sqrt(u)*40
print ft_ghz fmax_ghz
.endc
.end
