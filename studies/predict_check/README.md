# Two-port prediction against ngspice

cell.sp is the whole cascode135 core as ngspice sees it: both halves of the record's hbt_unit cells with
their ballast bypasses (a cap_cmim across each ballast, or between the paired emitters of the halves,
with its rppd where the record has one), the npn13G2 of each CB row, an rppd CE feed and stabilising
resistor for each half, the damping networks as rppd and cap_cmim, the tie node with its cap_cmim
bypass, and the leads, the shared ground return and the CB base bias source as in doc/predict.md.
Ports, bias tees, leads and the bias sources are ideal bench parts. Four ports give the mixed-mode Sdd
and Scc over the predictor's own grid, and the predictor's K, mu and Gmax procs turn them into the
figures below. The bias sources are set from the operating-point table and make up for the drop of
the base currents, so each device sits at the operating point it was characterised at. With the
record of the stabilisation study (5 units a half) the cell draws 15.094 mA at tt and at slow_hot,
against 15.094 mA for 10 units at 1.5094 mA.

`make predict-check` (`bin/rumble-sizer study predict`) runs the deck at tt and at slow_hot, once as
the spec gives the leads and once with 1 pH more in each half's emitter, and compares every figure
with `rumble-sizer predict`. It writes predict_check.out, and test predict-7.1 holds the figures to the
tolerances.

## Agreement (run of 2026-12-20)

| corner | mode | figure | predicted | ngspice | gap | tolerance |
|---|---|---|---|---|---|---|
| tt | dm | Gmax at 135 GHz (dB), MAG in both | 10.89 | 10.90 | -0.01 | 0.5 |
| tt | dm | least mu | 1.0633 | 1.0634 | -0.0001 | 0.03 |
| tt | dm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| tt | cm | Gmax at 135 GHz (dB), MAG in both | 9.03 | 9.02 | 0.01 | 0.5 |
| tt | cm | least mu | 1.0628 | 1.0629 | -0.0001 | 0.03 |
| tt | cm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| tt | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.372 | 0.373 | -0.001 | 0.2 |
| slow_hot | dm | Gmax at 135 GHz (dB), MAG in both | 5.20 | 5.10 | 0.10 | 0.5 |
| slow_hot | dm | least mu | 1.0785 | 1.0769 | 0.0016 | 0.03 |
| slow_hot | dm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| slow_hot | cm | Gmax at 135 GHz (dB), MAG in both | 4.34 | 4.22 | 0.12 | 0.5 |
| slow_hot | cm | least mu | 1.0778 | 1.0763 | 0.0015 | 0.03 |
| slow_hot | cm | at (GHz) | 1.0 | 1.0 | 0 steps | 1 step |
| slow_hot | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.142 | 0.142 | 0.000 | 0.2 |

Every figure meets its tolerance. The largest gap is 0.12 dB of Gmax in the common mode at slow_hot.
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
the band at tt, and 100 ngspice runs of half.sp, the differential half of the same cell with two
ports, each timed from the start of the ngspice process to its end. It writes predict_speed.out.

| what | time a run (ms) |
|---|---|
| `predict`: tables to figures, dm and cm, 26 frequencies | 13.46 |
| the same on prepared device data, as a search calls it | 12.14 |
| ngspice, half.sp | 54.7 |

A prediction costs 1/4.1 of a ngspice run, and 1/4.5 on prepared device data. The issue asks for well
under a tenth, so test predict-7.3 is a listed miss. Each complex operation of tcllib's
math::complexnumbers costs about 2.6 us on this machine, and one mode at one frequency takes about a
hundred of them. The half deck has 5 units a half now against 14 before, which halved its run time.
The half deck's own dm figures (Gmax 10.89 dB, least mu 1.0633) equal those of
the four-port cell deck, which shows the virtual grounds of the differential mode.
