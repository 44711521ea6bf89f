cascode135 large-signal bench: the top cell driven at 135 GHz into the balun model and its 50 ohm load
* header.spice holds the corner's model sections, temperature and supplies; cells.spice holds the cell flat with
* the leads of one case, an ammeter in each core collector and every hbt held at its quiescent temperature;
* balun.sp is the lumped balun model; analysis.inc holds the drive point and the analysis
.include header.spice
.include cells.spice
.include balun.sp

xdut inp inn outp outn nvcc nvdd 0 0 cascode135
vvcc nvcc 0 dc {vcc}
vvdd nvdd 0 dc {vdd}

* collectors fed from vcc through the balun's centre tap, its secondary into 50 ohm
vfeed nvcc nfeed dc 0
xbalun outp outn nfeed out 0 balun135
rload out 0 50

* ideal differential source of 50 ohm a side; each dc block is tuned out at 135 GHz by its ideal inductor
vdrivep sp 0 dc 0 sin(0 {amp_v} 135e9)
vdriven sn 0 dc 0 sin(0 {-amp_v} 135e9)
rsp sp ap 50
rsn sn an 50
cblockp ap bp 100f
lblockp bp inp 13.898p
cblockn an bn 100f
lblockn bn inn 13.898p

.include start.inc
.include analysis.inc
.end
