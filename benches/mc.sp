cascode135 mismatch bench: the top cell with its own bias cell, each half's collectors fed from vcc
* header.spice holds the corner's mismatch sections, seed, temperature and supplies; cells.spice holds the cell flat
.include header.spice
.include cells.spice

xdut inp inn outp outn nvcc nvdd 0 0 cascode135
vvcc nvcc 0 dc {vcc}
vvdd nvdd 0 dc {vdd}

* half p's cb collectors sit on outn and half n's on outp, each fed through its own meter
vfeed_p nvcc outn dc 0
vfeed_n nvcc outp dc 0

* the operating point's start, as .nodeset lines
.include start.inc

.control
op
let ia_ma = i(vfeed_p)*1e3
let ib_ma = i(vfeed_n)*1e3
print ia_ma ib_ma
.endc
.end
