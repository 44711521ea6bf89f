# hbt_unit emitter ballast

The emitter ballast of hbt_unit is one rppd, 2 um wide and 0.5 um long with no bar, drawn by Magic's
generator. Its resistance follows from the generator's sheet resistance of 260 ohm/sq over 0.25 squares
and the model's head resistance of 35 ohm um at each of the two heads, which gives 65 + 35 = 100 ohm.

| figure | hand value | simulated |
|---|---|---|
| ballast resistance, res_typ, 27 C | 100 ohm | 99.61 ohm |

The simulated value comes from `make study-ballast` (ngspice 45, deck ballast_r.sp, figures in
ballast_r.out). The two agree within 0.4 %.

The rppd's current rating at the unit's bias, about 1.5 to 2.6 mA through 2 um of width, is not checked,
because the kit's files state none for rppd. The sizing step sets the ballast's width and length.
