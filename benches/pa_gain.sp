cascode135 small-signal gain through the balun model: the pa bench's source and load as 50 ohm ports
* header.spice, cells.spice and balun.sp as in the pa bench; analysis.inc holds the analysis
.include header.spice
.include cells.spice
.include balun.sp

xdut inp inn outp outn nvcc nvdd 0 0 cascode135
vvcc nvcc 0 dc {vcc}
vvdd nvdd 0 dc {vdd}

vfeed nvcc nfeed dc 0
xbalun outp outn nfeed out 0 balun135

* ports 1 and 2 on the inputs through the pa bench's tuned dc blocks, port 3 in place of its load
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblockp p1 bp 100f
lblockp bp inp 13.898p
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblockn p2 bn 100f
lblockn bn inn 13.898p
vp3 out 0 dc 0 ac 0 portnum 3 z0 50

.include start.inc
.include analysis.inc
.end
