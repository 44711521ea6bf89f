# Magic writes an rppd with no EXTBlock (111/0), which the kit's deck wants 0.18 um past the GatPoly
# (Rppd.d) and in one piece (EXTB.b). It is grown here from the heads and body merged, because the body
# alone leaves the heads bare and a notch between the pieces.
source($input)
target($output)
deep
layers.each { |l| input(l.layer, l.datatype).output(l.layer, l.datatype) }
body = input(128, 0)
(input(5, 0) + body).merged.interacting(body).sized(0.18).output(111, 0)
