cascode135 half circuit in the differential mode, two ports, for the predictor's speed
* cell.inc sets the corner's model sections, .temp, the element values and includes the units of half a, with
* its ce feed, stabilising resistor and in-line elements
.include cell.inc
.include hbt_unit.spice

* ports and ideal bias tees
vp1 in_a 0 dc 0 ac 1 portnum 1 z0 50
cin_a in_a pin_a 1
vp2 po_a 0 dc 0 ac 0 portnum 2 z0 50
cout_a pout_a po_a 1
lcc_a nvcc pout_a 1
vcc nvcc 0 dc {vcc}

* ce base feed from an ideal bias source
vbias nbias 0 dc {vbias}

* the shared ground return and the tie node are virtual grounds in this mode
le_a rail_a 0 {le}
lcb_a bcb_a nst_a {lcb}
ctie tie 0 1

* the tie source carries one half's base current, so twice the source resistance keeps its drop
rsource tie ncb {2*cb_source}
vcb ncb 0 dc {vcb}

.control
set wr_vecnames
set wr_singlescale
op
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
