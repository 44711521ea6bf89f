cascode135 half circuit in the common mode, its cb base fed by the bias cell's generator
* half.inc sets the corner's model sections, .temp, the element values and the bias; units.inc holds the
* half's units with their ballasts and bypasses, the ce feed, the stabilising resistor, any damping network,
* the in-line elements from pin to bce and from out to pout, and the tie branch from ntie; generator.inc
* sets the bias cell's mos sections and vdd_v
.include half.inc
.include units.inc
.include generator.inc
.include cascode135_bias.spice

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

* cb base lead and stabilising resistor to the tie node; the tie branch is shared, so one half sees twice
* its lead and half its bypass
lcb bcb nst {lcb}
ltie tie ntie {2*ltie}

* the bias cell on supplies of its own; its ce output is left to its reference unit
vgdd gdd 0 dc {vdd_v}
vgcc gcc 0 dc {vcc}
xbias gdd gcc bias_ce bias_cb 0 0 cascode135_bias

* the tie node follows the generator's output, which gives twice the half's current, dc and ac, as both
* halves draw the same from it in this mode: one half sees twice the generator's impedance
egen ns 0 bias_cb 0 1
vtie ns tie dc 0
fgen bias_cb 0 vtie 2

.control
set wr_vecnames
set wr_singlescale
op
let ie_ma = i(vsense)*1e3
let vcb_v = v(bias_cb)
print ie_ma vcb_v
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
