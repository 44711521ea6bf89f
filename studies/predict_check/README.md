# Two-port prediction against ngspice

cell.sp is the whole cascode135 core as ngspice sees it: both halves of the record's hbt_unit cells with
their ballast bypasses (a cap_cmim across each ballast, or between the paired emitters of the halves
through N times the emitter lead on each side, with its resistor where the record has one), the npn13G2 of each CB row, a CE feed and stabilising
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

`make predict-check` (`bin/rumble-sizer study predict`) runs the deck at tt and at slow_hot, once at the
longest leads of the layout budget (CB base 1 pH, emitter 1 pH, tie branch 2 pH, ground return 1 pH)
and once with 1 pH more in each half's emitter, and compares every figure with the predictor at the
same leads. It writes predict_check.out, and test predict-7.1 holds the figures to the tolerances. The
deck starts from the table's operating point at every node, and where that leaves the model's internal
nodes singular, as it did with the paired bypass, from the devices' nodes alone.

## Agreement (run of 2026-12-20)

The run below is of the record that the second stabilisation round chose, with the CB base by its law
(cb_vr_v 0.05 V) and the bias source of 57 ohm and 50 fF.

| corner | mode | figure | predicted | ngspice | gap | tolerance |
|---|---|---|---|---|---|---|
| tt | dm | Gmax at 135 GHz (dB), MAG in both | 13.97 | 13.95 | 0.02 | 0.5 |
| tt | dm | least mu | 1.0694 | 1.0694 | 0.0000 | 0.03 |
| tt | dm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| tt | cm | Gmax at 135 GHz (dB), MAG in both | 7.93 | 8.25 | -0.32 | 0.5 |
| tt | cm | least mu | 1.0689 | 1.0689 | 0.0000 | 0.03 |
| tt | cm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| tt | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.394 | 0.401 | -0.007 | 0.2 |
| slow_hot | dm | Gmax at 135 GHz (dB), MAG in both | 8.22 | 8.20 | 0.02 | 0.5 |
| slow_hot | dm | least mu | 1.0531 | 1.0534 | -0.0003 | 0.03 |
| slow_hot | dm | at (GHz) | 39.8 | 39.8 | 0 steps | 1 step |
| slow_hot | cm | Gmax at 135 GHz (dB), MAG in both | 3.78 | 3.89 | -0.11 | 0.5 |
| slow_hot | cm | least mu | 1.0709 | 1.0687 | 0.0022 | 0.03 |
| slow_hot | cm | at (GHz) | 25.1 | 25.1 | 0 steps | 1 step |
| slow_hot | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.165 | 0.172 | -0.007 | 0.2 |

Every figure meets its tolerance. The largest gap is 0.32 dB of Gmax in the common mode at tt, where the
cell deck's one tie branch and bias source stand against the predictor's doubled half, and the tie
branch of 2 pH with the 353 fF tie bypass resonates near 190 GHz. The record of the first round (bypass
to ground, every resistor rppd) met the same tolerances with 0.02 dB as its largest gap, and the record
before the stabilisation study (14 units, 100 ohm, a bypass of 636.6 fF and 10.91 ohm in the CB base,
where both modes were unstable) with 0.18 dB (the commit that added the predictor).

The check runs the cell at the spec's own leads as well (CB base 5 pH, emitter 1 pH, tie 5 pH, ground
2 pH), where the record is not meant to be stable, and flags that run on its own (spec_leads_within). In
the differential mode it agrees within 0.03 dB and 0.0003 of mu at both corners. In the common mode at
tt the cell is unstable near 200 GHz (mu 0.7508 predicted, 0.7233 in ngspice), and its Gmax at 135 GHz,
near the tie branch's resonance with the 353 fF bypass, lies 0.85 dB over the prediction (12.24 against
11.39 dB), past the tolerance. Test predict-7.4 holds that run and is a listed miss.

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
| `predict`: tables to figures, dm and cm, 26 frequencies | 7.83 |
| the same on prepared device data, as a search calls it | 4.68 |
| ngspice, half.sp | 73.4 |

In the committed run a prediction costs 1/8.6 of a ngspice run in the median block and 1/7.9 in the
least block, and 1/14.9 on prepared device data. The loop now also carries each resistor's end
capacitance behind its heads. Earlier runs of the loop gave median ratios of 7.4 to 10.5 and least-block
ratios of 5.1 to 7.0, and one reached 13.6 and 10.5 in a quieter spell. The Tcl side's time swings by up
to a factor of two with the machine's other load, and ngspice's by less, so a prediction is not under a
tenth of a ngspice run in every block, and test predict-7.3, which holds the least block, stays a listed
miss. Before the plain-expr loop a prediction took 13.5 ms against 54.7 ms for ngspice on the machine of
the earlier run (ratio 4.1).

The half deck runs at the spec's leads. Its dm figures (Gmax 15.38 dB, least mu 1.0694) lie within
0.03 dB and 0.0001 of the predictor's at the same leads (15.41 dB, 1.0694).
