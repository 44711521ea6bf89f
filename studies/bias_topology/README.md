# Bias topology of cascode135

This study chooses the reference of the bias cell and checks the whole cell at the 15 points of the bias
row: the five corners of the specification, each at -40, 27 and 125 C. It answers DR10 and the second
review's case 3 on the schematic. The figures below are from `make -j2 bias-topology` of 2026-12-20
on the cell with its current-sensing start-up (ngspice 45, one thread a run, 135 runs in 1 min beside
other runs).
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
| reference | sg13_lv_pmos, sg13_lv_nmos, npn13G2 diodes, rppd, cap_cmim, an npn13G2 copy of q1 | the current, its amplifier, compensation and start-up |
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
(load.inc). Each has its own start-up, in which a node held high turns on an nmos that pulls the
reference's pmos gates down. The beta multiplier's node is pulled low by an nmos on its own diode's node,
and the bandgap's by a copy of q1's current (below).

| candidate | deck | current goes as | worst error, high | worst error, low | start-up |
|---|---|---|---|---|---|
| current-mode bandgap: q1 and eight units behind r0, an nmos-input amplifier holding the two nodes equal | bandgap.sp | 1/R, flat in temperature | +14.2 % at fast_cold/-40 | -14.1 % at slow_hot/125 | within 1 % at every point |
| beta multiplier (constant gm) | betamult.sp | 1/(mu Cox R^2) | +63.6 % at fast_cold/125 | -34.1 % at slow_hot/-40 | within 1 % at every point |

The bandgap is chosen. The beta multiplier's current rises by 2.5 times from slow_hot at -40 C to
fast_cold at 125 C, because its current follows the carrier mobility and the rppd corner twice. No trim
can bring that spread within 15 % (the best would be about +-43 %). Its runs use the trim 0.5252 of the
second pass; the square law did not scale as the trim assumed, so the third pass would ask 0.4576.

The bandgap's amplifier has a second state in which q1 and the eight units are off and both nodes sit
equal on r1a and r1b alone, at about half the current. There the amplifier sees only the two branches'
mismatch and its own offset, which can hold the loop. A start-up that lets go on a gate threshold of q1's
node, about 0.5 V against the diodes' 0.7 V, therefore leaves part of the mismatch samples in that state.
The start-up senses q1's current instead. xs3, an npn13G2 with its base on q1's node, copies that current,
and two 1:1 mirrors (xs5 and xs6 in lv pmos, xs7 and xs8 in lv nmos) pull it from ns. Against it, xs4, an
lv pmos on the amplifier's gate line, carries a sixteenth of the branch current into ns, and xs2, a weak
lv pmos with its gate at ground, holds ns up in the state without current. While the copy is the smaller,
ns keeps xs1 on and xs1 pulls the pmos gates down. The mirrors hold xs3's collector a pmos Vgs under vdd,
so it stays out of saturation. In probe runs of 2026-12-20 with 0 V meters in the branches, the copy is
2.9 to 6.2 uA at the 15 operating points against 1.0 to 1.7 uA in the two pull-ups (2.1 times at
fast_cold and -40 C, up to 5.1 times), so ns sits under 40 mV and the start-up is off, and xs3's base
sits at most 0.29 V over its collector (slow_hot, -40 C). Every sample of the start-up bench, 40 at each
of the 15 points, leaves the second state (benches/README.md, startup).

## The bandgap at the 15 points

Nominal core current: 15.094 mA (twice idc_half_ma of the record). The cell runs at the trim 0.9933.

| corner | temp (C) | core current (mA) | error (%) | vdd current (mA) | bias current from vcc (mA) | after the ramp (mA) | CB base (V) | law (V) | off the clamped law (mV) | CE Vbc (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 15.230 | +0.9 | 0.0975 | 3.120 | 15.230 | 2.2438 | 2.2449 | -1.1 | -0.049 |
| tt | 27 | 15.084 | -0.1 | 0.0984 | 3.131 | 15.084 | 2.1467 | 2.1456 | +1.1 | -0.051 |
| tt | 125 | 14.835 | -1.7 | 0.0993 | 3.138 | 14.835 | 1.9935 | 1.9894 | +4.1 | -0.054 |
| slow_hot | -40 | 13.492 | -10.6 | 0.0885 | 2.591 | 13.492 | 2.1826 | 2.2593, clamped 2.1000 | +82.6 | +0.027 |
| slow_hot | 27 | 13.313 | -11.8 | 0.0895 | 2.736 | 13.313 | 2.1308 | 2.1596, clamped 2.1000 | +30.8 | -0.021 |
| slow_hot | 125 | 12.968 | -14.1 | 0.0903 | 2.793 | 12.968 | 1.9933 | 2.0016 | -8.3 | -0.042 |
| fast_cold | -40 | 17.236 | +14.2 | 0.1083 | 3.529 | 17.236 | 2.2366 | 2.2268 | +9.8 | -0.060 |
| fast_cold | 27 | 17.141 | +13.6 | 0.1093 | 3.539 | 17.141 | 2.1412 | 2.1297 | +11.5 | -0.061 |
| fast_cold | 125 | 17.070 | +13.1 | 0.1108 | 3.584 | 17.070 | 1.9980 | 1.9785 | +19.4 | -0.069 |
| sf_res_bcs | -40 | 16.861 | +11.7 | 0.1083 | 3.456 | 16.861 | 2.2603 | 2.2601 | +0.2 | -0.050 |
| sf_res_bcs | 27 | 16.692 | +10.6 | 0.1093 | 3.470 | 16.692 | 2.1639 | 2.1613 | +2.6 | -0.053 |
| sf_res_bcs | 125 | 16.381 | +8.5 | 0.1102 | 3.474 | 16.381 | 2.0108 | 2.0053 | +5.5 | -0.055 |
| fs_res_wcs | -40 | 13.894 | -7.9 | 0.0888 | 2.844 | 13.894 | 2.2299 | 2.2322 | -2.2 | -0.048 |
| fs_res_wcs | 27 | 13.764 | -8.8 | 0.0895 | 2.853 | 13.764 | 2.1322 | 2.1324 | -0.2 | -0.050 |
| fs_res_wcs | 125 | 13.588 | -10.0 | 0.0905 | 2.869 | 13.588 | 1.9797 | 1.9766 | +3.0 | -0.053 |

Every point lies within 15 %, and tt at 27 C within 0.1 % of the nominal. Of the 28.3 % spread, the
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

The generator gives the law within 20 mV at 13 of the 15 points (-8.3 to +19.4 mV). At slow_hot and -40
and 27 C the law asks 2.259 and 2.160 V from a vcc of 2.25 V, and the specification clamps it at
vcc - 0.15 V = 2.100 V. The generator's hv pmos, in the triode there, stops 67 and 119 mV under vcc, so
the CB base sits 82.6 and 30.8 mV over the clamp and 77 and 29 mV under the law. The CE's Vbc there is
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
| drain-source | 1.291 | xs2 | fast_cold, 125 C |
| gate-drain | 0.765 | xs1, the start-up's pull-down | fast_cold, 125 C |

No thin-oxide device passes its rating, and none sees more than vdd. With vdd at 0 V and vcc up, the
largest of the three on any lv device is under 1 uV. The hv devices and the HBTs, and the lv devices'
drain-bulk, source-bulk and gate-bulk voltages, are held to their ratings by the bias bench in signoff
(benches/README.md, bias). Before the cell took its own wells for the hv cascode and its gate, these runs
read the cascode xh1c's drain 2.30 V from its bulk at vcc with vdd at 0 V at fast_cold and 125 C,
against the hv cards' VDB_MAX of 1.6 V.

## Hand check

At tt and 27 C, Vbe(q1) = 0.7033 V from the run and the drawn r1 and r0 give a branch current of
12.447 uA by I = Vbe/r1 + Vt ln 8 / r0. ngspice gives 12.517 uA (+0.57 %). The equation leaves out the
amplifier's offset and the base currents of q1, the eight units and the start-up's copy of q1.

## Attempts

The first pass used an lv nmos pair without degeneration and a plain hv mirror. The lv pair's current
moved by -5 % to +8 % with the 0.2-0.3 V difference between its two drains, and the hv mirror's by
-6 % at slow_hot, where its output sits near 1.05 V. The cascoded hv output and the 2 kohm degeneration
brought those to 0.2 % and -1.9 to +2.9 %.
