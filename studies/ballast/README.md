# hbt_unit emitter ballast

The emitter ballast of hbt_unit is one rppd, 4 um wide and 2.74 um long with no bar, drawn by Magic's
generator. Its resistance follows from the sheet resistance of 260 ohm/sq over 2.74/4.012 squares (the
kit's model widens the drawn 4 um by 0.012 um) and the model's head resistance of 35 ohm um at each of
the two heads, which gives 177.57 + 17.5 = 195.07 ohm.

| figure | hand value | simulated |
|---|---|---|
| ballast resistance, res_typ, 27 C | 195.07 ohm | 195.068 ohm |

The simulated value comes from `make study-ballast` (ngspice 45, deck ballast_r.sp, figures in
ballast_r.out, run of 2026-12-20). The ballast was 2 um wide and 1.24 um long (195.24 ohm by hand,
195.239 ohm simulated) until the 400-seed mismatch runs showed that the rppd's own mismatch at that size
added about 0.5 % to the halves' sigma (studies/sizing_checks.md). At 4 um its area is 4.4 times larger.
The ballast of 100 ohm that the unit had before the stabilisation study gave 99.61 ohm in the same deck
against a hand value of 100 ohm, which left out the width offset.

The rppd's current rating at the unit's bias, about 1.5 to 2.9 mA through 4 um of width, is not checked,
because the kit's files state none for rppd. The netlist emitter holds the drawn ballast within 1 % of
the record's (studies/kit_geometry for the resistance formula).
