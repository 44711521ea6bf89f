# Sizing checks

Two figures of the sizing record are held against a second simulation at the sizing point (hbt_typ,
27 C, 1.5094 mA a unit, 5 units a half, 195 ohm ballast, the record that the stabilisation study
chose). Both runs read cells/cascode135.size.tcl and write their figures to studies/sizing_checks/*.out,
which name their generator. The figures below are from the runs of 2026-12-20 (ngspice 45, one thread,
the kit's .spiceinit in each run folder).

| check | proc | simulated | predicted | agreement | limit |
|---|---|---|---|---|---|
| half-to-half mismatch sigma, 40 seeds | mismatch_sigma_pct | 1.159 % | 1.199 % | 3.5 % | 25 % |
| half-to-half mismatch sigma, 400 seeds | mismatch_sigma_pct | 1.210 % | 1.199 % | 0.9 % low | 5 % low |
| gain lost to 20 ohm added in the base, at 135 GHz | eq. 4.5 | 1.85 dB | 1.87 dB | 0.02 dB | 1 dB |
| fT with the 195 ohm ballast in the emitter | eq. 4.4 | 193.6 GHz | 191.2 GHz | 1.2 % | |
| gain lost to the 195 ohm ballast, at 135 GHz | eqs. 4.4 and 4.5 | 3.91 dB | 2.42 dB | 1.49 dB | 1 dB, listed miss |

## Mismatch: `make mc-unit`

studies/sizing_checks/mc_unit.sp places 5 hbt_unit cells in each half, with the kit's rppd as ballast
(cells/hbt_unit.spice), on one base voltage and one collector voltage of 1.2 V. The driver writes the
units, the corner's mismatch sections (hbt_typ_mismatch, res_typ_mismatch) and the seeds. The base
voltage is 1.1932 V, the record's Vbe plus the ballast drop. Each seed redraws every device. Each sample
prints 100 (Ia - Ib)/((Ia + Ib)/2), and the driver takes the sample sigma (n - 1).

The number of seeds is set with SEEDS (default 40) and the first seed with FIRST_SEED (default 1), which
make passes to `bin/rumble-sizer study mc-unit SPEC --seeds N --first SEED`. The seeds reach the deck as
the constant vectors first_seed and last_seed (.csparam in seeds.inc), because the control loop cannot
read a .param. A count that is not a whole number of at least 2 fails, and so does a log that misses a
seed, prints one twice or prints one outside the range. Seeds 1 to 40 write mc_unit.out, and every
other run writes its own file named by the count and, where it does not start at 1, the first seed.

| run | date | seeds | output | mean unit current | mean mismatch | sigma | proc | proc under the run |
|---|---|---|---|---|---|---|---|---|
| `make mc-unit` | 2026-12-20 | 1 to 40 | mc_unit.out | 1.4853 mA | -0.305 % | 1.159 % | 1.199 % | -3.5 % |
| `make mc-unit SEEDS=400` | 2026-12-20 | 1 to 400 | mc_unit_s400.out | 1.4840 mA | 0.008 % | 1.210 % | 1.199 % | 0.9 % |
| `make mc-unit SEEDS=400 FIRST_SEED=4001` | 2026-12-20 | 4001 to 4400 | mc_unit_s400_from4001.out | 1.4833 mA | 0.042 % | 1.213 % | 1.199 % | 1.1 % |

A sigma from 40 samples is known to about 11 % and one from 400 samples to about 3.5 %. The design asks
for a sigma of at most 1.25 % over 400 seeds (test checks-6.3), and for the proc to lie no more than 5 %
under the 400-seed run (test checks-6.2). Both hold with the ballast drawn 4 um wide and 2.74 um long.

The proc leaves out the ballast's own mismatch, which the rppd's area sets. With the ballast drawn 2 um
wide and 1.24 um long, as it was before, the same runs gave 1.279 % over seeds 1 to 400 and 1.293 % over
seeds 4001 to 4400, 6.2 % and 7.3 % over the proc, and 1.188 % over seeds 1 to 40. Probe runs of
2026-12-20 over seeds 1 to 400 took the two sources apart at that size. With res_typ in place of
res_typ_mismatch the devices alone gave 1.185 %, 1.2 % under the proc, and with hbt_typ in place of
hbt_typ_mismatch the rppd alone gave 0.502 %. Their root sum square of 1.287 % meets the full run. Runs of
the same 400 seeds with the ballast 3, 4 and 5 um wide gave 1.226, 1.210 and 1.203 %. At 4 um the rppd's
share is about 0.25 % (the root of 1.210 squared less 1.185 squared), half of what it was at 2 um with
4.4 times the area, and the unit now draws the ballast 4 um wide (studies/ballast).

The mean current lies about 2 % under the unit current. Part of that comes from the kit's rppd mismatch
model, whose draws of the number of standard deviations are written as gauss(1, 1, ...), so they centre
on 1 and not on 0. With the draws turned off the ballast reads 101.05 ohm in the mismatch sections
against 99.61 ohm in res_typ (probe runs of 2026-12-19), which fits a shift of one standard deviation.
The shift is common to both halves and does not move the mismatch. A run of 40 seeds takes about 1 s
and one of 400 about 4 s. The deck drops each seed's plot once it has printed the sample, because 400
kept plots made the run about six times slower.

## Gain penalty: `make rb-unit`

studies/sizing_checks/rb_unit.sp is the characterisation bench of char/npn13G2.sp with a resistor
added in series with each device's base and another in its emitter. Three runs at the unit current
give the Y-parameters with nothing added, with 20 ohm in the base, and with the record's 195 ohm
ballast in the emitter. The collector source is raised by the ballast's drop, so the device keeps 1.2 V. The loss is
the fall of Mason's U at 135 GHz. The prediction starts from the first run's fT and fmax (extrapolated
from 40 GHz) and its Cbc of 1.822 fF, which by eq. 4.5 give a base resistance of 37.08 ohm.

| run | U at 135 GHz | fT | fmax |
|---|---|---|---|
| nothing added | 10.02 dB | 333.6 GHz | 443.3 GHz |
| 20 ohm in the base | 8.17 dB | | |
| 195 ohm in the emitter | 6.11 dB | 193.6 GHz | |

For the base resistance the equations meet the run within 0.02 dB. For the emitter ballast eq. 4.4
gives fT within 1.2 %, but eq. 4.5 carries the emitter resistance only through fT, and the run loses
1.49 dB more gain than it predicts (3.91 dB against 2.42 dB; 1.04 dB more at the earlier 100 ohm). The check is kept as the listed miss checks-4.5, and the record's
ballast_penalty_db is marked low in the sizing reference.

## Tests

tests/checks.test reads the .out files, holds them to the record's N and unit current and to their
limits, and runs the gain check and the Monte Carlo of 40 and of 400 seeds again into a scratch folder,
where every figure must come back the same.
