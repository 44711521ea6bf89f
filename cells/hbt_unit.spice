* hbt_unit: one npn13G2 emitter unit with its rppd emitter ballast
.subckt hbt_unit c b e gnd sub
xq1 c b e sub npn13G2 Nx=1
xrb e gnd sub rppd w=2e-6 l=0.5e-6 b=0
.ends
