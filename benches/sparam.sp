cascode135 S-parameter bench: the top cell with its own bias cell between four 50 ohm ports
* header.spice holds the corner's model sections, temperature and supplies; cells.spice holds the cell flat,
* with the leads of one case inserted
.include header.spice
.include cells.spice

xdut inp inn outp outn nvcc nvdd 0 0 cascode135
vvcc nvcc 0 dc {vcc}
vvdd nvdd 0 dc {vdd}

* ports: half p on 1 and 2, half n on 3 and 4, each output on the collectors of its own half
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblk1 p1 inp 1
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblk2 p2 outn 1
lfeed2 nvcc outn 1
vp3 p3 0 dc 0 ac 0 portnum 3 z0 50
cblk3 p3 inn 1
vp4 p4 0 dc 0 ac 0 portnum 4 z0 50
cblk4 p4 outp 1
lfeed4 nvcc outp 1

* the operating point's start, as .nodeset lines
.include start.inc

.control
set wr_vecnames
set wr_singlescale
op
let ic_ma = (i(lfeed2) + i(lfeed4))*1e3
let icc_ma = -i(vvcc)*1e3
let vcb_v = v(xdut.bias_cb)
print ic_ma icc_ma vcb_v

sp dec 40 1e9 200e9
wrdata band.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
set appendwrite
unset wr_vecnames
foreach f 135e9 200e9
  sp lin 1 $f $f
  wrdata band.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
end
.endc
.end
