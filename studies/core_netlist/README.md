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
| tt | dm Gmax at 135 GHz (dB), MAG in both | 10.68 | 10.68 | 0.5 dB |
| tt | dm least mu, 1-200 GHz | 1.0628 at 1.0 GHz | 1.0628 at 1.0 GHz | 0.03, one grid step |
| tt | cm Gmax at 135 GHz (dB), MAG in both | 9.50 | 9.50 | 0.5 dB |
| tt | cm least mu, 1-200 GHz | 1.0617 at 1.0 GHz | 1.0618 at 1.0 GHz | 0.03, one grid step |
| slow_hot | collector current, inp half (mA) | 7.5468 | 7.4620 | 5 % |
| slow_hot | collector current, inn half (mA) | 7.5468 | 7.4620 | 5 % |
| slow_hot | dm Gmax at 135 GHz (dB), MAG in both | 5.26 | 5.25 | 0.5 dB |
| slow_hot | dm least mu, 1-200 GHz | 1.0769 at 1.0 GHz | 1.0769 at 1.0 GHz | 0.03, one grid step |
| slow_hot | cm Gmax at 135 GHz (dB), MAG in both | 4.37 | 4.36 | 0.5 dB |
| slow_hot | cm least mu, 1-200 GHz | 1.0756 at 1.0 GHz | 1.0756 at 1.0 GHz | 0.03, one grid step |

Every figure meets its tolerance. The currents sit 0.4 % (tt) and 1.1 % (slow_hot) under the record's.
The table holds each device at the record's current in its emitter, so the CB collector current is
short of it by the base currents of both rows. The largest gap of the small-signal figures is 0.01 dB of
Gmax, at slow_hot in both modes.

Without leads the differential Gmax at tt is 10.68 dB, against 11.18 dB with the spec's leads
(doc/predict.md), because the CB base lead's inductance adds more gain than the emitter lead takes.
These are figures of the schematic. The gmax row is judged with the leads and after extraction.
