# Check of the emitted core

cells/cascode135_core.spice is written by `make netlist` (`bin/rumble-sizer netlist`) from the sizing
record alone. core.sp places it in a four-port bench with ideal ports, ideal bias tees and ideal bias
sources. The CE bias port takes a voltage source, and the CB base bias port takes a source behind the
spec's 57 ohm with 50 fF across it, which stand for the bias cell's output impedance. The bench has no leads, so the core's
rail and substrate go straight to ground. The bias sources are set from the operating-point table
(char/cascode135.ops.csv) at each corner, the CB base at the corner's own value of its law, and make up
for the base currents' drops, as in the cell deck of studies/predict_check. The bench starts its operating point from the table's node voltages, because
the kit's rppd model can start singular on the node behind an input damping capacitor.

`make core-netlist-check` (`bin/rumble-sizer study core-netlist`) runs the bench at tt (27 C) and at
slow_hot (125 C). It compares each half's collector current with the record's idc_half_ma, and the
figures of both modes with `rumble-sizer predict` on the same record with every lead set to 0 pH. The
figures are written to core_netlist.out, and test netlist-7.1 holds them to the tolerances.

## Agreement (run of 2026-12-20)

| corner | figure | record or predictor | ngspice | tolerance |
|---|---|---|---|---|
| tt | collector current, inp half (mA) | 7.5468 | 7.5189 | 5 % |
| tt | collector current, inn half (mA) | 7.5468 | 7.5189 | 5 % |
| tt | dm Gmax at 135 GHz (dB), MAG in both | 14.11 | 14.08 | 0.5 dB |
| tt | dm least mu, 1-200 GHz | 1.0694 at 1.0 GHz | 1.0694 at 1.0 GHz | 0.03, one grid step |
| tt | cm Gmax at 135 GHz (dB), MAG in both | 7.29 | 7.63 | 0.5 dB |
| tt | cm least mu, 1-200 GHz | 1.0689 at 1.0 GHz | 1.0689 at 1.0 GHz | 0.03, one grid step |
| slow_hot | collector current, inp half (mA) | 7.5468 | 7.4620 | 5 % |
| slow_hot | collector current, inn half (mA) | 7.5468 | 7.4620 | 5 % |
| slow_hot | dm Gmax at 135 GHz (dB), MAG in both | 8.21 | 8.19 | 0.5 dB |
| slow_hot | dm least mu, 1-200 GHz | 1.0508 at 39.8 GHz | 1.0511 at 39.8 GHz | 0.03, one grid step |
| slow_hot | cm Gmax at 135 GHz (dB), MAG in both | 3.22 | 3.35 | 0.5 dB |
| slow_hot | cm least mu, 1-200 GHz | 1.0694 at 25.1 GHz | 1.0671 at 25.1 GHz | 0.03, one grid step |

Every figure meets its tolerance. The currents sit 0.4 % (tt) and 1.1 % (slow_hot) under the record's.
The table holds each device at the record's current in its emitter, so the CB collector current is
short of it by the base currents of both rows. The largest gap of the small-signal figures is 0.34 dB of
Gmax in the common mode at tt, and 0.03 dB in the differential mode.

Without leads the differential Gmax at tt is 14.11 dB predicted, against 15.41 dB with the spec's leads
(doc/predict.md), because the CB base lead's inductance adds more gain than the emitter lead takes.
These are figures of the schematic. The gmax row is judged with the leads and after extraction.
