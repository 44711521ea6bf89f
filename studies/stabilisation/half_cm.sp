cascode135 half circuit in the common mode, for the stabilisation study
* half.inc sets the corner's model sections, .temp, the element values and the bias; units.inc holds the
* half's units with their ballasts and bypasses, the ce feed, the stabilising resistor, any damping network,
* the in-line elements from pin to bce and from out to pout, and the tie branch from ntie
.include half.inc
.include units.inc

* ports and ideal bias tees
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
cin in pin 1
vp2 po 0 dc 0 ac 0 portnum 2 z0 50
cout pout po 1
lcc nvcc pout 1
vcc nvcc 0 dc {vcc}

* ce base feed from an ideal bias source
vbias nbias 0 dc {vbias}

* the emitter return, then the shared ground return, which carries both halves' current
le rail ret {le}
lgnd ret sense {2*lgnd}
vsense sense 0 dc 0

* cb base lead and stabilising resistor to the tie node; the tie branch and the cb base bias source are
* shared, so one half sees twice their impedance: twice the lead and the source resistance, half the
* bypass and the source capacitance
lcb bcb nst {lcb}
ltie tie ntie {2*ltie}
rsource tie ncb {2*cb_source}
csource tie 0 {cb_source_c/2}
vcb ncb 0 dc {vcb}

.control
set wr_vecnames
set wr_singlescale
op
let ie_ma = i(vsense)*1e3
print ie_ma
* the grid of char/npn13G2_ops.sp: 10 a decade from 1 GHz to 10^2.3 GHz, then 200 GHz and f0
sp dec 10 1e9 199.5262315e9
wrdata half.dat s_1_1 s_1_2 s_2_1 s_2_2
set appendwrite
unset wr_vecnames
foreach f 200e9 $&fzero
  sp lin 1 $f $f
  wrdata half.dat s_1_1 s_1_2 s_2_1 s_2_2
end
.endc
.end
