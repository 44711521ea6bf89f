# rumble-sizer

rumble-sizer sizes D-band SiGe output cells on IHP SG13G2 from equations and ngspice runs: bias current
density, emitter units, cascode stability, and the gain that extracted emitter and base parasitics cost.
Each cell is drawn in Magic Tcl and carried through layout, extraction and sign-off. The block it is proved
on is cascode135, a 135 GHz differential npn13G2 cascode with its bias network, held to the specification
in signoff/cascode135.limits.toml at five corners and over mismatch.

## Cells

The signed-off block is built from the cells below. Only hbt_unit is drawn so far, and the other three have
their netlists. Their layouts stand in signoff/pending until they are drawn.

| cell | contents | state |
|---|---|---|
| hbt_unit | one npn13G2 (Nx=1) with its rppd emitter ballast | drawn, drc, lvs and pex pass |
| cascode135_core | N units a half in the CE and CB rows, common centroid with dummies, a stabilising resistor in each CB base, guard ring | netlist emitted from the record; layout open |
| cascode135_bias | thin-oxide MOS current reference mirrored into an HBT mirror fed from vcc | netlist emitted from the record; layout open |
| cascode135 | core and bias | netlist emitted; S-parameter rows met on the schematic; layout open |

### hbt_unit

The ballast is one rppd, 4 um wide and 2.74 um long with no bar (195 ohm), between the emitter and the
unit's ground, where it acts on mismatch. It is drawn 4 um wide, not the 2 um its value needs, because
the rppd's own mismatch at 2 um took the halves' sigma over 400 seeds to 1.279 %, past the design's
1.25 % (studies/sizing_checks.md). The ground is stacked from Metal1 to TopMetal1 beside the
resistor. The emitter above the ballast is brought out as port e, so that the core can wire a ballast
bypass without redrawing the unit. The netlist in cells/hbt_unit.spice is hand-written, and the netlist
emitter refuses a record whose ballast is more than 1 % from it. The ballast's ground end is named rail, because ngspice takes a node named gnd as ground
even where it is a subcircuit's port, and a deck that wires it to an emitter lead would short the lead.

| port | net |
|---|---|
| c | collector |
| b | base |
| e | emitter, above the ballast |
| rail | ground end of the ballast, the half's emitter rail |
| sub | substrate tap |

| figure | value | run |
|---|---|---|
| area | 116.07 um2 | `signoff run signoff/cascode135.toml`, report.json |
| wiring capacitance | 6.514 fF | the same run, the sum of the extracted unit's capacitors |
| ballast resistance, res_typ, 27 C | 195.068 ohm (hand value 195.07 ohm) | `make study-ballast` |

### cascode135_core

`make netlist` (`bin/rumble-sizer netlist SPEC [RECORD [FOLDER]]`) writes cells/cascode135_core.spice,
cells/cascode135_bias.spice and cells/cascode135.spice from the sizing record. Each half holds the record's N hbt_unit cells in the CE row, each with a cap_cmim
from its emitter to the rail, or to the same unit of the other half where the record pairs them, as the
chosen point does (with a resistor in series where it has one), and N npn13G2 (Nx=1) in the CB row on the
CE collectors of the same half. The CB bases of each half go through their own stabilising resistor to the tie node, which
is the CB bias port and carries the tie bypass, with any series resistor, to the rail. A resistor feeds
each CE base from the CE bias port, and the damping networks go from each CE base and each CB collector
to the rail. Where the record has in-line elements, each port sits outside its own: the input port on
one side of the CE bases' element and the output port on one side of the CB collectors'. Every resistor
is drawn in the record's kind (rppd, rsil or rhigh) and every cap_cmim for its value from the kit's own
model parameters (studies/kit_geometry). Dummy units
come with the layout. Each file says in its first line that it is generated, and `make netlist-check`,
which CI runs, writes all three again into build/netlist/ and fails when one differs.

| port | net |
|---|---|
| inp, inn | CE bases of the two halves |
| outn | CB collectors of the inp half |
| outp | CB collectors of the inn half |
| bias_ce | CE bias feed |
| bias_cb | CB base bias feed, the tie node |
| rail | ground of the ballasts, bypasses and damping networks |
| sub | substrate |

The collectors of the inp half are outn, so the core does not invert from (inp, inn) to (outp, outn).
The ground port is named rail for the reason given under hbt_unit. studies/core_netlist holds the
emitted core in a bench with ideal ports and bias sources against the record's current and the
predictor (`make core-netlist-check`).

| figure | value | run |
|---|---|---|
| collector current a half, tt / slow_hot | 7.519 / 7.462 mA (record 7.547 mA) | `make core-netlist-check` |
| dm Gmax at 135 GHz without leads, tt / slow_hot | 14.08 / 8.19 dB (predictor 14.11 / 8.21 dB) | the same run |
| least mu over 1-200 GHz without leads, dm, tt / slow_hot | 1.0694 / 1.0511 (predictor 1.0694 / 1.0508) | the same run |

## Characterisation

The sizing starts from the npn13G2's own data. `make -j8 char` sweeps the unit (Nx=1) and the kit's
table device (Nx=4) over 25 collector currents from 0.1 to 4 mA a unit at VCE = 1.2 V, at hbt_typ,
hbt_bcs and hbt_wcs at 27 C, at hbt_typ at -40 and 125 C, and at hbt_wcs at -40 C. It writes fT, fmax
and the Y-parameters of each point to char/npn13G2.csv. char/README.md reports the peaks, with the run
that made them, and the model's range.

## Sizing

`make size` reads specs/cascode135.tcl, char/npn13G2.csv and the cb bias table of `make cb-bias` and
writes the sizing record cells/cascode135.size.tcl: the unit current and count, the optimum load, the
ballast, the CB base resistor and bypass values, the predicted mismatch, the bias mirror's headroom and
the CB base bias. The CB base follows the law Vbe(CE) + I R(ballast) + Vbe(CB) + 0.05 V, clamped to
vcc - 0.15 V, which keeps the CE at Vbc -0.05 V at every corner of the specification. `make cb-bias`
runs it at the bias row's 15 points, and the clamp acts at slow_hot at -40 and 27 C. At 0.6 of the
peak-fmax current (1.51 mA a unit) the stabilisation study's 195 ohm ballast holds the 1.2 % mismatch
target with 5 units a half, the count that the output power needs, and 1.210 % over 400 seeds. The
record also states the replica resistor that the bias mirror's reference branch carries against the CE
feed's drop (ce_feed_replica_ohm). doc/sizing.md describes the spec keys, the equations and the record,
and studies/sizing_checks.md holds two of its figures against ngspice (`make mc-unit`, `make rb-unit`).

## Prediction

`make ops` characterises the unit again at the cascode's own two operating points, the CE's and the
CB's, at every corner of the specification, and writes char/cascode135.ops.csv. `make predict` then
builds the cell's half circuit from those data, the sizing record and the spec's network values, and
prints Gmax at f0, K at f0 and the least mu over 1-200 GHz of the differential and the common mode at
the five corners with the spec's leads (`bin/rumble-sizer predict SPEC [--corner NAME]`). doc/predict.md
describes the model and its inputs. studies/predict_check holds the prediction against ngspice runs of
the same cell at tt and slow_hot with the layout budget's leads (`make predict-check`) and the
predictor's speed (`make predict-speed`).

### cascode135_bias and cascode135

The bias cell holds a current-mode bandgap reference in sg13_lv_nmos and sg13_lv_pmos on vdd, whose
current is sunk from vcc through npn13G2 shields and multiplied by an sg13_hv_pmos mirror into the CE
mirror's reference unit and the CB base generator. Its start-up pulls the reference's pmos gates down
until a copy of the current of the bandgap's diode q1 outweighs a sixteenth of the branch current, so it
lets go only once the diodes conduct. The reference unit is an npn13G2 with a replica of
the ballast, its base behind a replica of the CE feed five times its value. The generator stacks two
npn13G2 diodes, the lower with a ballast replica, and a resistor for the law's Vr. The mirror's cascode
sits in an nwell of its own on its source, with its gate from two hv pmos diodes and a resistor on vcc,
and a resistor and a diode from vcc hold the generator's diodes, so that every hv drain stays within
1.6 V of its bulk with vdd at 0 V. The top cell joins the bias cell and the core. studies/bias_topology holds the choice of the reference, the 15 points of
the bias row, the start-up ramps, the thin-oxide voltages and the generator's impedance.

| port of cascode135 | net |
|---|---|
| inp, inn, outp, outn | as the core's |
| vcc | supply of the bias cell's vcc side; the CB collectors take their own feed through the output balun |
| vdd | supply of the thin-oxide reference |
| gnd | ground of both cells, the core's rail |
| sub | substrate |

| figure (`make -j2 bias-topology`, `make bias-mucm`, `make bias`, 2026-12-20) | value |
|---|---|
| core current against its nominal 15.094 mA, the 15 points | -14.1 % (slow_hot, 125 C) to +14.2 % (fast_cold, -40 C), -0.06 % at tt and 27 C |
| supply current, vdd / vcc side of the bias cell | 0.09-0.11 / 2.6-3.6 mA |
| CB base against its law clamped under vcc - 0.15 V | -8.3 to +19.4 mV at 13 points; +82.6 and +30.8 mV at slow_hot, -40 and 27 C |
| largest thin-oxide Vgs, Vds, Vgd | 1.320, 1.291, 0.765 V against the kit's 1.6 V |
| largest hv drain to bulk, vdd on / at 0 V | 0.905 / 1.393 V against the kit's 1.6 V |
| least mu_cm with the generator, predictor / half deck | 1.0520 / 1.0519 (fast_cold) |

## Stabilisation

studies/stabilisation searches the cell's bypass, CB base network, damping, in-line elements, resistor
kinds and unit count with the predictor, judging gain at slow_hot and stability at all five corners at
every lead case, once with the spec's leads and once with a lead budget that the core's layout must hold
(CB base 1 pH a half, emitter 1 pH a half, tie branch 2 pH, ground return 1 pH; spec keys budget_*). It
checks the chosen point and two neighbours with ngspice half circuits. The chosen point, 5 units with a
2965 fF bypass between the paired emitters, a 0.5 ohm rsil stabilising resistor, 625 ohm of rsil with
215 fF at each collector and 55.3 ohm with 1061 fF in line at each input, gives 8.04 dB of Gmax at
slow_hot with the budget's leads (8.02 dB in ngspice) and holds mu 1.05 in both modes at every corner.
That is under the 9 dB that the design review asks for, after three further recorded attempts, so
rumble:study:stabilisation stays open. With the spec's 5 pH tie branch its common mode is unstable, so
the layout must meet the budget. Its values are in the spec, and `make size` writes them into the record.

## Benches

benches/ holds the benches that signoff runs on cascode135 (benches/README.md). The S-parameter bench
inserts the layout budget's leads into the netlist that signoff judges and prints Gmax at 135 GHz, K and
the least mu of both modes over 1-200 GHz, each the least over the six lead cases. On the schematic it
gives 7.76 dB of Gmax at slow_hot and least mu 1.0520 (dm) and 1.0519 (cm) at fast_cold (`make sparam`,
run of 2026-12-20), within 0.28 dB and 0.003 of the headline. The no_cb_resistor fault survives on the
schematic, as the design review foresaw, and stands open in signoff/pending.

The bias bench runs the cell's operating point at the 15 points of the bias row and again with vdd at
0 V. It gives -14.1 to +14.2 % of core current, equal to the bias study's emitted cell, and holds every
device's terminal voltages to the kit's ratings in rows of the project's own (`make bias`). The mismatch
bench runs one sample a seed with every device's mismatch. Over signoff's seeds 1 to 40 it gives a sigma
of 1.087 % and mean -/+ 3 sigma of -3.18/+3.35 %, and over 400 seeds 1.238 % (`make mc`). The
one_unit_fewer fault drops one unit of half n in the netlist emitter and fails the mismatch row.

The start-up bench ramps vdd and vcc together from 0 V over 100 us on mismatch samples of the top cell,
loaded as at the top level, and holds each sample's settled core current within 1 % of its own operating
point. Its case, 40 samples at fast_cold and 40 at tt and 27 C (test startup-5.1), passes, and so do all
600 samples of `make startup`, 40 at each of the bias row's 15 points (benches/startup.md).

The large-signal bench drives the cell at 135 GHz from a 100 ohm differential source into a lumped model
of the output balun (benches/models/balun.sp, k = 0.55, Q = 10, 1.71 dB of loss) and its 50 ohm load,
at 31 drive points from -20 to +10 dBm in `make pa`. signoff runs a short form of 6 to 8 of those
points, chosen as it goes to find the small-signal gain, the 1 dB compression, the top drive and the
CB's peak Vce, within 0.7 mV of Vce and 0.006 dB of P1dB of the full sweep at the five corners in the
runs on the bias cell's former start-up (benches/README.md, pa). Each
point starts from the driven mean bias, because the bias network takes up to 280 ns to settle. On the
schematic the peak Vce is 2.6532 V in the CB row and 1.3547 V in the CE row, the largest mean unit
current 2.731 mA, and the output settles within 0.00073 dB (`signoff sim` of 2026-12-20). Through the
model the cell gives 8.52 dB of gain, 4.09 dBm of P1dB and 7.45 dBm of Psat at tt, short of the stretch
rows' 17 dB, 5 dBm and 8 dBm; one stage cannot reach 17 dB, as its Gmax at tt is 13.7 dB.

## Sign-off

`signoff` is the sign-off command. The project needs it and does not ship it, because it comes with the
machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in signoff/pending, the list of open items, which CI prints. No release is cut while
that list holds a row. The findings against the design, with their severity, fix and coverage, are kept
in doc/design_review.rst.

## Set-up on a fresh machine

The tools must be on PATH: GNU make, tclsh 8.6 with tcllib, Magic 8.3, KLayout, ngspice 45 and
`signoff`. `.ci/run` installs the Debian packages for make, tclsh, tcllib and KLayout where one is
missing. Magic 8.3 has no Debian 13 package and, like `signoff` and the process kit, must come with the
machine. PDK_ROOT must name the folder that holds ihp-sg13g2, and the Makefile sets PDK=ihp-sg13g2.
Only `make char-plot`, `make stabilisation` and `make bias-topology` need Python, with matplotlib.

## The main job

`make run` sizes the cell from the committed characterisation before it draws anything: `make size`,
`make netlist`, and `bin/rumble-sizer headline`, which prints the record's headline values and the
prediction at the five corners, each the least over the layout budget's lead cases. It then draws the
layouts and runs signoff. On a fresh clone with the shared folder beside it, as CI lays them out
(2026-12-20, 8 cores), it took 121 s before the pa bench existed and ended with exit 0, the sizing and the
three netlists written again the same as the committed files. The pa bench's short form adds about
3 minutes on 8 cores: in CI's run of 2026-12-20 signoff's spec check took 176 s and the whole of `.ci/run`
221 s (Run times). The signoff lines below are from that CI run:

```
bin/rumble-sizer size specs/cascode135.tcl
cells/cascode135.size.tcl: 5 units a half at 1.509 mA, sigma 1.199 %
bin/rumble-sizer netlist specs/cascode135.tcl
cells/cascode135_core.spice: 5 units a half
cells/cascode135_bias.spice: the bandgap reference
cells/cascode135.spice
bin/rumble-sizer headline specs/cascode135.tcl
specs/cascode135.tcl headline, from cells/cascode135.size.tcl and char/cascode135.ops.csv; the corners' figures are the least over the lead budget's cases (CB base 0, 0.5, 1 pH, emitter 0.5, 1 pH, tie 2 pH, ground 1 pH)
| figure | value |
|---|---|
| units a half | 5 |
| units for power, peak current, mismatch | 5, 5, 5 |
| unit current | 1.509 mA |
| Jc of the unit | 23.96 mA/um2 |
| Jc at peak fmax | 39.93 mA/um2 |
| Vbe of the unit | 0.8989 V |
| fT / fmax of the unit | 333.5 / 443.2 GHz |
| ballast | 195.0 ohm |
| ballast drop | 0.2943 V |
| sigma of the current mismatch between halves | 1.199 % |
| quiescent current of the core | 15.094 mA |
| power of the core's collectors from vcc, without the bias cell | 37.73 mW |
| collector efficiency of the core at Psat | 16.72 % |
| Ropt a half | 128.38 ohm |
| CB base at tt | 2.1444 V |
| least CB trough | 0.1274 V at slow_hot/125 |
| mirror headroom from vcc min, slow and cold | 0.6891 V |

| corner | dm Gmax at 135 GHz (dB) | dm least mu, 1-200 GHz | at (GHz) | cm Gmax at 135 GHz (dB) | cm least mu, 1-200 GHz | at (GHz) |
|---|---|---|---|---|---|---|
| tt | 13.69 | 1.0694 | 1.0 | 7.70 | 1.0689 | 1.0 |
| slow_hot | 8.04 | 1.0515 | 39.8 | 3.62 | 1.0707 | 25.1 |
| fast_cold | 17.62 | 1.0521 | 1.0 | 10.22 | 1.0517 | 1.0 |
| sf_res_bcs | 13.29 | 1.0671 | 1.0 | 7.59 | 1.0665 | 1.0 |
| fs_res_wcs | 14.01 | 1.0661 | 50.1 | 7.77 | 1.0697 | 1.0 |
make --no-print-directory signoff
...
signoff run signoff/cascode135.toml
signoff 1.6c: cascode135 (analog, ihp-sg13g2); logs in build/signoff/cascode135
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          not laid out, so not checked: cascode135_core, cascode135_bias, cascode135; no block is handed over with a LEF
PASS  lock         3 of 3 items passed, 0 s
PASS  pex          1 of 1 items passed, 0 s
PASS  lvs          1 of 1 items passed, 0 s
PASS  drc          1 of 1 items passed, 9 s
OPEN  spec         12 of 23 items passed, 176 s
...
PASS  goals        32 of 32 items passed, 0 s
OPEN  faults       1 of 2 items passed, 20 s
...
figures: hbt_unit.area_um2=116.07
SIGNOFF OPEN cascode135 (not signed off): 5 passed; open: spec, faults; not applicable: lef, rebuilt
```

Each line ... stands for lines left out here: the netlist check and the layout commands, and signoff's
notes and its failing spec rows and fault. The gmax, mu_dm, mu_cm, mismatch_sigma, mismatch, bias and
bias_nominal rows pass on the schematic and wait for the layout, and so do the pa rows.
The goals hold the 30 rating rows and the pa bench's two steadiness rows, which are stretch rows. The one_unit_fewer fault is caught, and the
no_cb_resistor fault survives (benches/README.md). signoff ends OPEN, because
every item that fails stands in signoff/pending, and it exits 0 then.

## Run times

CI runs `.ci/run` in a fresh clone with the shared folder beside it. The runs below were made on
2026-12-20, each in a clean clone with an empty HOME, on all 8 cores of the machine at commit 836e21d and
under `taskset -c 0,1` at commit 57691b3, which differs from it in an error message and a document. The
cpu time is the user and system time of `.ci/run` and every process it waited for (`/usr/bin/time -v`).
`make test` is read from the times of the files that CI writes before and after it. Every ngspice run
takes one thread.

| cores | wall time | cpu time | `make test` | signoff's spec check | a pa corner, cpu time | budget of CI |
|---|---|---|---|---|---|---|
| 8 | 6 min 5 s | 32.2 min | 2 min 47 s | 181 s | 109 to 171 s | 30 min |
| 2 | 15 min 8 s | 27.3 min | 7 min 16 s | 432 s | 110 to 160 s | 45 min |

Before the short form, CI took 17.6 minutes of wall time and 70 cpu-minutes on 8 cores on commit 9111598,
most of it the pa bench at 11 to 19 cpu-minutes a corner (design review, F19). The pa bench's time-out is
10 minutes a corner, about three times its longest corner on 2 cores, which leaves room for the extraction
to double it. Most of `make test` is the start-up case's 80 transients, so on 2 cores it runs past the
5 minutes that the plan gives it.

## Commands

| command | what it does |
|---|---|
| `make run` | the main job on the default spec specs/cascode135.tcl (`make run SPEC=...` for another): sizes, writes the core netlist and prints the headline, then draws the cells' layouts and runs signoff on them |
| `make headline` | `make size` and `make netlist`, then the record's headline values and the predicted Gmax and least mu of both modes at the five corners with the layout budget's leads (`bin/rumble-sizer headline [SPEC]`) |
| `make test` | runs every tests/*.test with tcltest; its last line is `N passed, N failed, N listed misses` |
| `make layout` | draws build/gds/CELL.gds in a fresh run folder under build/layout/ |
| `make views-pre` | checks the committed core netlist and builds everything that signoff reads and that is not committed |
| `make signoff` | `signoff run signoff/cascode135.toml` after `make views-pre` |
| `make -j8 char` | characterises npn13G2 into char/npn13G2.csv, one run folder a point under build/char/; like `make cb-bias` and `make ops` it always runs again, because the committed tables have no file rules that a fresh clone's times would set off |
| `make char-plot` | draws char/npn13G2_ft_fmax.png (Python with matplotlib) |
| `bin/rumble-sizer char ...` | the characterisation's own commands (char/README.md) |
| `make cb-bias` | the CB base bias by its law at the bias row's 15 points, char/cascode135.cb_bias.csv (`bin/rumble-sizer char cb-bias SPEC [CSV]`) |
| `make size` | writes the sizing record of SPEC, cells/cascode135.size.tcl by default (`bin/rumble-sizer size SPEC [CSV [RECORD [BIAS]]]`) |
| `make mc-unit` | Monte Carlo of the record's units against the mismatch proc, 40 seeds from seed 1 unless SEEDS and FIRST_SEED say otherwise (`bin/rumble-sizer study mc-unit SPEC --seeds N --first SEED`) |
| `make rb-unit` | the unit with added base and emitter resistance against the gain-penalty procs (`bin/rumble-sizer study rb-unit`) |
| `make ops` | the unit at the cascode's CE and CB operating points at every corner, char/cascode135.ops.csv (`bin/rumble-sizer char ops SPEC [CSV]`) |
| `make predict` | Gmax, K and least mu of both modes at the five corners with the spec's leads (`bin/rumble-sizer predict SPEC [--corner NAME]`) |
| `make predict-check` | the prediction against ngspice runs of the cell (`bin/rumble-sizer study predict`) |
| `make predict-speed` | 100 predictions against 100 ngspice runs of the half circuit (`bin/rumble-sizer study predict-speed`) |
| `make stabilisation-ops` | the unit at each searched count's ballast at the five corners, with each output in-line value (`bin/rumble-sizer stabilise ops SPEC`) |
| `make -j8 stabilisation` | the 47 searches, one a job, then search.csv, summary.md and tradeoff.png (`bin/rumble-sizer stabilise job SPEC NAME OUT`, `stabilise report SPEC JOBDIR`) |
| `make stabilisation-confirm` | the chosen point and two neighbours at the five corners in the predictor and in ngspice half circuits (`bin/rumble-sizer stabilise confirm SPEC`) |
| `make stabilisation-elements` | each new element of the half circuit alone, in the predictor and in ngspice half circuits (`bin/rumble-sizer stabilise elements SPEC`) |
| `make netlist` | writes the core, the bias cell and the top cell from the record (`bin/rumble-sizer netlist SPEC [RECORD [FOLDER]]`) |
| `make netlist-check` | writes the three again into build/netlist/ and fails when one differs from the committed file; part of `make views-pre` |
| `make -j8 bias-topology` | the two candidate references and the emitted top at the bias row's 15 points, each at its operating point, with vdd at 0 V and in a supply ramp, one run folder a job, then results.csv, summary.md and error_temp.png (`bin/rumble-sizer bias job SPEC NAME OUT`, `bias report SPEC RUNDIR`) |
| `make bias-mucm` | the CB base generator's impedance at the five corners and mu_cm again with it, in the predictor and in the cm half deck (`bin/rumble-sizer bias rf SPEC`) |
| `make core-netlist-check` | the emitted core in its bench at tt and slow_hot against the record and the predictor (`bin/rumble-sizer study core-netlist`) |
| `make sparam` | the S-parameter bench at the five corners through `signoff sim` on the schematic, then benches/sparam.md and benches/sparam.csv against the headline (`bin/rumble-sizer bench sparam SPEC RUNDIR`) |
| `make sparam-stab` | the same bench in copies of the project with the CB base resistors at 0 (the no_cb_resistor fault's patch), 0.5, 5 and 20 ohm, then benches/sparam_stab.md (`bin/rumble-sizer bench stab OHM=RUNDIR ...`) |
| `make bias` | the bias bench at the 15 points with vdd on and at 0 V through `signoff sim` on the schematic, then benches/bias.md and benches/bias.csv against the bias study and the ratings (`bin/rumble-sizer bench bias SPEC RUNDIR`) |
| `make -j8 mc` | the mismatch bench at tt for SAMPLES seeds (400) from FIRST_SEED (1), one run folder a seed under build/mc/, then signoff's 40 samples and benches/mc.md and benches/mc.csv (`bin/rumble-sizer bench mc seed SEED RUNDIR`, `bench mc report RUNDIR SIGNOFF_RUN`) |
| `make -j8 startup` | the start-up bench at the bias row's 15 points, 40 mismatch samples each, one run folder a sample under build/startup/, then benches/startup.md and benches/startup.csv (`bin/rumble-sizer bench startup sample NAME RUNDIR`, `bench startup report RUNDIR`); test startup-5.1 runs the case's 80 samples on every core (`bench startup case RUNDIR --jobs N`) |
| `make balun` | the lumped balun model benches/models/balun.sp from the sizing record and the cell's predicted output admittance, and its check in ngspice against the thesis's efficiency equation and a nodal solution, in benches/balun.md (`bin/rumble-sizer bench balun SPEC`) |
| `make pa-settle` | the bias network's step responses without drive at the five corners, one run folder a corner, then benches/pa_steps.csv (`bin/rumble-sizer bench pa step CORNER RUNDIR`, `bench pa step-table RUNDIR`) |
| `make -j8 pa` | the large-signal bench's 31-point sweep at the five corners, one run folder a corner, the small-signal gain through the same balun and the base impedances, then signoff's short form and benches/pa.md, benches/pa.csv and benches/pa_short.csv, the short form against the full sweep (`bin/rumble-sizer bench pa sweep CORNER RUNDIR`, `bench pa gain CORNER RUNDIR`, `bench pa bases CORNER RUNDIR`, `bench pa report RUNDIR SIGNOFF_RUN`) |
| `bin/rumble-sizer bench rating-rows` | prints the rating rows and their goals that end signoff/cascode135.toml, from the kit's model cards and the Process Specification's breakdown limits |
| `make kit-geometry` | the rppd, rsil, rhigh and cap_cmim geometry procs, and each resistor kind's value at two corners, against ngspice runs of the kit's models (`bin/rumble-sizer kit check`) |
| `make studies` | runs the design studies in studies/, each deck in its own run folder under build/studies/ |
| `bin/rumble-sizer deck RUNDIR DECK [FILE ...]` | runs a hand-written deck in a fresh run folder with the kit's .spiceinit and one thread, as every run of the project is prepared |
| `make clean` | removes build/ |

## Layout

Cells are drawn by layout/CELL.tcl with the procs in lib/rumble/layout.tcl, in `magic -dnull` with the
kit's Magic set-up. The npn13G2 is the kit's own device cell, read after `gds readonly true`. Magic writes
an rppd without EXTBlock (111/0), so rules/add_extblock.drc, a KLayout rule script run as the last step of
each layout, adds it 0.18 um round the resistor's GatPoly (Rppd.d). GDS is never committed.

## Folders

| folder | contents |
|---|---|
| benches/ | signoff's benches, their decks and the lead table |
| bin/ | rumble-sizer, the command |
| char/ | the characterisation deck, its table, report and plot |
| cells/ | netlists and sizing records; cascode135_core.spice, cascode135_bias.spice and cascode135.spice are generated |
| layout/ | Magic top scripts, one a cell |
| lib/rumble/ | the Tcl package |
| rules/ | KLayout rule scripts |
| specs/ | spec files, read by lib/rumble/spec.tcl (doc/sizing.md) |
| signoff/ | the sign-off configuration, the locked specification and the open items |
| studies/ | design studies with their decks and figures |
| doc/ | the design review table and the sizing reference |
| tests/ | tcltest files; tests/misses, the failing tests that stay in with their reasons; tests/faults, the planted patches |
