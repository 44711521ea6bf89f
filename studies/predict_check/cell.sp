cascode135 core as one differential cell with four ports, against the two-port predictor
* cell.inc sets the corner's model sections, .temp, the element values and includes the units, which hold the
* ce feeds, the stabilising resistors, the in-line elements from pin to bce and from out to pout, and the tie
* branch from ntie
.include cell.inc
.include hbt_unit.spice

* ports and ideal bias tees: half a on ports 1 and 2, half b on ports 3 and 4
vp1 in_a 0 dc 0 ac 1 portnum 1 z0 50
cin_a in_a pin_a 1
vp3 in_b 0 dc 0 ac 0 portnum 3 z0 50
cin_b in_b pin_b 1
vp2 po_a 0 dc 0 ac 0 portnum 2 z0 50
cout_a pout_a po_a 1
lcc_a nvcc pout_a 1
vp4 po_b 0 dc 0 ac 0 portnum 4 z0 50
cout_b pout_b po_b 1
lcc_b nvcc pout_b 1
vcc nvcc 0 dc {vcc}

* ce base feed from an ideal bias source
vbias nbias 0 dc {vbias}

* emitter leads and the shared ground return
le_a rail_a ret {le}
le_b rail_b ret {le}
lgnd ret sense {lgnd}
vsense sense 0 dc 0

* cb bases through their leads and stabilising resistors to the tie node
lcb_a bcb_a nst_a {lcb}
lcb_b bcb_b nst_b {lcb}

* tie node bypass branch, and the cb base bias source as the bias cell's stated resistance and capacitance
ltie tie ntie {ltie}
rsource tie ncb {cb_source}
csource tie 0 {cb_source_c}
vcb ncb 0 dc {vcb}

.control
set wr_vecnames
set wr_singlescale
op
let ie_ma = i(vsense)*1e3
let vcb_base_v = v(bcb_a)
let vm_v = v(m_a)
let vrail_v = v(rail_a)
print ie_ma vcb_base_v vm_v vrail_v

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
