# Two-port prediction

`rumble-sizer predict specs/cascode135.tcl [--corner NAME]` (or `make predict`) predicts the cell's
Gmax, K and stability margin without a circuit simulator. It builds one half of cascode135 from the
unit's measured three-port data, the sizing record and the spec's network values, once for the
differential mode and once for the common mode, and converts each to S-parameters at 50 ohm. The
algebra is in lib/rumble/twoport.tcl, and the cell's topology is in lib/rumble/predict.tcl.

The command prints, for each mode:

| figure | meaning |
|---|---|
| Gmax at f0 | MAG where K > 1 and \|delta\| < 1, else MSG, with its kind |
| K at f0 | Rollett's stability factor |
| least mu and its frequency | Edwards-Sinsky mu of the load side, least over the grid |
| least mu' and its frequency | the same on the source side |

A missing or garbled operating-point table, an unknown corner, a table run at another unit current
than the record's, a table whose ballast at the corner is more than 0.1 % from the record's drawn there
or whose output drop is more than 1 mV from the record's (`make ops` runs it again), and a grid that does
not reach band_low_ghz and band_high_ghz or lacks f0 each end the command with a message that names the
problem, and no figure is printed. The corner is one of tt,
slow_hot, fast_cold, sf_res_bcs and fs_res_wcs, the corners of the specification, and tt is the default.
The command takes the spec's leads. `bin/rumble-sizer headline` prints the same figures at the five
corners, each the least over the lead budget's cases (studies/stabilisation).

## Device data

The unit is characterised again at the cascode's own operating points by char/npn13G2_ops.sp
(`make ops`, `bin/rumble-sizer char ops SPEC`). Each run holds one corner and writes 52 rows of
char/cascode135.ops.csv: 26 frequencies for the CE and 26 for the CB. The grid has 10 points a decade
from 1 GHz to 199.5 GHz, then 200 GHz and f0.

| device | emitter current | Vce | substrate |
|---|---|---|---|
| CE | the record's unit current | the CB base less the CB's Vbe and the ballast drop, which the law makes Vbe + Vr | at ground, the ballast drop below the emitter |
| CB | the same | vcc of the corner, less the output in-line resistor's drop, less the CB base plus its own Vbe | at ground, the CB base below the base |

The CB base is made in the deck by its law from the deck's own devices, V = Vbe(CE) + I R(ballast) +
Vbe(CB) + cb_vr_v, clamped to vcc - 0.15 V (doc/sizing.md), so each corner runs at its own value and the
CE sits at Vbc = -cb_vr_v wherever the clamp does not act. The output drop is the record's current a
half through the output in-line resistor at the corner's value.

Each device is measured as a three-port of base, collector and substrate against its emitter, with
one copy of the device for each driven port. The substrate must be a port of its own. In the CE
the base-collector junction sits near zero bias (0.85 V of Vce against 0.85 V of Vbe at slow_hot), so
the model's parasitic pnp carries a substrate current that follows the base. Two-ports with the
substrate tied to the collector or to the emitter missed ngspice by up to 1.3 dB of Gmax at slow_hot
(studies/predict_check).

The same runs measure the ballast, the CE feed resistor and the stabilising resistor at each corner,
drawn as the record sizes them: rppd 4 um wide for the ballast, its length on the kit's grid
(ballast_geometry), and for the others the geometry that the netlist emitter draws in the record's kind
(resistor_geometry in lib/rumble/kit.tcl, studies/kit_geometry). The predictor takes the ballast from
the table. Every other resistor takes its kind's value at the corner from the kit's model files
(corner_ohm), which lies within 0.1 % of the measured feed and stabilising resistor at every corner
(test predict-3.15).

The emitters' starting guess is written into the run's include. From one guess the model's internal
collector node can leave a singular matrix, which the project takes as a failed run, and the next
guess converges cleanly; each run tries -0.85, -0.8, -0.9 and -0.75 V in turn and fails, naming
every attempt, when none converges.

| column | unit | meaning |
|---|---|---|
| corner, temp_c, role | | corner of the specification, its temperature, ce or cb |
| ie_ma, ic_ma | mA | forced emitter current and the collector current it gives |
| vbe_v, vce_v, vcs_v | V | the device's terminal voltages; the CE's vcs_v is its collector over ground, so the CB base is that plus the CB's vbe_v, and the CB's vcs_v is vcc less the output drop |
| ballast_ohm, feed_ohm, stab_ohm | ohm | the drawn rppd at the corner |
| f_ghz | GHz | grid frequency |
| y11_re_ms to y33_im_ms | mS | three-port Y, ports 1 to 3 the base, collector and substrate |

## Half circuit

| element | value | source |
|---|---|---|
| CE and CB devices | n_units_half units in parallel | record |
| ballast | ballast_ohm of the table at the corner, one a unit | table |
| ballast bypass | ballast_bypass_ff a unit in series with bypass_ohm, across the ballast (bypass_to ground) or between the paired emitters of the two halves (bypass_to pair), its current through the emitter lead | record |
| emitter lead | emitter_lead_ph a half | spec |
| shared ground return | ground_lead_ph | spec |
| CE feed | ce_feed_ohm, to an ac ground, with its near end's capacitance | record |
| input damping | in_damp_ohm in series with in_damp_ff from each CE base to ground, none where in_damp_ff is 0 | record |
| input in-line element | in_line_ohm with in_line_ff across it, between the input port and the CE bases, none where in_line_ohm is 0 | record |
| stabilising resistor | stab_ohm in series with each half's CB base, with each end's capacitance to the substrate | record |
| CB base lead | cb_lead_ph a half | spec |
| tie branch | tie_lead_ph in series with tie_ohm and tie_bypass_ff | spec, record |
| CB base bias source | cb_source_ohm with cb_source_ff across it, from the tie node to an ac ground | spec |
| output damping | out_damp_ohm in series with out_damp_ff from each CB collector to ground, none where out_damp_ff is 0 | record |
| output in-line element | out_line_ohm with out_line_ff across it, between the CB collectors and the output port, none where out_line_ohm is 0 | record |

Capacitors of the cell are scaled by the corner's cap_cmim area factor (0.9 at cap_bcs, 1.1 at cap_wcs).
Each resistor has a kind, rppd, rsil or rhigh (the record's keys ending in _kind), and takes the value
at the corner's resistor section and temperature of the resistor drawn in that kind for its value. The
body follows the kind's sheet resistance at the section and its TC1 and TC2, and the ends their own
coefficients. A 230 ohm rsil resistor is 1.48 times its value at slow_hot and 0.69 times at fast_cold,
and the same in rppd 1.06 and 0.95 times. The CE three-port takes the emitter network as series
feedback in its common lead, with the substrate port shorted to ground, and the CE feed as a shunt at
its input. The CB three-port is exchanged to common base through the indefinite admittance matrix and
takes the base network as series feedback in the same way. The two are cascaded through the node
between them, the output damping is added at the collector, and each in-line element is put in series
with its port.

A bypass between the paired emitters is, in the differential mode, twice the capacitor through half
its resistor to a virtual ground, taken across the ballast so that its current passes the emitter lead
as a bypass to ground does. In the layout budget the emitter lead is the riser from each emitter to its
bypass plate and the plate's own inductance, which a paired bypass has as well. In the common mode it
carries nothing. In the differential mode the tie node and
the shared ground return are virtual grounds. In the common
mode both halves' currents meet there, so each half sees twice the tie branch (in parallel with the
bias source) in its CB base and twice the ground return in its emitter. The tie resistor therefore damps
the common mode alone.

Every resistor carries the capacitance of each of its ends to the substrate, from its kind's model:
half the body and one head by the kind's area and edge capacitance (resistor_end_f in
lib/rumble/kit.tcl, its values read from the kit). The stabilising resistor's ends sit at its terminals;
at 0.5 ohm in rsil the resistor is drawn 54 um wide and each end holds 9.8 fF, which in the common mode
sits on the tie node. Every other resistor's ends sit behind the resistance of its heads (35 ohm um in
rppd, 4.5 ohm um in rsil, 80 ohm um in rhigh, over the drawn width), as the kit's models place them: a
damping resistor's near end across its branch and its far end beside its capacitor, a feed's near end at
the CE base, an in-line resistor's ends at both its sides. A 1721 ohm rsil grounded at its far end gives
0.8149 mS at 135 GHz in ngspice, against 0.5811 mS with its ends at the terminals and 0.8186 mS behind
its 9 ohm heads (test predict-3.20); a prediction with 1721 ohm of rsil at the output missed the half
decks by 0.85 dB before. The figures hold for the half circuit with ideal ports and ideal leads. The
cap_cmim's 55 mohm of series resistance is left out. The cell deck of studies/predict_check holds it, and
the prediction lies within 0.3 dB of its Gmax there.

## Spec keys of the prediction

| key | cascode135 | meaning |
|---|---|---|
| cb_vr_v | 0.05 | reverse bias of the CE's base-collector junction in the CB base's law |
| ce_feed_ohm | 874 | feed resistor from the HBT mirror to each half's CE bases |
| cb_source_ohm | 57 | output resistance of the CB base bias generator, 286/N ohm for a diode stack with a ballast replica at one unit's density, N units wide |
| cb_source_ff | 50 | its capacitance to ground, the stack's junctions and wiring as estimated until the bias cell is designed |
| emitter_lead_ph | 1 | floorplan estimate of each half's emitter lead |
| cb_lead_ph | 5 | floorplan estimate of each half's CB base lead |
| tie_lead_ph | 5 | floorplan estimate of the tie node's bypass branch |
| ground_lead_ph | 2 | floorplan estimate of the shared ground return |
| budget_cb_lead_ph, budget_emitter_lead_ph | 1, 1 | the layout budget's CB base and emitter lead, a half |
| budget_tie_lead_ph, budget_ground_lead_ph | 2, 1 | the layout budget's tie branch and ground return |

The first four are the spec's estimates, which `make predict` takes. The budget is what the core's
layout must hold (studies/stabilisation), and the lead study (rumble:study:leads) checks the drawn core
against it.

## Prediction for cascode135

`make predict` on 2026-12-20, with the network that the stabilisation study chose (5 units a half, a
195 ohm ballast, 2965 fF between the paired emitters, 0.5 ohm of rsil in each CB base, 353 fF at the tie
node, 625 ohm of rsil with 215 fF at each collector and 55.3 ohm with 1061 fF in line at each input) and
the spec's leads:

| corner | mode | Gmax at 135 GHz (dB) | kind | K at 135 GHz | least mu | at (GHz) |
|---|---|---|---|---|---|---|
| tt | dm | 15.41 | MAG | 2.856 | 1.0694 | 1.0 |
| tt | cm | 11.39 | MAG | 1.677 | 0.7508 | 200.0 |
| slow_hot | dm | 9.04 | MAG | 5.387 | 1.0485 | 39.8 |
| slow_hot | cm | 5.89 | MAG | 2.933 | 1.0726 | 25.1 |
| fast_cold | dm | 19.64 | MAG | 2.196 | 1.0381 | 200.0 |
| fast_cold | cm | 13.49 | MAG | 1.793 | 0.5590 | 200.0 |
| sf_res_bcs | dm | 14.86 | MAG | 3.247 | 1.0671 | 1.0 |
| sf_res_bcs | cm | 10.83 | MAG | 1.974 | 0.7583 | 200.0 |
| fs_res_wcs | dm | 15.88 | MAG | 2.561 | 1.0571 | 63.1 |
| fs_res_wcs | cm | 11.92 | MAG | 1.458 | 0.7458 | 200.0 |

With the spec's 5 pH tie branch the common mode is unstable near 200 GHz at four corners: the tie branch
resonates with the 353 fF tie bypass near 120 GHz. With the layout budget's leads, least over its cases,
the same network gives 8.04 dB at slow_hot and holds mu 1.05 in both modes at every corner (the headline
of `make run`, README.md).
