# Sizing checks

Two figures of the sizing record are held against a second simulation at the sizing point (hbt_typ,
27 C, 1.5094 mA a unit, 5 units a half, 195 ohm ballast, the record that the stabilisation study
chose). Both runs read cells/cascode135.size.tcl and write their figures to studies/sizing_checks/*.out,
which name their generator. The figures below are from the runs of 2026-12-20 (ngspice 45, one thread,
the kit's .spiceinit in each run folder).

| check | proc | simulated | predicted | agreement | limit |
|---|---|---|---|---|---|
| half-to-half mismatch sigma | mismatch_sigma_pct | 1.188 % | 1.199 % | 0.9 % | 25 % |
| gain lost to 20 ohm added in the base, at 135 GHz | eq. 4.5 | 1.85 dB | 1.87 dB | 0.02 dB | 1 dB |
| fT with the 195 ohm ballast in the emitter | eq. 4.4 | 193.6 GHz | 191.2 GHz | 1.2 % | |
| gain lost to the 195 ohm ballast, at 135 GHz | eqs. 4.4 and 4.5 | 3.91 dB | 2.42 dB | 1.49 dB | 1 dB, listed miss |

## Mismatch: `make mc-unit`

studies/sizing_checks/mc_unit.sp places 5 hbt_unit cells in each half, with the kit's rppd as ballast
(cells/hbt_unit.spice), on one base voltage and one collector voltage of 1.2 V. The driver writes the
units and the corner's mismatch sections (hbt_typ_mismatch, res_typ_mismatch). The base voltage is
1.1932 V, the record's Vbe plus the ballast drop. Seeds 1 to 40 each redraw every device. Each sample
prints 100 (Ia - Ib)/((Ia + Ib)/2), and the driver takes the sample sigma (n - 1).

| figure | value |
|---|---|
| samples | 40 |
| mean unit current | 1.4794 mA |
| mean of the mismatch | -0.370 % |
| sigma of the mismatch | 1.188 % |
| predicted sigma | 1.199 % |

The proc lies 0.9 % above the run, inside the 25 % limit. A sigma from 40 samples is itself known to
about 11 %; the run of the record before the stabilisation study (14 units, 100 ohm) gave 1.064 %
against 1.184 %, 11.3 % apart. The mean current lies 2.0 % under the unit current. Part of that comes from the kit's rppd
mismatch model, whose draws of the number of standard deviations are written as gauss(1, 1, ...), so
they centre on 1 and not on 0. With the draws turned off the ballast reads 101.05 ohm in the mismatch
sections against 99.61 ohm in res_typ (probe runs of 2026-12-19), which fits a shift of one standard
deviation. The shift is common to both halves and does not move the mismatch. The run takes 0.8 s.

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

tests/checks.test reads both .out files, holds them to the record's N and unit current and to their
limits, and runs both checks again into a scratch folder, where every figure must come back the same.
