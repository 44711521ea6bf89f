cascode135 base impedances of the pa bench: each row's bases behind a choke, a test current into the network
* header.spice, cells.spice and balun.sp as in the pa bench, with the chokes and test sources in cells.spice;
* analysis.inc holds the analysis
.include header.spice
.include cells.spice
.include balun.sp

xdut inp inn outp outn nvcc nvdd 0 0 cascode135
vvcc nvcc 0 dc {vcc}
vvdd nvdd 0 dc {vdd}

vfeed nvcc nfeed dc 0
xbalun outp outn nfeed out 0 balun135
rload out 0 50

* the pa bench's source, at rest
rsp 0 ap 50
rsn 0 an 50
cblockp ap bp 100f
lblockp bp inp 13.898p
cblockn an bn 100f
lblockn bn inn 13.898p

.include start.inc
.include analysis.inc
.end
