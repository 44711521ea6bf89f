* hbt_unit: one npn13G2 emitter unit with its rppd emitter ballast (hand-written; the netlist emitter takes it over)
* Ports: c b collector and base; e the emitter above the ballast, where a ballast bypass can be wired in the core;
* gnd the ballast's ground end; sub the substrate. Ballast: rppd 2 um x 0.5 um, bar 0, 99.6 ohm at res_typ, 27 C
* (studies/ballast, make study-ballast).
.subckt hbt_unit c b e gnd sub
xq1 c b e sub npn13G2 Nx=1
xrb e gnd sub rppd w=2e-6 l=0.5e-6 b=0
.ends
