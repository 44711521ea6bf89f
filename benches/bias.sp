cascode135 bias bench: the top cell's operating point with its collectors at vcc
* header.spice holds the corner's model sections, temperature and supplies; cells.spice holds the cell flat;
* analysis.inc holds the operating point and the lines that print each device's terminal voltages
.include header.spice
.include cells.spice

xdut inp inn outp outn nvcc nvdd 0 0 cascode135
vvcc nvcc 0 dc {vcc}
vvdd nvdd 0 dc {vdd}

* collectors at vcc through ideal chokes, half p's on outn
vmp nvcc outn dc 0
vmn nvcc outp dc 0

.include start.inc
.include analysis.inc
.end
