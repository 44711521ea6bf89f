# Stabilisation of cascode135

This study designs the ballast bypass, the CB base network, the damping, the in-line elements and the unit
count of cascode135 with the two-port predictor (doc/predict.md), and checks the chosen point and two of
its neighbours with hand-written ngspice half circuits. It answers the second review's case 2 and the
design review's DR2, DR3, DR5 and DR11 on the schematic, before the core is drawn. Gain is judged at
slow_hot, the slow corner, as the least dm Gmax at 135 GHz over the lead cases. Stability is judged at
all five corners of the specification (slow_hot, tt, fast_cold, sf_res_bcs and fs_res_wcs) as the least
mu of both modes over 1-200 GHz over every corner and lead case. The figures below are from the runs of
2026-12-20 (ngspice 45, one thread a run).

## What is searched

Every candidate is a set of the cell's own elements, each a kit device in the netlist. The CB base sits
at the corner's own value of its law (doc/sizing.md), and the CB bias source is the spec's 57 ohm with
50 fF across it, which the common mode sees twice.

| element | spec keys | range | kinds |
|---|---|---|---|
| units a half and their ballast | ballast_ohm (N follows) | 5 or 6 units (7 or 8 in attempt 6), each with the least whole-ohm ballast from 100 ohm up that holds 1.2 % | npn13G2, rppd |
| bypass of each unit, to ground across its ballast or between the paired emitters | bypass_ff, bypass_to | 20-3000 fF (to 10 pF in attempts 5 and 6) | cap_cmim |
| resistor in series with each bypass | bypass_ohm, bypass_kind | none, or 5-60 ohm | rppd, rsil |
| stabilising resistor in each half's CB base | stab_ohm, stab_kind | 0.5-15 ohm | rppd, rsil |
| tie-node bypass | tie_bypass_ff | 100-20000 fF | cap_cmim |
| tie resistor, in series with the tie bypass | tie_ohm, tie_kind | none, or 0.2-50 ohm | rppd, rsil |
| CE base feed | ce_feed_ohm | 15-1000 ohm | rppd |
| damping from each CE base to ground | in_damp_ohm, in_damp_ff, in_damp_kind | none, or 5-1000 ohm in series with 5-5000 fF | rppd, rsil |
| damping from each CB collector to ground | out_damp_ohm, out_damp_ff, out_damp_kind | none, or 10-3000 ohm in series with 5-2000 fF | rppd, rsil |
| in-line resistor with a capacitor across it, input | in_line_ohm, in_line_ff, in_line_kind | none, or 5-500 ohm with 50-10000 fF | rppd, rsil |
| the same at the output | out_line_ohm, out_line_ff | none, or 5, 10 or 20 ohm (40 and 80 ohm in attempt 7) with 50-10000 fF | rppd |

The ranges reach past the edges where the third review's probes ended: the in-line capacitor to 10 pF
(5 pF in the probes), the tie resistor down to 0.2 ohm (0.5 ohm) and the bypass down to 20 fF (50 fF).
Each resistor is raised to the least value that its kind can draw within 42 um of width, or 210 um for
the stabilising and the tie resistor: 5 ohm in rppd and 0.64 ohm in rsil at 42 um, 1 ohm and 0.13 ohm at
210 um. The predictor holds every resistor's end capacitance (see below), and the widths keep those
ends, which sit on the emitters, bases and collectors, under about 4 fF.

The output in-line resistor carries the half's 7.5 mA, so its drop enters the CB's Vce. Each of its
values therefore has operating-point tables of its own, run by the ops deck with the drop at the corner's
value of the resistor (ops_n*_out*.csv), and it is drawn in rppd, whose value moves least with
temperature. The CE feed carries the half's base current, 46 mV at 1000 ohm at slow_hot. Its range stops
at 1000 ohm of rppd, and the record states the replica resistor that the mirror's reference branch will
carry to cancel the drop: ce_feed_replica_ohm, the feed times N for a one-unit reference at the core's
current density (4370 ohm for the chosen 874 ohm). The bias cell builds it.

## Lead ranges

Each candidate is judged at every lead case of one range. Both ranges were searched.

| range | CB base, a half (pH) | emitter, a half (pH) | tie branch, shared (pH) | ground return, shared (pH) |
|---|---|---|---|---|
| spec | 0, 2 and 5 | 0.5 and 1 | 5 | 2 |
| budget | 0, 0.5 and 1 | 0.5 and 1 | 2 | 1 |

The budget is what the layout of the core must hold. It is in the spec as budget_cb_lead_ph,
budget_emitter_lead_ph, budget_tie_lead_ph and budget_ground_lead_ph, and rumble:cell:cascode135_core
names it. The values come from hand estimates on the drawn hbt_unit and a floorplan of the core: seven
columns of units at the 11.1 um that the kit's DRC allows, the two halves mirrored about a centre line,
and a TopMetal1 ground sheet 4.97 um over the Metal1 leads, with the kit's metal stack. Wheeler's
microstrip formula gives each strip over the sheet, Grover's formula each bar without a near return, and
filament sums the short wide conductors. Mutual coupling is worth about 20 % of each lead.

| path | budget | estimate | what the layout must do |
|---|---|---|---|
| CB base, a half | 1 pH | 0.34-0.52 pH; up to 1.11 pH with a stabilising resistor folded into three strips | each CB base faces its partner of the other half across the centre line, at most 4 um from it, with the stabilising resistor straight under the bases and no base bus along the row |
| emitter, a half | 1 pH | 0.51-0.94 pH: a riser on each emitter pin to its bypass plate, the plate's own inductance, five units in parallel | the riser stands on the emitter pin, and each bypass plate is tapped near its unit |
| tie branch | 2 pH | 0.23 pH with the tie capacitor as a strip over the tie strip, 1.14 pH as a square at mid-row, about 5 pH beside the end of the row | the tie capacitor lies over the tie strip or at mid-row, with via stacks every 2 um along the strip |
| ground return | 1 pH | 0.55-0.59 pH with the core's sheet joined to the block ground on both long edges, 1.09-1.14 pH on both short edges, 5-9 pH on one edge | the sheet joins the block ground at full length on two opposite edges |

The spec's own values match looser layouts: 5 pH of CB base is a 2 um base bus run about 9 um to a tie
node, and 5 pH of tie branch is a tie capacitor beside the end of the row. The estimates were made on the
unit with its ballast 2 um wide. It is now 4 um wide (studies/ballast), which makes the unit 1.5 um
longer along the row but leaves the CB base and tie paths as they were. The node from each CE collector
to its CB emitter, about 0.7-0.85 pH a half, is in no deck and no lead case; the leads study
(rumble:study:leads) must hold it.

## Method

`make stabilisation-ops` runs the unit at each searched count's ballast at the five corners, once for no
output in-line resistor and once for each of its values (studies/stabilisation/ops_n*.csv). `make -j8
stabilisation` then runs 47 searches, one a job, and writes search.csv, summary.md and tradeoff.png. A job
is one attempt at one lead range, unit count, target mu and seed. It draws 600 candidates at random from
its fixed seed (1500 in attempt 5), then runs a pattern search from each of the best four (eight in
attempt 5). Each round steps every present element by a factor of 1.5 down and up within its range,
steps the output in-line resistor to its next values, tries each other kind of every present resistor and
the other place of the bypass, and adds or takes out each optional element. The step shrinks to its square
root after a round that finds nothing better, down to 1.05 or 25 rounds. The score is the Gmax less
100 dB for each unit of mu short of the target. A candidate is judged corner by corner, slow_hot first,
and its judging stops once its score can no longer pass the one it must beat, which leaves the result of
every search as it would be without the cut.

The chosen point is the greatest Gmax with mu >= 1.05 in both modes at every corner and lead case of the
budget. Gains within 0.1 dB of the greatest count as equal, and of those the point with the fewest units
is taken: two searches of the same frame from different seeds end up to 0.3 dB apart, and each unit
draws its own 1.51 mA.

| attempt | what changes | unit counts | lead ranges | targets | seeds |
|---|---|---|---|---|---|
| 4 | every element above | 5, 6 | spec, budget | 0.95, 1.0, 1.05, 1.1 | 1, 2 |
| 5 | bypass up to 10 pF, 1500 draws and eight starts | 5 | budget | 1.05 | 1, 2, 3 |
| 6 | more units, with the bypass up to 10 pF | 7, 8 | budget | 1.0, 1.05 | 1, 2 |
| 7 | output in-line resistor of 40 and 80 ohm too | 5 | budget | 1.0, 1.05 | 1, 2 |

## Trade-off

The best of each frame, from summary.md. Gmax is the least dm Gmax at 135 GHz at slow_hot over the
range's lead cases, and mu the least of each mode over the five corners and the lead cases.

| attempt | lead range | least mu asked | units | Gmax (dB) | mu dm | mu cm |
|---|---|---|---|---|---|---|
| 4 | spec | 0.95 | 5 | 9.00 | 0.9500 | 0.9814 |
| 4 | spec | 1.0 | 5 | 8.19 | 1.0004 | 1.0009 |
| 4 | spec | 1.05 | 5 | 7.59 | 1.0500 | 1.0532 |
| 4 | spec | 1.1 | 5 | 7.25 | 1.1009 | 1.1002 |
| 4 | budget | 0.95 | 5 | 9.26 | 0.9500 | 0.9717 |
| 4 | budget | 1.0 | 6 | 8.63 | 1.0000 | 1.0013 |
| 4 | budget | 1.05 | 5 | 8.05 | 1.0500 | 1.0507 |
| 4 | budget | 1.1 | 6 | 7.51 | 1.1000 | 1.1019 |
| 5 | budget | 1.05 | 5 | 7.90 | 1.0500 | 1.0581 |
| 6 | budget | 1.0 | 8 | 8.43 | 1.0003 | 1.0000 |
| 6 | budget | 1.05 | 8 | 8.05 | 1.0501 | 1.0526 |
| 7 | budget | 1.0 | 5 | 8.49 | 1.0000 | 1.0016 |
| 7 | budget | 1.05 | 5 | 7.95 | 1.0518 | 1.0515 |

![Gmax against least mu](tradeoff.png)

The budget's shorter leads are worth 0.46 dB at mu 1.05 and 0.26-0.46 dB across the targets. Going from
mu 0.95 to 1.05 costs 1.2-1.4 dB in either range.

## Chosen point

The point of attempt 4 at the budget, 5 units, mu 1.05, seed 1. Its values are in specs/cascode135.tcl
and cells/cascode135.size.tcl (`make size`), and the netlist emitter draws each resistor in its kind
(cells/cascode135_core.spice, `make netlist`).

| element | value | drawn as |
|---|---|---|
| units a half, ballast | 5, 195 ohm | hbt_unit, its rppd 4 x 2.74 um |
| bypass | 2965 fF between the paired emitters, no resistor | cap_cmim 44.405 um square, one a pair of units |
| stabilising resistor, each half's CB base | 0.5 ohm | rsil 54 x 2.57 um |
| tie bypass | 353 fF, no tie resistor | cap_cmim 15.285 um square |
| CE feed | 874 ohm, replica 4370 ohm in a one-unit reference | rppd 0.5 x 1.445 um |
| input damping | none | |
| output damping, each CB collector | 625 ohm in series with 215 fF | rsil 0.5 um wide in three bars of 14.545 um, cap_cmim 11.92 um square |
| input in-line, each CE base | 55.3 ohm with 1061 fF across it | rppd 4 x 0.585 um, cap_cmim 26.54 um square |
| output in-line | none | |

The search ended at 633.8 ohm and 211.4 fF at the output. Rounded to three figures those leave the least
dm mu at slow_hot at 1.04998, so the spec takes 625 ohm and 215 fF, which hold 1.0515 for 0.02 dB.

Its figures at the five corners, with the budget's leads and with the spec's, each the least over the
range's lead cases, predicted and in ngspice (confirm.out):

| corner | Gmax, budget (dB) | mu dm, budget | mu cm, budget | mu dm, spec's leads | mu cm, spec's leads |
|---|---|---|---|---|---|
| slow_hot | 8.04, 8.02 | 1.0515, 1.0518 | 1.0707, 1.0685 | 1.0468, 1.0470 | 1.0721, 1.0701 |
| tt | 13.69, 13.66 | 1.0694, 1.0694 | 1.0689, 1.0689 | 1.0694, 1.0694 | 0.7478, 0.7136 |
| fast_cold | 17.62, 17.59 | 1.0521, 1.0522 | 1.0517, 1.0518 | 1.0270, 1.0278 | 0.5518, 0.4753 |
| sf_res_bcs | 13.29, 13.27 | 1.0671, 1.0671 | 1.0665, 1.0665 | 1.0671, 1.0671 | 0.7550, 0.7252 |
| fs_res_wcs | 14.01, 13.98 | 1.0661, 1.0665 | 1.0697, 1.0698 | 1.0527, 1.0531 | 0.7430, 0.7043 |

Gmax does not change between the ranges, because its least case, the CB base at 0 pH, is in both. With
the budget's leads the point holds mu 1.05 in both modes at every corner, in the predictor and in
ngspice. With the spec's leads its common mode is unstable at four corners: 5 pH of tie branch on each
side of the 353 fF tie bypass resonates near 120 GHz, where nothing damps the tie node. The point relies
on the budget. It gives 8.04 dB at slow_hot (8.02 dB in ngspice), 0.96 dB short of DR11's 9 dB. The
spec's 7 dB row leaves it 1 dB for extraction, not the 2 dB that DR11 keeps.

The mismatch of 5 units with the 195 ohm ballast, now drawn 4 um wide, is 1.199 % by the proc and
1.210 % over seeds 1 to 400 (`make mc-unit SEEDS=400`, studies/sizing_checks.md), under the design's
1.25 %.

## The attempts

9 dB is out of reach with these elements. The search of attempt 4 came first. Attempts 5 to 7 each
change what attempt 4's analysis pointed at, and none passes it.

Attempt 4 searched every element at both lead ranges. At mu 1.05 every search of every attempt, whatever
its bypass (88 fF to 2965 fF), keeps damping at the output: 300-830 ohm of rsil in series with
190-450 fF in all but one (2000 fF), a corner near 1-2 GHz. At the chosen point the binding figures are
the dm mu at slow_hot near 40 GHz (1.0500, with the CB base at 1 pH) and both modes' mu at fast_cold at
1 GHz (1.051). Near 1 GHz the devices' output is almost lossless and the gain is large, so mu needs loss
at the collector, and the series RC that gives it has no way to leave 135 GHz alone: there it loads each
collector with its resistance, about 930 ohm at slow_hot (rsil is 1.48 times its typical value there),
against 128 ohm of optimum load. rsil is what every search chose, because its value falls to 0.68 times
at fast_cold, where the damping is needed most. The best point at the spec's leads gives 7.59 dB,
0.46 dB under the budget's.

Attempt 5 asked whether the bypass ceiling or the search itself held attempt 4 back. Attempt 4's chosen
point has its bypass at 2965 fF, near the 3000 fF ceiling, and a capacitor across the ballast gives the
base a negative input resistance that shrinks as 1/C (thesis section 2.4). With the ceiling at 10 pF, 2.5
times the draws, twice the starts and three seeds, the best was 7.90 dB, and its searches ended at
359-437 fF. The bypass is not what binds, and attempt 4's 8.05 dB lies at the top of the spread of one
frame over seeds (7.77-8.05 dB at 5 and 6 units).

Attempt 6 asked whether the budget's shorter leads let more units, each with less ballast, keep mu. At 7
and 8 units (158 and 145 ohm) the best was 8.05 dB at 8 units, equal to attempt 4 within 0.01 dB, for 60 %
more current (12.1 mA a half against 7.5 mA), so it was not taken. The count changes the ballast's cost but
not the output damping that mu at 1 GHz asks for.

Attempt 7 asked whether an output in-line resistor with a capacitor across it could take the place of the
output damping, since its capacitor passes 135 GHz while its resistor damps the low frequencies. With 40
and 80 ohm allowed as well, no search kept an output in-line element, and the best was 7.95 dB. Its drop
of 0.3-0.6 V at those values takes the CB's Vce from 1.03 V at slow_hot to 0.4-0.7 V, which costs more gain
than the damping it would replace.

What is left would need elements outside this list: damping that is selective in frequency at the output
(an inductor to leave 135 GHz alone, which needs a drawn and extracted line), cross-coupled
neutralisation of the CE row, or a collector feed that keeps the output in-line resistor's current out of
it. rumble:study:stabilisation stays open with the best figures of both ranges.

## ngspice confirmation

half_dm.sp and half_cm.sp are one half of the cell in each mode, written by hand: the kit's npn13G2 for
both rows, an rppd ballast, a cap_cmim bypass (in series with a resistor where bypass_ohm is above 0),
the damping networks, the CE feed and the stabilising resistor, the in-line elements (a 0 V source where
there is none), and in the common mode the tie bypass as cap_cmim with any series resistor. Every
resistor is drawn in its kind. A paired bypass is, in the differential mode, twice the capacitor through
half its resistor, and its current goes through the emitter lead, as in the predictor. In the common mode
the half sees twice the shared tie branch (twice the lead and the resistor, drawn as two in series, half
the capacitor), twice the CB bias source's resistance and half its capacitance, and twice the ground
return. Ports, bias tees, leads and the bias sources are ideal bench parts. The bias sources are set from
the operating-point table, the CB base at the corner's own value of its law, and make up for the base
currents' drops. Each deck starts from the table's operating point at every node, and where that leaves
the model's internal nodes singular, from the devices' nodes alone.

`make stabilisation-confirm` runs the chosen point and the best points of the same lead range and unit
count at mu 1.0 and 1.1 at the five corners, each at the budget's six lead cases in both modes, and the
chosen point at the spec's six lead cases: 240 runs. Each neighbour runs on the table of its own output
in-line value, and the chosen point on the record's table (char/cascode135.ops.csv).

| point | corner | Gmax predicted, ngspice (dB) | least mu dm | least mu cm |
|---|---|---|---|---|
| mu 1.0 | slow_hot | 8.49, 8.49 | 1.0026, 1.0026 | 1.0024, 1.0024 |
| mu 1.0 | tt | 15.42, 15.42 | 1.0020, 1.0020 | 1.0018, 1.0018 |
| mu 1.0 | fast_cold | 21.66, 21.64 | 1.0000, 1.0002 | 1.0017, 1.0017 |
| mu 1.0 | sf_res_bcs | 15.24, 15.23 | 1.0019, 1.0019 | 1.0016, 1.0016 |
| mu 1.0 | fs_res_wcs | 15.58, 15.57 | 1.0019, 1.0020 | 1.0020, 1.0020 |
| chosen | slow_hot | 8.04, 8.02 | 1.0515, 1.0518 | 1.0707, 1.0685 |
| chosen | tt | 13.69, 13.66 | 1.0694, 1.0694 | 1.0689, 1.0689 |
| chosen | fast_cold | 17.62, 17.59 | 1.0521, 1.0522 | 1.0517, 1.0518 |
| chosen | sf_res_bcs | 13.29, 13.27 | 1.0671, 1.0671 | 1.0665, 1.0665 |
| chosen | fs_res_wcs | 14.01, 13.98 | 1.0661, 1.0665 | 1.0697, 1.0698 |
| mu 1.1 | slow_hot | 7.24, 7.24 | 1.1002, 1.1003 | 1.1181, 1.1181 |
| mu 1.1 | tt | 12.55, 12.55 | 1.1256, 1.1257 | 1.1254, 1.1255 |
| mu 1.1 | fast_cold | 16.25, 16.24 | 1.1044, 1.1045 | 1.1042, 1.1043 |
| mu 1.1 | sf_res_bcs | 12.08, 12.07 | 1.1258, 1.1258 | 1.1256, 1.1256 |
| mu 1.1 | fs_res_wcs | 12.95, 12.94 | 1.1185, 1.1187 | 1.1231, 1.1231 |

Taken one lead case at a time, the largest gap at the budget's leads is 0.03 dB of Gmax and 0.0021 of
mu, against the predictor's tolerances of 0.5 dB and 0.03 (within_tolerances in confirm.out, test
stabilise-10.1). At the spec's leads the chosen point's unstable common mode lies 0.030-0.077 of mu
under the prediction, past the tolerance at fast_cold, tt and fs_res_wcs (spec_range_within, test
stabilise-10.4, a listed miss). The tie branch resonates near f0 there, where the figures turn on the
fine detail of the tie capacitor and the end capacitance of the stabilising resistor, which the predictor
and the kit's models hold differently.

## Each element against ngspice

`make stabilisation-elements` adds each element alone to the record's network and runs the predictor and
the half decks at tt and slow_hot in both modes, at the budget's longest leads (CB base 1 pH, emitter
1 pH, tie 2 pH, ground 1 pH). Each case has its own operating-point table from the ops deck, because
the output in-line resistor's drop moves the CB's Vce. It writes elements.out, and test stabilise-10.3
holds it. Until this round the check ran at the spec's leads. With the chosen record the spec's 5 pH tie
branch leaves the common mode unstable, which the confirmation covers at every corner (above).

| case | corner | Gmax predicted, ngspice (dB) | least mu dm | least mu cm | output drop (V) |
|---|---|---|---|---|---|
| tie resistor, 5 ohm rsil | tt | 14.36, 14.36 | 1.0695, 1.0696 | 1.0691, 1.0691 | 0 |
| tie resistor, 5 ohm rsil | slow_hot | 8.34, 8.33 | 1.0516, 1.0517 | 1.0570, 1.0533 | 0 |
| input in-line, 100 ohm rsil with 100 fF | tt | 13.83, 13.80 | 1.0695, 1.0696 | 1.0691, 1.0691 | 0 |
| input in-line, 100 ohm rsil with 100 fF | slow_hot | 8.12, 8.09 | 1.0735, 1.0735 | 1.0730, 1.0730 | 0 |
| output in-line, 20 ohm rppd with 500 fF | tt | 14.16, 14.14 | 1.0701, 1.0701 | 1.0696, 1.0697 | 0.1511 |
| output in-line, 20 ohm rppd with 500 fF | slow_hot | 7.91, 7.89 | 1.0506, 1.0508 | 1.0726, 1.0726 | 0.1588 |
| stabilising resistor, 1 ohm rppd | tt | 13.95, 13.93 | 1.0694, 1.0694 | 1.0689, 1.0689 | 0 |
| stabilising resistor, 1 ohm rppd | slow_hot | 8.16, 8.14 | 1.0503, 1.0505 | 1.0726, 1.0706 | 0 |
| input damping 300 ohm with 20 fF, both damping resistors in rppd | tt | 13.46, 13.43 | 1.0686, 1.0686 | 1.0681, 1.0681 | 0 |
| input damping 300 ohm with 20 fF, both damping resistors in rppd | slow_hot | 7.39, 7.37 | 1.0768, 1.0768 | 1.0762, 1.0761 | 0 |
| CE feed, 5 kohm rhigh | tt | 14.15, 14.13 | 1.0687, 1.0687 | 1.0119, 1.0020 | 0 |
| CE feed, 5 kohm rhigh | slow_hot | 8.33, 8.31 | 1.0390, 1.0393 | 1.0062, 1.0004 | 0 |

Every case agrees within 0.04 dB of Gmax and 0.0099 of mu. The output drop is the ops table's, and
matches the record's 7.5468 mA a half through 20 ohm of rppd at the corner. The 5 kohm rhigh feed leaves
the common mode close to mu 1, which the two agree on within 0.01.

## What these runs changed in the predictor

Three misses were found and fixed before the search above was run.

- Every resistor's ends. The kit's models place each end's capacitance to the substrate behind the end's
  own resistance (35 ohm um in rppd, 4.5 ohm um in rsil), not at the terminal. A 1721 ohm rsil, 0.5 um
  wide in seven bars, grounded at its far end, gives 0.8149 mS at 135 GHz in ngspice. Its 6.06 fF ends at
  the terminal would give 0.5811 mS, and behind its 9 ohm heads 0.8186 mS (test predict-3.20). The
  predictor now holds every resistor's ends this way, and the neighbour at mu 1.0, with 1721 ohm of rsil
  at the output, went from 0.85 dB off ngspice to 0.02 dB.
- The cell deck of studies/predict_check joined the paired emitters directly, so that the bypass's
  current skipped the emitter lead, which the predictor and the half decks put in its path. It now joins
  them through N times the emitter lead on each side, as the riser to each bypass plate stands in the
  layout budget.
- The cell deck can start singular from the full operating point with the paired bypass. It now tries the
  devices' nodes alone next, as the half decks do.

## Run counts

| attempt | lead range | searches | predictor candidates | ngspice runs for the same candidates | ngspice runs for a grid |
|---|---|---|---|---|---|
| 4 | spec | 16 | 40583 | 2434980 | 5.62e+13 |
| 4 | budget | 16 | 37765 | 2265900 | 5.62e+13 |
| 5 | budget | 3 | 15732 | 943920 | 2.81e+13 |
| 6 | budget | 8 | 20354 | 1221240 | 5.62e+13 |
| 7 | budget | 4 | 9323 | 559380 | 4.69e+13 |

Each candidate is judged in both modes at five corners and six lead cases, which in ngspice would be 60
half-deck runs. The study used 123757 predictor candidates, which would be 7425420 ngspice runs, and
354 ngspice runs of its own: 240 half-deck runs of the confirmation, 24 of the elements check and 90
operating-point runs of the unit (`make stabilisation-ops`: five corners of 18 tables). The searches took
5 minutes 54 seconds of wall time on 7 cores. The grid column counts 5 values of each continuous element,
every kind of each resistor, both places of the bypass, every output in-line value and every unit count of
the attempt.

## The first round

The first round searched three attempts at slow_hot, tt and fast_cold with the spec's leads, the CB base
fixed at 1.85 V, an ideal 25 ohm CB bias source and every resistor in rppd. Its best point at mu 1.05
gave 4.50 dB at slow_hot (4.42 dB in ngspice) with 5 units, a 700 fF bypass to ground and damping at the
input and the output. With the CB base by its law it gave 5.10 dB, and with the stated bias source its
least mu_cm at fast_cold fell to 0.996. Its search tables were of that bias and are not kept. The second
round takes its figures at the spec's leads from 4.50 to 7.59 dB, by the law, the rsil damping, the
in-line input element and the five corners' own searches.

## Not done, or open

- Gmax >= 9 dB at slow_hot with mu >= 1.05 is out of reach with the cell's elements: 8.05 dB predicted
  with the budget's leads (8.02 dB in ngspice at the rounded point), 7.59 dB with the spec's.
  rumble:study:stabilisation stays open with these figures.
- The chosen point holds only with the budget's leads. With the spec's tie branch of 5 pH its common
  mode is unstable at four corners, so the layout must meet the budget, and the leads study must show it.
- The node from each CE collector to its CB emitter has no lead in any deck.
- The search is a random start and a pattern search, not an exhaustive one. Searches of one frame from
  two seeds end up to 0.3 dB apart, so better points may exist within that spread.
- The predictor and the decks carry no inductance in the bypass's own plates and no resistance in the
  cap_cmim's plates other than the kit's 55 mohm.
- The CB bias source is the spec's 57 ohm with 50 fF. mu_cm is run again with the bias cell's own
  impedance once that cell exists (rumble:cell:cascode135_bias).

## Files

| file | what |
|---|---|
| half_dm.sp, half_cm.sp | hand-written half circuits of each mode, with the kit's npn13G2, rppd, rsil and cap_cmim |
| plot.py | draws tradeoff.png from search.csv |
| ops_n*.csv | the unit at each searched count's ballast at the five corners, with no output in-line resistor and with each of its values (ops_nN_outR.csv); generated |
| search.csv | each search's best; generated |
| summary.md | the trade-off, the chosen point at each corner in both ranges and the run counts; generated |
| confirm.out | predictor and ngspice figures of the chosen point and its neighbours; generated |
| elements.out | predictor and ngspice figures of each element alone; generated |
| tradeoff.png | Gmax against least mu of every search's best; generated |
