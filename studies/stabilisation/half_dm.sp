cascode135 half circuit in the differential mode, for the stabilisation study
* half.inc sets the corner's model sections, .temp, the element values and the bias; units.inc holds the
* half's units with their ballasts and bypasses, the ce feed, the stabilising resistor, any damping network,
* the in-line elements from pin to bce and from out to pout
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

* the emitter return; the shared ground return is a virtual ground in this mode
le rail sense {le}
vsense sense 0 dc 0

* cb base lead and stabilising resistor to the tie node, a virtual ground in this mode
lcb bcb nst {lcb}
vcb tie 0 dc {vcb}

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
