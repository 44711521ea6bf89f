# Two-port prediction against ngspice

cell.sp is the whole cascode135 core as ngspice sees it: both halves of 14 hbt_unit cells with a
cap_cmim across each ballast, 14 npn13G2 in each CB row, an rppd CE feed and stabilising resistor for
each half, the tie node with its cap_cmim bypass, and the leads, the shared ground return and the CB
base bias source as in doc/predict.md. Ports, bias tees, leads and the bias sources are ideal bench
parts. Four ports give the mixed-mode Sdd and Scc over the predictor's own grid, and the predictor's
K, mu and Gmax procs turn them into the figures below. The bias sources are set from the
operating-point table and make up for the drop of the base currents, so each device sits at the
operating point it was characterised at. The cell draws 42.27 mA at tt and 42.26 mA at slow_hot against
42.26 mA for 28 units at the record's 1.5094 mA.

`make predict-check` (`bin/rumble-sizer study predict`) runs the deck at tt and at slow_hot, once as
the spec gives the leads and once with 1 pH more in each half's emitter, and compares every figure
with `rumble-sizer predict`. It writes predict_check.out, and test predict-7.1 holds the figures to the
tolerances.

## Agreement (run of 2026-12-19)

| corner | mode | figure | predicted | ngspice | gap | tolerance |
|---|---|---|---|---|---|---|
| tt | dm | Gmax at 135 GHz (dB), MSG in both | 15.11 | 15.14 | -0.03 | 0.5 |
| tt | dm | least mu | -0.9980 | -0.9981 | 0.0001 | 0.03 |
| tt | dm | at (GHz) | 15.8 | 15.8 | 0 steps | 1 step |
| tt | cm | Gmax at 135 GHz (dB), MSG in both | 12.58 | 12.50 | 0.08 | 0.5 |
| tt | cm | least mu | -0.9816 | -0.9801 | -0.0015 | 0.03 |
| tt | cm | at (GHz) | 6.3 | 6.3 | 0 steps | 1 step |
| tt | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.235 | 0.239 | -0.004 | 0.2 |
| slow_hot | dm | Gmax at 135 GHz (dB), MAG in both | 4.23 | 4.22 | 0.01 | 0.5 |
| slow_hot | dm | least mu | -0.0859 | -0.0818 | -0.0041 | 0.03 |
| slow_hot | dm | at (GHz) | 12.6 | 12.6 | 0 steps | 1 step |
| slow_hot | cm | Gmax at 135 GHz (dB), MAG in both | 2.62 | 2.44 | 0.18 | 0.5 |
| slow_hot | cm | least mu | -0.2856 | -0.2775 | -0.0081 | 0.03 |
| slow_hot | cm | at (GHz) | 7.9 | 7.9 | 0 steps | 1 step |
| slow_hot | dm | Gmax drop for 1 pH of emitter lead (dB) | 0.311 | 0.313 | -0.002 | 0.2 |

Every figure meets its tolerance. The largest gap is 0.18 dB of Gmax in the common mode at slow_hot.

Two earlier forms of the device data, tried while this check was built, missed. With each device's
substrate tied to its collector in the y-parameters and the junction added as a shunt at the collector,
Gmax at slow_hot came out 1.1 dB (dm) and 1.3 dB (cm) high. The CE's base-collector junction is near
zero bias there, and the model's parasitic pnp carries a substrate current that follows the base. With
the CE's substrate tied to its emitter instead, that current ran through the emitter lead. The drop
for 1 pH at tt came out 0.14 dB against 0.24 dB, and Gmax at slow_hot was still 0.7 dB (dm) and
0.95 dB (cm) high. The three-port data of doc/predict.md fixed both.

## Speed (run of 2026-12-19)

`make predict-speed` (`bin/rumble-sizer study predict-speed`) times 100 predictions of both modes over
the band at tt, and 100 ngspice runs of half.sp, the differential half of the same cell with two
ports, each timed from the start of the ngspice process to its end. It writes predict_speed.out.

| what | time a run (ms) |
|---|---|
| `predict`: tables to figures, dm and cm, 26 frequencies | 21.8 |
| the same on prepared device data, as a search calls it | 15.6 |
| ngspice, half.sp | 105.6 |

A prediction costs 1/4.8 of a ngspice run, and 1/6.8 on prepared device data. The issue asks for well
under a tenth, so test predict-7.3 is a listed miss. Each complex operation of tcllib's
math::complexnumbers costs about 2.6 us on this machine, and one mode at one frequency takes about a
hundred of them. The half deck's own dm figures (Gmax 15.14 dB, least mu -0.9981) equal those of
the four-port cell deck, which shows the virtual grounds of the differential mode.
