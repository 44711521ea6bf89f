cascode135_core as emitted, in a four-port bench with ideal ports, bias tees and bias sources
* core.inc sets the corner's model sections, .temp, the supply and the two bias voltages
.include core.inc
.include hbt_unit.spice
.include cascode135_core.spice

xcore inp inn outp outn bias_ce bias_cb 0 0 cascode135_core

* ports and ideal bias tees: the inp half on ports 1 and 2, the inn half on ports 3 and 4
vp1 in_p 0 dc 0 ac 1 portnum 1 z0 50
cin_p in_p inp 1
vp3 in_n 0 dc 0 ac 0 portnum 3 z0 50
cin_n in_n inn 1
vp2 po_p 0 dc 0 ac 0 portnum 2 z0 50
cout_p outn po_p 1
lcc_p nvcc_p outn 1
vcc_p nvcc_p 0 dc {vcc}
vp4 po_n 0 dc 0 ac 0 portnum 4 z0 50
cout_n outp po_n 1
lcc_n nvcc_n outp 1
vcc_n nvcc_n 0 dc {vcc}

* bias sources; the cb base source has the bias cell's stated output resistance and capacitance
vbias bias_ce 0 dc {vbias}
rsource bias_cb ncb {cb_source}
csource bias_cb 0 {cb_source_c}
vcb ncb 0 dc {vcb}

.control
set wr_vecnames
set wr_singlescale
op
let ic_p_ma = -i(vcc_p)*1e3
let ic_n_ma = -i(vcc_n)*1e3
print ic_p_ma ic_n_ma

* the grid of char/npn13G2_ops.sp: 10 a decade from 1 GHz to 10^2.3 GHz, then 200 GHz and f0
sp dec 10 1e9 199.5262315e9
let dd11 = 0.5*(s_1_1 - s_1_3 - s_3_1 + s_3_3)
let dd12 = 0.5*(s_1_2 - s_1_4 - s_3_2 + s_3_4)
let dd21 = 0.5*(s_2_1 - s_2_3 - s_4_1 + s_4_3)
let dd22 = 0.5*(s_2_2 - s_2_4 - s_4_2 + s_4_4)
let cc11 = 0.5*(s_1_1 + s_1_3 + s_3_1 + s_3_3)
let cc12 = 0.5*(s_1_2 + s_1_4 + s_3_2 + s_3_4)
let cc21 = 0.5*(s_2_1 + s_2_3 + s_4_1 + s_4_3)
let cc22 = 0.5*(s_2_2 + s_2_4 + s_4_2 + s_4_4)
wrdata band.dat dd11 dd12 dd21 dd22 cc11 cc12 cc21 cc22
set appendwrite
unset wr_vecnames

foreach f 200e9 $&fzero
  sp lin 1 $f $f
  let dd11 = 0.5*(s_1_1 - s_1_3 - s_3_1 + s_3_3)
  let dd12 = 0.5*(s_1_2 - s_1_4 - s_3_2 + s_3_4)
  let dd21 = 0.5*(s_2_1 - s_2_3 - s_4_1 + s_4_3)
  let dd22 = 0.5*(s_2_2 - s_2_4 - s_4_2 + s_4_4)
  let cc11 = 0.5*(s_1_1 + s_1_3 + s_3_1 + s_3_3)
  let cc12 = 0.5*(s_1_2 + s_1_4 + s_3_2 + s_3_4)
  let cc21 = 0.5*(s_2_1 + s_2_3 + s_4_1 + s_4_3)
  let cc22 = 0.5*(s_2_2 + s_2_4 + s_4_2 + s_4_4)
  wrdata band.dat dd11 dd12 dd21 dd22 cc11 cc12 cc21 cc22
end
.endc
.end
