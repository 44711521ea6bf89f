# Two-port prediction against ngspice

cell.sp is the whole cascode135 core as ngspice sees it: both halves of the record's hbt_unit cells with
their ballast bypasses (a cap_cmim across each ballast, or between the paired emitters of the halves,
with its resistor where the record has one), the npn13G2 of each CB row, a CE feed and stabilising
resistor for each half, the damping networks, the in-line elements (a 0 V source where the record has
none), the tie node with its cap_cmim bypass and any series resistor, each resistor in the record's
kind, and the leads, the shared ground return and the CB base bias source as in doc/predict.md.
Ports, bias tees, leads and the bias sources are ideal bench parts. Four ports give the mixed-mode Sdd
and Scc over the predictor's own grid, and the predictor's K, mu and Gmax procs turn them into the
figures below. The bias sources are set from the operating-point table, the CB base at the corner's own value
of its law, and make up for the drop of the base currents, so each device sits at the operating point
it was characterised at. The CB base bias source has the spec's 57 ohm and 50 fF. With the
record of the stabilisation study (5 units a half) the cell draws 15.094 mA at tt and at slow_hot,
against 15.094 mA for 10 units at 1.5094 mA.

`make predict-check` (`bin/rumble-sizer study predict`) runs the deck at tt and at slow_hot, once as
the spec gives the leads and once with 1 pH more in each half's emitter, and compares every figure
with `rumble-sizer predict`. It writes predict_check.out, and test predict-7.1 holds the figures to the
tolerances.

## Agreement (run of 2026-12-20)

The run below is of the record with the CB base by its law (cb_vr_v 0.05 V) and the bias source of
57 ohm and 50 fF.

| corner | mode | figure | predicted | ngspice | gap | tolerance |
|---|---|---|---|---|---|---|
| tt | dm | Gmax at 135 GHz (dB), MAG in both | 11.18 | 11.18 | 0.00 | 0.5 |
| tt | dm | least mu | 1.0628 | 1.0628 | 0.0000 | 0.03 |
| tt | dm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| tt | cm | Gmax at 135 GHz (dB), MAG in both | 9.29 | 9.27 | 0.02 | 0.5 |
| tt | cm | least mu | 1.0617 | 1.0618 | -0.0001 | 0.03 |
| tt | cm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| tt | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.394 | 0.395 | -0.001 | 0.2 |
| slow_hot | dm | Gmax at 135 GHz (dB), MAG in both | 5.76 | 5.75 | 0.01 | 0.5 |
| slow_hot | dm | least mu | 1.0769 | 1.0769 | 0.0000 | 0.03 |
| slow_hot | dm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| slow_hot | cm | Gmax at 135 GHz (dB), MAG in both | 4.81 | 4.79 | 0.02 | 0.5 |
| slow_hot | cm | least mu | 1.0756 | 1.0756 | 0.0000 | 0.03 |
| slow_hot | cm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| slow_hot | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.176 | 0.176 | 0.000 | 0.2 |

Every figure meets its tolerance. The largest gap is 0.02 dB of Gmax in the common mode at both corners.
With the CB base fixed at 1.85 V, where the CE sat in quasi-saturation, the largest gap was 0.12 dB at
slow_hot.
The check at the record before the stabilisation study (14 units, 100 ohm, a bypass of 636.6 fF and
10.91 ohm in the CB base, where both modes were unstable) met the same tolerances, with 0.18 dB as its
largest gap (the commit that added the predictor).

Two earlier forms of the device data, tried while this check was built, missed. With each device's
substrate tied to its collector in the y-parameters and the junction added as a shunt at the collector,
Gmax at slow_hot came out 1.1 dB (dm) and 1.3 dB (cm) high. The CE's base-collector junction is near
zero bias there, and the model's parasitic pnp carries a substrate current that follows the base. With
the CE's substrate tied to its emitter instead, that current ran through the emitter lead. The drop
for 1 pH at tt came out 0.14 dB against 0.24 dB, and Gmax at slow_hot was still 0.7 dB (dm) and
0.95 dB (cm) high. The three-port data of doc/predict.md fixed both.

## Speed (run of 2026-12-20)

`make predict-speed` (`bin/rumble-sizer study predict-speed`) times 100 predictions of both modes over
the band at tt, 100 evaluations on prepared device data, as a search calls it, and 100 ngspice runs of
half.sp, the differential half of the same cell with two ports, each ngspice run timed from the start of
its process to its end. The three are timed in turn in five blocks of 20, so that a prediction and a
ngspice run are compared under the same load of the machine. The median block's ratio is the figure,
and the least block's ratio is what holds in every block. It writes predict_speed.out.

The inner loop of the predictor is written in plain expr on real and imaginary parts (half_s in
lib/rumble/predict.tcl, with fast_network, three_port_sums, fed_update, rc_admittance and series_port).
half_y, in tcllib's math::complexnumbers, stays as the reference form, and tests predict_fast-1.1 to
predict_fast-2.2 hold the plain form to it within 1e-9 relative on every S parameter, mu, mu', K and Gmax
at 1, 40 and 200 GHz in both modes.

| what | time a run, median block (ms) |
|---|---|
| `predict`: tables to figures, dm and cm, 26 frequencies | 12.30 |
| the same on prepared device data, as a search calls it | 6.54 |
| ngspice, half.sp | 102.0 |

In the committed run a prediction costs 1/8.4 of a ngspice run in the median block and 1/7.0 in the
least block, and 1/15.8 on prepared device data. Five runs of the final code on this machine gave median
ratios of 10.5, 7.4, 9.7, 9.1 and 8.4 and least-block ratios of 6.6, 5.1, 6.2, 6.8 and 7.0, and a run of
a slightly earlier form of the loop reached 13.6 and 10.5 in a quieter spell. The Tcl side's time swings
by up to a factor of two with the machine's other load, and ngspice's by less, so a prediction is not
under a tenth of a ngspice run in every block, and test predict-7.3, which holds the least block, stays
a listed miss. Before the plain-expr loop a prediction took 13.5 ms against 54.7 ms for ngspice on the
machine of the earlier run (ratio 4.1). Timed in one process, five blocks of 20 each, the final loop
takes 2.6 to 4.3 ms an evaluation against 3.6 to 5.5 ms for the form before its repeated blocks became
procs, so the spread between runs is the machine's.

The half deck's own dm figures (Gmax 11.18 dB, least mu 1.0628) equal those of the four-port cell deck,
which shows the virtual grounds of the differential mode.
