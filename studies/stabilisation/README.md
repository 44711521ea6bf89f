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
| slow_hot | 4.50 predicted, 4.42 ngspice | 1.0784, 1.0769 | 1.0778, 1.0763 |
| tt | 10.00, 10.00 | 1.0632, 1.0634 | 1.0628, 1.0629 |
| fast_cold | 14.20, 14.34 | 1.0514, 1.0529 | 1.0510, 1.0515 |

The figures are from confirm.out (`make stabilisation-confirm`, 2026-12-20). The point meets mu 1.05 in
both modes at every lead case and corner, in the predictor and in ngspice; it misses Gmax 9 dB at
slow_hot by 4.5 dB and the specification's 7 dB row by 2.5 dB, before extraction. The mismatch proc gives
sigma 1.199 % for 5 units with 195 ohm, and `make mc-unit` (40 seeds, studies/sizing_checks.md) gives
1.188 %.

The point sits close to its constraint: in the predictor, 230 ohm and 275 fF at the output instead of
280 fF give mu 1.0494 in the common mode at fast_cold. Rounding moved it by less than 0.001.

## ngspice confirmation

half_dm.sp and half_cm.sp are one half of the cell in each mode, written by hand: the kit's npn13G2 for
both rows, an rppd ballast, a cap_cmim bypass (in series with an rppd where bypass_ohm is above 0) and
the damping networks as rppd and cap_cmim, the CE feed and the stabilising resistor as rppd, and the tie
bypass as cap_cmim. In the common mode the half sees twice the shared tie branch (twice the lead, half
the capacitor) and twice the CB bias source and ground return. Ports, bias tees, leads and the bias
sources are ideal bench parts. The bias sources are set from the operating-point table and make up for
the base currents' drops, and each deck starts from that operating point. `make stabilisation-confirm`
runs the chosen point and the points of attempt 3 at 5 units for mu 1.0 and 1.1 at slow_hot, tt and
fast_cold, each at the six lead cases in both modes: 108 runs.

| point | corner | Gmax predicted, ngspice (dB) | least mu dm | least mu cm |
|---|---|---|---|---|
| mu 1.0 | slow_hot | 5.50, 5.43 | 1.0025, 1.0025 | 1.0023, 1.0022 |
| mu 1.0 | tt | 12.15, 12.05 | 1.0025, 1.0025 | 1.0023, 1.0023 |
| mu 1.0 | fast_cold | 17.55, 17.43 | 1.0044, 1.0044 | 1.0004, 1.0035 |
| chosen | slow_hot | 4.50, 4.42 | 1.0784, 1.0769 | 1.0778, 1.0763 |
| chosen | tt | 10.00, 10.00 | 1.0632, 1.0634 | 1.0628, 1.0629 |
| chosen | fast_cold | 14.20, 14.34 | 1.0514, 1.0529 | 1.0510, 1.0515 |
| mu 1.1 | slow_hot | 4.37, 4.20 | 1.1503, 1.1484 | 1.1501, 1.1482 |
| mu 1.1 | tt | 10.15, 10.03 | 1.1265, 1.1265 | 1.1263, 1.1263 |
| mu 1.1 | fast_cold | 14.90, 14.87 | 1.1042, 1.1063 | 1.1041, 1.1062 |

Taken one lead case at a time, the largest gap is 0.19 dB of Gmax and 0.0030 of mu, against the
predictor's tolerances of 0.5 dB and 0.03 (test stabilise-10.1 holds the committed result). The run
was repeated after the resistors and capacitors came to be drawn from the kit's model files on the
kit's 5 nm grid (studies/kit_geometry), which moved the CE feed to 1000.7 ohm and the stabilising
resistor to 1.002 ohm. The searches and their operating-point tables (search.csv, ops_n*.csv) are of
the earlier drawing.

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
  range; the best is 4.50 dB (predicted) and 4.42 dB (ngspice) at the chosen point.
  rumble:study:stabilisation stays open with these figures.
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
- The bias network's impedances are the spec's: the CE feed's bias node and the CB bias source's 25 ohm.

## Files

| file | what |
|---|---|
| half_dm.sp, half_cm.sp | hand-written half circuits of each mode, with the kit's npn13G2, rppd and cap_cmim |
| plot.py | draws tradeoff.png from search.csv |
| ops_n*.csv | the unit at each searched count's ballast at slow_hot, tt and fast_cold; generated |
| search.csv | each search's best; generated |
| confirm.out | predictor and ngspice figures of the chosen point and its neighbours; generated |
| tradeoff.png | Gmax against least mu of every search's best; generated |
