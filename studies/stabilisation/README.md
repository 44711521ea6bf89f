# Stabilisation of cascode135

This study designs the ballast bypass, the CB base network, the damping and the unit count of
cascode135 with the two-port predictor (doc/predict.md), and checks the chosen point and two of its
neighbours with hand-written ngspice half circuits. It answers the second review's case 2 and the
design review's DR2, DR3, DR5 and DR11 on the schematic, with the leads as estimates, before the core
is drawn.

## What is searched

Every candidate is a set of the cell's own elements, each a kit device in the netlist:

| element | spec key | range | drawn as |
|---|---|---|---|
| units a half and their ballast | ballast_ohm (N follows) | 5, 6, 7, 8 or 10 units (14 in attempt 1), each with the least whole-ohm ballast from 100 ohm up that holds 1.2 % | npn13G2 and rppd |
| bypass across each ballast, or between the paired emitters of the halves | bypass_ff, bypass_to | 50-3000 fF, ground or pair | cap_cmim |
| resistor in series with each bypass | bypass_ohm | none, or 5-60 ohm | rppd |
| stabilising resistor in each half's CB base | stab_ohm | 1-15 ohm | rppd |
| tie-node bypass | tie_bypass_ff | 200-20000 fF | cap_cmim |
| CE base feed | ce_feed_ohm | 15-1000 ohm | rppd |
| damping from each CE base to ground | in_damp_ohm, in_damp_ff | none, or 5-300 ohm in series with 20-5000 fF | rppd and cap_cmim |
| damping from each CB collector to ground | out_damp_ohm, out_damp_ff | none, or 10-3000 ohm in series with 5-2000 fF | rppd and cap_cmim |

The resistors' floors keep every rppd under 42 um wide, and the stabilising resistor of a half under
210 um, because the predictor holds the capacitance of the stabilising resistor's ends but not that of
the others.

| units a half | ballast (ohm) | sigma by the mismatch proc (%) |
|---|---|---|
| 5 | 195 | 1.199 |
| 6 | 174 | 1.200 |
| 7 | 158 | 1.198 |
| 8 | 145 | 1.197 |
| 10 | 125 | 1.196 |
| 14 | 100 | 1.184 |

Five units carry the class-A current and keep a unit under 3.0 mA at the top of the swing (2.91 mA), so
five is the least count; 14 is the record's count before this study.

Each candidate is judged at every lead case: the CB base lead at 0, 2 and 5 pH and the emitter return
at 0.5 and 1 pH, with the tie branch (5 pH) and the ground return (2 pH) as the spec gives them, each
shared by both halves. Gain is judged at slow_hot, the slow corner: the least dm Gmax at 135 GHz over
the lead cases. Stability is judged at slow_hot, tt and fast_cold: the least mu of both modes over
1-200 GHz over every corner and lead case. A search judged at slow_hot alone, the first form of this
study, chose a point that was unstable at tt and fast_cold. The CB base lead drives mu under 1 near
200 GHz there, where the devices are fastest, so the fast corner sets the damping and the slow corner
the gain.

## Method

`make stabilisation-ops` characterises the unit at each searched count's ballast at the three corners
(ops_n*.csv, as char/npn13G2_ops.sp does for the record). `make -j8 stabilisation` runs 44 searches,
one a job: attempt 1 at 14 units, and attempts 2 and 3 at each of five counts, each for a least mu of
0.95, 1.0, 1.05 and 1.1. A search draws 300 candidates at random from a fixed seed, then runs a
pattern search from each of the best four: each element steps by a factor of 1.5 down and up within
its range, the bypass changes place, and the step shrinks to its square root after each round that
finds nothing better, down to 1.05 or 25 rounds. The score is the Gmax, less 100 dB for each unit of
mu short of the target. The report takes, as the chosen point, the greatest Gmax among the searches
that reach mu 1.05 in both modes. search.csv holds every search's best, and tradeoff.png plots them
(plot.py).

## The three attempts

The targets of DR11 are out of reach. No point of any attempt reaches 9 dB at slow_hot together with
mu 1.05 at every corner and lead case, and none reaches the specification's 7 dB row with mu above 1.
Each attempt is the best of its searches in search.csv (`make -j8 stabilisation`, 2026-12-20); Gmax is
the least dm Gmax at 135 GHz at slow_hot over the lead cases, and mu the least over the three corners
and the lead cases.

| attempt | what may change | best Gmax with mu >= 1.05 (dB) | best Gmax found, with its least mu |
|---|---|---|---|
| 1 | bypass, stabilising resistor, tie bypass and CE feed, at the record's 14 units and 100 ohm | none: mu stays at 0.82 | 5.47 dB at mu 0.817 |
| 2 | the same, and the unit count with its ballast | none: mu reaches 0.963 at 5 units | 6.17 dB at mu 0.950 |
| 3 | the same, and a damping network at the input and at the output | 4.53 dB at 5 units | 6.31 dB at mu 0.950 |

The trade-off of attempt 3, each the best of its five unit counts:

| least mu asked | units | Gmax (dB) | mu dm | mu cm |
|---|---|---|---|---|
| 0.95 | 5 | 6.31 | 0.986 | 0.950 |
| 1.0 | 5 | 5.50 | 1.002 | 1.000 |
| 1.05 | 5 | 4.53 | 1.051 | 1.050 |
| 1.1 | 5 | 4.37 | 1.104 | 1.104 |

![Gmax against least mu](tradeoff.png)

Attempt 1 keeps the record's 14 units. Every search ends with the least mu at fast_cold with the CB base
lead at 5 pH, at 0.82 in both modes between 135 and 200 GHz. The CB base lead, and in the common mode
twice the tie branch's 5 pH as well, make the CB base inductive, which gives the CB emitter a negative
resistance that grows with frequency, and the devices are fastest at fast_cold. The searches end at the
edges of the ranges: the CE feed at its 15 ohm floor, which loads the input heavily, the tie bypass at
its 200 fF floor, the bypass at its 3000 fF ceiling, and the stabilising resistor near 4 ohm. None of
these reaches the dip at 200 GHz without costing the gain at 135 GHz.

Attempt 2 lets the unit count fall. The leads are fixed in pH, so with fewer units each lead is a
smaller share of the devices' impedance, and mu rises as the count falls, from 0.864 at 10 units to
0.963 at 5, where the count cannot fall further: below 5 units the class-A current no longer fits. The
least mu stays at fast_cold with the CB base lead at 5 pH, near 200 GHz.

Attempt 3 adds a series RC from each CE base and from each CB collector to ground. At 5 units the chosen
network holds mu 1.05 at every corner and lead case at a cost of about 1.8 dB against the best
unstable point. The input network (300 ohm and 20 fF, both at the ends of their ranges) has its corner
at 27 GHz and loads the base with about 300 ohm above it; the output network (230 ohm and 280 fF) has
its corner at 2.5 GHz. Neither can tell 135 GHz from 200 GHz by much, so the damping that fast_cold needs at
200 GHz costs gain at 135 GHz at slow_hot.

What the three have in common: the gain is set at slow_hot and the damping at fast_cold, nearly 10 dB
apart in Gmax at the same point (4.50 and 14.20 dB predicted), and the CB base lead range of 0-5 pH spans both the case
that gives least gain (0 pH) and the case that gives least mu (5 pH). A shorter CB base lead and tie
branch, as the layout and the lead study will set them, is the lever this study does not hold.

## Chosen point

The point of attempt 3 at mu 1.05, with its values rounded to those in specs/cascode135.tcl and
cells/cascode135.size.tcl (`make size`):

| element | value |
|---|---|
| units a half, ballast | 5, 195 ohm (rppd 2 x 1.24 um, drawn in hbt_unit) |
| bypass across each ballast | 700 fF to ground, no series resistor |
| stabilising resistor, each half's CB base | 1 ohm |
| tie-node bypass | 200 fF |
| CE base feed | 1000 ohm |
| damping from each CE base | 300 ohm in series with 20 fF |
| damping from each CB collector | 230 ohm in series with 280 fF |

| corner | Gmax at 135 GHz, least over the lead cases (dB) | least mu dm | least mu cm |
|---|---|---|---|
| slow_hot | 5.10 predicted, 5.09 ngspice | 1.0769, 1.0769 | 1.0756, 1.0756 |
| tt | 10.31, 10.30 | 1.0628, 1.0628 | 1.0617, 1.0618 |
| fast_cold | 14.55, 14.54 | 1.0500, 1.0502 | 0.9961, 1.0061 |

The figures are from confirm.out (`make stabilisation-confirm`, 2026-12-20), with the CB base by its law
(doc/sizing.md) and the CB bias source of 57 ohm and 50 fF in place of the ideal 25 ohm that the search
used. The law takes the CE out of quasi-saturation and adds 0.6 dB at slow_hot (4.50 dB predicted and
4.42 dB in ngspice with the CB base at 1.85 V). The source takes the common mode at fast_cold under mu 1
in the predictor (0.996 at 12.6 GHz, 1.006 in ngspice), because 57 ohm with 50 fF no longer damps the tie
node below 30 GHz, so the point no longer meets mu 1.05. It misses Gmax 9 dB at slow_hot by 3.9 dB and
the specification's 7 dB row by 1.9 dB, before extraction. The mismatch proc gives sigma 1.199 % for 5
units with 195 ohm, and `make mc-unit` (40 seeds, studies/sizing_checks.md) gives 1.188 %. The search is
run again with the law, the source and the new elements of the next section in the second stabilisation
round's part 2.

With the CB base at 1.85 V and the 25 ohm source the point sat close to its constraint: in the
predictor, 230 ohm and 275 fF at the output instead of 280 fF gave mu 1.0494 in the common mode at
fast_cold.

## ngspice confirmation

half_dm.sp and half_cm.sp are one half of the cell in each mode, written by hand: the kit's npn13G2 for
both rows, an rppd ballast, a cap_cmim bypass (in series with a resistor where bypass_ohm is above 0),
the damping networks, the CE feed and the stabilising resistor, the in-line elements (a 0 V source where
there is none), and in the common mode the tie bypass as cap_cmim with any series resistor. Every
resistor is drawn in its kind. In the common mode the half sees twice the shared tie branch (twice the
lead and the resistor, drawn as two in series, half the capacitor), twice the CB bias source's
resistance and half its capacitance, and twice the ground return. Ports, bias tees, leads and the bias
sources are ideal bench parts. The bias sources are set from the operating-point table, the CB base at
the corner's own value of its law, and make up for the base currents' drops. Each deck starts from the
table's operating point at every node, and where that leaves the model's internal nodes singular, from
the devices' nodes alone; a deck that converges cleanly from neither fails naming both. `make stabilisation-confirm`
runs the chosen point and the points of attempt 3 at 5 units for mu 1.0 and 1.1 at slow_hot, tt and
fast_cold, each at the six lead cases in both modes: 108 runs.

| point | corner | Gmax predicted, ngspice (dB) | least mu dm | least mu cm |
|---|---|---|---|---|
| mu 1.0 | slow_hot | 6.09, 6.01 | 1.0025, 1.0025 | 1.0020, 1.0020 |
| mu 1.0 | tt | 12.39, 12.29 | 1.0019, 1.0019 | 1.0015, 1.0015 |
| mu 1.0 | fast_cold | 17.78, 17.63 | 1.0018, 1.0018 | 0.9952, 0.9991 |
| chosen | slow_hot | 5.10, 5.09 | 1.0769, 1.0769 | 1.0756, 1.0756 |
| chosen | tt | 10.31, 10.30 | 1.0628, 1.0628 | 1.0617, 1.0618 |
| chosen | fast_cold | 14.55, 14.54 | 1.0500, 1.0502 | 0.9961, 1.0061 |
| mu 1.1 | slow_hot | 4.99, 4.89 | 1.1484, 1.1484 | 1.1480, 1.1480 |
| mu 1.1 | tt | 10.47, 10.35 | 1.1257, 1.1258 | 1.1162, 1.1236 |
| mu 1.1 | fast_cold | 15.26, 15.09 | 1.1033, 1.1035 | 1.0772, 1.0918 |

Taken one lead case at a time, the largest gap is 0.31 dB of Gmax and 0.0146 of mu, against the
predictor's tolerances of 0.5 dB and 0.03 (test stabilise-10.1 holds the committed result). The run is
of 2026-12-20, with the CB base by its law and the 57 ohm, 50 fF source. The searches and their
operating-point tables (search.csv, ops_n*.csv) are of the earlier bias, the CB base at 1.85 V with the
25 ohm source, and of the earlier drawing. They are run again in part 2.

## New elements against ngspice

The second stabilisation round adds to the predictor and the half decks a resistor in series with the
tie bypass, an in-line resistor with a capacitor across it in series with each CE base and each CB
collector, and a kind for every resistor (doc/predict.md). `make stabilisation-elements` (`bin/rumble-sizer
stabilise elements SPEC`) adds each alone to the record's network and runs the predictor and the half
decks at tt and slow_hot in both modes, with the spec's leads (CB base 5 pH, emitter 1 pH). Each case
has its own operating-point table from the ops deck, because the output in-line resistor's drop moves
the CB's Vce. It writes elements.out, and test stabilise-10.3 holds it.

| case | corner | Gmax predicted, ngspice (dB) | least mu dm | least mu cm | output drop (V) |
|---|---|---|---|---|---|
| tie resistor, 5 ohm rsil | tt | 11.18, 11.18 | 1.0628, 1.0628 | 1.0617, 1.0618 | 0 |
| tie resistor, 5 ohm rsil | slow_hot | 5.76, 5.75 | 1.0769, 1.0769 | 1.0756, 1.0756 | 0 |
| input in-line, 100 ohm rsil with 100 fF | tt | 10.71, 10.68 | 1.0628, 1.0628 | 1.0617, 1.0618 | 0 |
| input in-line, 100 ohm rsil with 100 fF | slow_hot | 5.54, 5.51 | 1.0769, 1.0769 | 1.0756, 1.0756 | 0 |
| output in-line, 20 ohm rppd with 500 fF | tt | 11.10, 11.07 | 1.0669, 1.0670 | 1.0659, 1.0660 | 0.1511 |
| output in-line, 20 ohm rppd with 500 fF | slow_hot | 5.50, 5.48 | 1.0814, 1.0815 | 1.0800, 1.0801 | 0.1588 |
| stabilising resistor in rsil | tt | 11.19, 11.18 | 1.0628, 1.0628 | 1.0617, 1.0618 | 0 |
| stabilising resistor in rsil | slow_hot | 5.72, 5.71 | 1.0769, 1.0769 | 1.0756, 1.0756 | 0 |
| both damping resistors in rsil | tt | 11.17, 11.16 | 1.0626, 1.0630 | 1.0616, 1.0620 | 0 |
| both damping resistors in rsil | slow_hot | 6.77, 6.76 | 1.0923, 1.0926 | 1.0910, 1.0913 | 0 |
| CE feed, 5 kohm rhigh | tt | 11.33, 11.33 | -1.4827, -1.4824 | -1.4513, -1.4512 | 0 |
| CE feed, 5 kohm rhigh | slow_hot | 5.86, 5.85 | 1.0766, 1.0766 | 0.8558, 0.8629 | 0 |

Every case agrees within 0.03 dB of Gmax and 0.0071 of mu. The output drop is the ops table's, and
matches the record's 7.5468 mA a half through the resistor at the corner. The damping resistors drawn in
rsil give 1.0 dB more at slow_hot than in rppd at the same mu, because rsil's value rises 1.48 times
there against rppd's 1.06 times. The 5 kohm feed leaves the cell unstable at tt, which the two agree on.
A probe that put the stabilising resistor and both damping resistors in rsil and the feed of 5 kohm in
rhigh all at once gave, at slow_hot, mu_cm 0.855 predicted against 0.888 in ngspice, 0.033 apart, past
the tolerance. That point is unstable and near a sharp dip. The cases above take each change alone, and
the miss is open with the predictor's other left-out parasitics below.

Two misses of the predictor were found by these runs and fixed before the search above was run:

- A stabilising resistor of 1 ohm is an rppd 210 um wide, and each of its ends holds 18.5 fF to the
  substrate. In the common mode that capacitance sits on the tie node, and the prediction without it
  missed the half deck past the mu tolerance at fast_cold. The predictor now holds it (doc/predict.md).
- A bypass resistor of 0.5 ohm is an rppd 420 um wide on every emitter. Its capacitance, which the
  predictor leaves out, put the half deck's mu_cm under the prediction past the tolerance near 130 GHz.
  The resistors' floors now keep every other rppd under 42 um.

## Run counts

| attempt | searches | predictor candidates | ngspice runs for the same candidates | ngspice runs for a grid of 5 values an element |
|---|---|---|---|---|
| 1 | 4 | 3286 | 118296 | 225000 |
| 2 | 20 | 16341 | 588276 | 1125000 |
| 3 | 20 | 27758 | 999288 | 703125000 |

Each candidate is judged in both modes at three corners and six lead cases, which in ngspice would be
36 half-deck runs. The study used 47385 predictor candidates and 126 ngspice runs: 108 half-deck runs
of the confirmation and 18 operating-point runs of the unit (`make stabilisation-ops`). The searches
took 36 minutes of wall time on 8 cores. The grid column counts 5 values of each continuous element,
both places of the bypass and every unit count of the attempt.

## Not done, or open

- Gmax >= 9 dB at slow_hot with mu >= 1.05 is out of reach with these elements and the stated lead
  range; the best was 4.50 dB (predicted) and 4.42 dB (ngspice) at the chosen point, which with the
  CB base by its law gives 5.10 and 5.09 dB, while its least mu_cm at fast_cold falls to 0.996 with the
  stated source. rumble:study:stabilisation stays open with these figures.
- The leads are the spec's estimates. The lead study after the layout may narrow the CB base lead and the
  tie branch, which would move the whole trade-off; the search is run again then.
- The search is a random start and a pattern search, not an exhaustive one. Searches of attempt 3 at the
  same count found different optima for neighbouring targets, so better points may exist; the
  conclusion that 9 dB is out of reach rests on every search of attempt 3 staying under 6.4 dB even at
  mu 0.95.
- The paired bypass is modelled with its current through the emitter lead, like a bypass to ground. A
  layout that joins the paired emitters directly gives it no lead in the differential mode, which this
  study does not credit.
- Cross-coupled neutralisation of the CE row, inductive damping and a per-half CB base bypass were
  not searched; the issue limits the search to the cell's listed elements.
- The searches were run with the CB base fixed at 1.85 V and the ideal 25 ohm CB bias source. The
  confirmation above is run again with the law and the stated 57 ohm, 50 fF source; the searches are not.
- The predictor leaves out the capacitance of every resistor but the stabilising one, and the combined
  probe of the previous section missed ngspice by 0.033 of mu_cm at an unstable point.

## Files

| file | what |
|---|---|
| half_dm.sp, half_cm.sp | hand-written half circuits of each mode, with the kit's npn13G2, rppd and cap_cmim |
| plot.py | draws tradeoff.png from search.csv |
| ops_n*.csv | the unit at each searched count's ballast at slow_hot, tt and fast_cold; generated |
| search.csv | each search's best; generated |
| confirm.out | predictor and ngspice figures of the chosen point and its neighbours; generated |
| elements.out | predictor and ngspice figures of each new element alone; generated |
| tradeoff.png | Gmax against least mu of every search's best; generated |
