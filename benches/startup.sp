cascode135 start-up bench: the top cell loaded as at the top level, both supplies ramped from 0 V
* header.spice holds the corner's mismatch sections, seed, temperature, supplies and ramp; cells.spice holds the
* cell flat; balun.sp is the lumped balun model; analysis.inc holds the operating point or the ramp
.include header.spice
.include cells.spice
.include balun.sp

xdut inp inn outp outn nvcc nvdd 0 0 cascode135
vvcc nvcc 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vvdd nvdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* collectors fed from vcc through the balun's centre tap, its secondary into 50 ohm
vfeed nvcc nfeed dc 0
xbalun outp outn nfeed out 0 balun135
rload out 0 50

* each input terminated in 50 ohm through 10 pF
cinp inp tinp 10p
rinp tinp 0 50
cinn inn tinn 10p
rinn tinn 0 50

.include start.inc
.include analysis.inc
.end
