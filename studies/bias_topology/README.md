# Bias topology of cascode135

This study chooses the reference of the bias cell and checks the whole cell at the 15 points of the bias
row: the five corners of the specification, each at -40, 27 and 125 C. It answers DR10 and the second
review's case 3 on the schematic. The figures below are from `make -j8 bias-topology` of 2026-12-20
on the cell as changed for the hv devices' ratings (ngspice 45, one thread a run, 135 runs in 3 min 13 s).
The tables it wrote are summary.md, results.csv and error_temp.png.

## The cell

A thin-oxide reference on vdd makes a current of the form V/R. An lv pmos copies it four times into a
pair of lv nmos with 2 kohm rppd source resistors, which sink it from vcc through two npn13G2 shields
whose bases sit at vdd. An sg13_hv_pmos mirror on vcc multiplies it by 30 into two outputs. The cascoded
one feeds the CE mirror's reference unit (bias_ce). The plain one feeds the CB base generator
(bias_cb), whose 0.18 V of headroom at slow_hot and 125 C leaves no room for a cascode. The cascode sits
in an nwell of its own on its source, and its gate comes from two hv pmos diodes, each on its own source,
and 100 kohm of rhigh from vcc to ground. A pull-up of 10 kohm of rppd and an npn13G2 diode from vcc into
the generator's diodes holds bias_cb when vdd is off. These three keep every hv drain within the cards'
VDB_MAX of 1.6 V of its bulk with vdd at 0 V and vcc up (benches/README.md, bias).

| part | devices | role |
|---|---|---|
| reference | sg13_lv_pmos, sg13_lv_nmos, npn13G2 diodes, rppd, cap_cmim | the current, its amplifier, compensation and start-up |
| lv copy and sink | sg13_lv_pmos x4, sg13_lv_nmos with rppd degeneration | turns the reference's current into a sink |
| shields | npn13G2 (two Nx=4), bases at vdd | keep vcc off every lv drain |
| hv mirror | sg13_hv_pmos, 1:30, one output cascoded | sources the two 1.5 mA branches from vcc |
| cascode bias | two sg13_hv_pmos diodes, rhigh | the cascode's gate, held with vdd at 0 V too |
| CE mirror | npn13G2 Nx=1 with a 195 ohm ballast replica, base behind a 4370 ohm feed replica, 1.35 pF on bias_ce | one unit at the core's density, whose base drops what each half's 874 ohm feed drops |
| CB base generator | two npn13G2 Nx=1 diodes, the lower with a ballast replica, a 33 ohm rppd, and a pull-up of rppd and an npn13G2 diode | Vbe(CE) + I R(ballast) + Vbe(CB) + Vr at the unit's current |

The CE mirror's reference unit carries one unit's current, so the ratio to the core is 10 (both
halves). The feed replica is 5 x 874 = 4370 ohm, because that unit's base current is a fifth of a half's.
The core's unit current against the reference's, Icore / (10 Iref), is 0.9791 at tt and 27 C, 0.9412 at
slow_hot and 125 C and 0.9950 at fast_cold and -40 C. That is 1 - 11/beta with beta 536, 176 and 1862
from the operating-point table (char/cascode135.ops.csv) within 0.4 %, so no drop of the CE feed is left
beyond the base currents of the 11 units that the reference feeds.

The design values are procs in lib/rumble/bias.tcl with hand values in tests/bias.test, and the sizing
record carries them (doc/sizing.md). The reference current is one unit's current times a trim, which
centres the core's current midway between its least and greatest over the 15 points. The bandgap's
branch current is that over 4 x 30. Its resistors follow from I = Vbe(q1)/r1 + Vt ln 8 / r0, with 0.33
of the branch in the PTAT term, which holds the current flat over temperature at tt.

## Candidates

Both candidates feed the same copy, mirror and generator (mirror.inc) and the core itself as load
(load.inc). Each has its own start-up: a weak pmos pulls a node high while the reference's own node is
low, and an nmos on that node pulls the reference's pmos gates down.

| candidate | deck | current goes as | worst error, high | worst error, low | start-up |
|---|---|---|---|---|---|
| current-mode bandgap: q1 and eight units behind r0, an nmos-input amplifier holding the two nodes equal | bandgap.sp | 1/R, flat in temperature | +14.2 % at fast_cold/-40 | -14.0 % at slow_hot/125 | within 1 % at every point |
| beta multiplier (constant gm) | betamult.sp | 1/(mu Cox R^2) | +63.6 % at fast_cold/125 | -34.1 % at slow_hot/-40 | within 1 % at every point |

The bandgap is chosen. The beta multiplier's current rises by 2.5 times from slow_hot at -40 C to
fast_cold at 125 C, because its current follows the carrier mobility and the rppd corner twice. No trim
can bring that spread within 15 % (the best would be about +-43 %). Its runs use the trim 0.5252 of the
second pass; the square law did not scale as the trim assumed, so the third pass would ask 0.4570.

The bandgap's amplifier has a second state in which q1 and the eight units are off and both nodes sit
equal on r1a and r1b alone. A first start-up that sensed the amplifier's tail left the cell there at 12
of the 15 points, at 3-6 mA of core current instead of 13-17 mA. A second that sensed q1's node against
a long, weak pull-up still let it settle with that node at 0.27 V. The start-up now senses q1's node with
a minimum-length nmos against a stronger pull-up, and every ramp of the nominal cell reaches its operating
point. With the kit's mismatch on, part of the samples still settle in the second state, and the start-up
case fails (benches/README.md, startup).

## The bandgap at the 15 points

Nominal core current: 15.094 mA (twice idc_half_ma of the record). The cell runs at the trim 0.9933.

| corner | temp (C) | core current (mA) | error (%) | vdd current (mA) | bias current from vcc (mA) | after the ramp (mA) | CB base (V) | law (V) | off the clamped law (mV) | CE Vbc (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 15.232 | +0.9 | 0.0946 | 3.120 | 15.232 | 2.2439 | 2.2449 | -1.0 | -0.049 |
| tt | 27 | 15.088 | -0.0 | 0.0930 | 3.132 | 15.088 | 2.1469 | 2.1457 | +1.1 | -0.051 |
| tt | 125 | 14.855 | -1.6 | 0.0907 | 3.143 | 14.855 | 1.9942 | 1.9900 | +4.2 | -0.054 |
| slow_hot | -40 | 13.495 | -10.6 | 0.0849 | 2.591 | 13.495 | 2.1826 | 2.2594, clamped 2.1000 | +82.6 | +0.027 |
| slow_hot | 27 | 13.319 | -11.8 | 0.0838 | 2.737 | 13.319 | 2.1309 | 2.1598, clamped 2.1000 | +30.9 | -0.021 |
| slow_hot | 125 | 12.985 | -14.0 | 0.0819 | 2.796 | 12.985 | 1.9939 | 2.0021 | -8.3 | -0.042 |
| fast_cold | -40 | 17.238 | +14.2 | 0.1061 | 3.529 | 17.238 | 2.2367 | 2.2269 | +9.8 | -0.060 |
| fast_cold | 27 | 17.143 | +13.6 | 0.1042 | 3.539 | 17.143 | 2.1412 | 2.1297 | +11.5 | -0.061 |
| fast_cold | 125 | 17.101 | +13.3 | 0.1019 | 3.590 | 17.101 | 1.9988 | 1.9793 | +19.5 | -0.069 |
| sf_res_bcs | -40 | 16.863 | +11.7 | 0.1047 | 3.457 | 16.863 | 2.2604 | 2.2602 | +0.2 | -0.050 |
| sf_res_bcs | 27 | 16.697 | +10.6 | 0.1030 | 3.471 | 16.697 | 2.1641 | 2.1614 | +2.6 | -0.053 |
| sf_res_bcs | 125 | 16.408 | +8.7 | 0.1005 | 3.480 | 16.408 | 2.0116 | 2.0061 | +5.6 | -0.056 |
| fs_res_wcs | -40 | 13.896 | -7.9 | 0.0863 | 2.844 | 13.896 | 2.2300 | 2.2322 | -2.2 | -0.048 |
| fs_res_wcs | 27 | 13.768 | -8.8 | 0.0847 | 2.854 | 13.768 | 2.1323 | 2.1325 | -0.2 | -0.050 |
| fs_res_wcs | 125 | 13.602 | -9.9 | 0.0826 | 2.872 | 13.602 | 1.9802 | 1.9771 | +3.1 | -0.053 |

Every point lies within 15 %, and tt at 27 C within 0.1 % of the nominal. Of the 28.2 % spread, the
rppd corner gives about 20 %. The rest comes from the base current of the 11 units on the reference
(6 % at slow_hot and 125 C against 0.5 % at fast_cold and -40 C) and from the lv sink, whose drains
sit at vdd less a Vbe while its diode sits at its own Vgs. The vcc current of the bias is 2.6-3.6 mA,
about a fifth of the core's, because the CE mirror's unit and the generator's stack each carry one unit's
current to sit at the core's density.

The start-up runs ramp vdd and vcc from 0 V over 2 us and read the core current at 30 and 40 us. Each
of the 15 equals its operating point to the six printed digits. The runs use gear integration, because the
trapezoidal rule stops on a time step too small at fast_cold and -40 C. They take none of the .nodeset
lines that start the operating-point runs (startup_run in point.inc). With them, the first point of the
ramp missed dynamic gmin stepping at fast_cold and 27 C on the changed cell, which the study counts as a
cell that did not start; the beta multiplier's failures at fast_cold and fs_res_wcs at 27 C in the
earlier runs were the same miss.

The emitted top cell (cells/cascode135.spice with cells/cascode135_bias.spice) was run at the same 15
points by top.sp, and its figures equal the hand deck's to every printed digit.

## The CB base against its law

The generator gives the law within 20 mV at 13 of the 15 points (-8.3 to +19.5 mV). At slow_hot and -40
and 27 C the law asks 2.259 and 2.160 V from a vcc of 2.25 V, and the specification clamps it at
vcc - 0.15 V = 2.100 V. The generator's hv pmos, in the triode there, stops 67 and 119 mV under vcc, so
the CB base sits 82.6 and 30.9 mV over the clamp and 77 and 29 mV under the law. The CE's Vbc there is
+0.027 and -0.021 V. The pull-up that holds bias_cb with vdd off adds 5.9 mV at fast_cold and 125 C,
where vcc stands furthest over the CB base; a plain 25 kohm there added 9.4 mV and gave 1.41 V of the
generator's drain to its bulk with vdd off, against 1.39 V with the diode. A sharper ceiling at vcc - 0.15 V would also draw current at slow_hot and 125 C,
where the law sits only 0.18 V under vcc and the generator is already 9 mV short. These two points are
a listed miss (test bias-5.5).

## The generator at RF, and the common mode again

zout.sp measures the generator's output impedance at the five corners on the predictor's grid, with the
core drawing its DC base current through an ideal choke so that the core's own tie bypass stays out of
the figure (zout.csv). It is low and capacitive, 15.0 - j55.6 ohm at 1 GHz and 0.49 - j0.69 ohm at
135 GHz at tt, because the generator's wide hv pmos and diodes load its output. The predictor takes this
table in place of the spec's 57 ohm with 50 fF across it. half_cm_bias.sp is the common-mode half deck
with the bias cell itself in place of the ideal source: a VCVS makes the half's tie node follow the
generator's output, and a CCCS draws twice the half's tie current from the generator, because both
halves draw the same current in the common mode. From `make bias-mucm` of 2026-12-20 (mucm.md), least
over 1-200 GHz and the budget's lead cases:

| corner | mu_cm, 57 ohm and 50 fF | mu_cm, generator's table | mu_cm, half deck with the generator | dm Gmax at 135 GHz (dB) |
|---|---|---|---|---|
| tt | 1.0689 | 1.0692 | 1.0693 | 13.69 |
| slow_hot | 1.0707 | 1.0728 | 1.0689 | 8.04 |
| fast_cold | 1.0517 | 1.0520 | 1.0519 | 17.62 |
| sf_res_bcs | 1.0665 | 1.0668 | 1.0669 | 13.29 |
| fs_res_wcs | 1.0697 | 1.0701 | 1.0702 | 14.01 |

The differential mode does not see the tie node, and its figures are unchanged. The common mode holds
1.05 at every corner with the generator. The predictor and the half deck agree within 0.0004, except at
slow_hot, where the half deck lies 0.0039 under the prediction at 50 GHz.

## Thin-oxide ratings

Every sg13_lv device's gate-source, drain-source and gate-drain voltage was read at the 15 points and
again with vdd at 0 V and vcc up, against the kit's VGS_MAX, VDS_MAX and VGD_MAX of 1.6 V
(sg13g2_moslv_parm.lib). The largest are:

| kind | largest (V) | device | point |
|---|---|---|---|
| gate-source | 1.320 | xs2, the start-up's pull-up | fast_cold, -40 C |
| drain-source | 1.296 | xs2 | fast_cold, -40 C |
| gate-drain | 0.765 | xs3, the start-up's sense | slow_hot, -40 C |

No thin-oxide device passes its rating, and none sees more than vdd. With vdd at 0 V and vcc up, the
largest of the three on any lv device is under 1 uV. The hv devices and the HBTs, and the lv devices'
drain-bulk, source-bulk and gate-bulk voltages, are held to their ratings by the bias bench in signoff
(benches/README.md, bias). Before the cell took its own wells for the hv cascode and its gate, these runs
read the cascode xh1c's drain 2.30 V from its bulk at vcc with vdd at 0 V at fast_cold and 125 C,
against the hv cards' VDB_MAX of 1.6 V.

## Hand check

At tt and 27 C, Vbe(q1) = 0.7034 V from the run and the drawn r1 and r0 give a branch current of
12.447 uA by I = Vbe/r1 + Vt ln 8 / r0. ngspice gives 12.521 uA (+0.59 %). The equation leaves out the
amplifier's offset and the base currents of q1 and the eight units.

## Attempts

The first pass used an lv nmos pair without degeneration and a plain hv mirror. The lv pair's current
moved by -5 % to +8 % with the 0.2-0.3 V difference between its two drains, and the hv mirror's by
-6 % at slow_hot, where its output sits near 1.05 V. The cascoded hv output and the 2 kohm degeneration
brought those to 0.2 % and -1.9 to +2.9 %.
