# Adds EXTBlock (111/0) to every rppd that Magic wrote without it (a KLayout rule script, run as a build step).
# Magic writes an rppd as GatPoly heads (5/0) and a PolyRes body (128/0), but no EXTBlock: the kit's deck
# needs EXTBlock over the whole resistor, 0.18 um past its GatPoly (Rppd.d), in one piece (EXTB.b).
# Usage: klayout -b -r rules/add_extblock.drc -rd input=IN.gds -rd output=OUT.gds
source($input)
target($output)
deep
layers.each { |l| input(l.layer, l.datatype).output(l.layer, l.datatype) }
body = input(128, 0)
(input(5, 0) + body).merged.interacting(body).sized(0.18).output(111, 0)
