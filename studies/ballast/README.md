# hbt_unit's emitter ballast

Run: `make study-ballast` (ngspice 45, res_typ, 27 C); figures in ballast_r.out.

1. The ballast is one rppd, 2 um wide and 0.5 um long, bar 0, drawn by Magic's generator.
2. Hand value: 260 ohm/sq (the generator's rho) x 0.25 sq + 2 heads x 35 ohm um / 2 um (the model's rzspec)
   = 65 + 35 = 100 ohm.
3. Simulated: ballast_ohm = 99.61 ohm; the two agree within 0.4 %.
4. Not checked here: the rppd's current rating at the unit's bias (about 1.5 to 2.6 mA through 2 um); the
   kit files on this machine state none. The sizing step sets the ballast's width and length.
