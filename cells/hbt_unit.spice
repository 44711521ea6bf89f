* hbt_unit: one npn13G2 emitter unit with its rppd emitter ballast
.subckt hbt_unit c b e rail sub
xq1 c b e sub npn13G2 Nx=1
xrb e rail sub rppd w=4e-6 l=2.74e-6 b=0
.ends
