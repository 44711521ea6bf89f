# Benches

The benches hold the signed-off block to the rows of the specification. signoff runs each one at the five
corners on the netlist it judges, which is the schematic until the layout of cascode135 exists.

## sparam

benches/sparam.tcl is a signoff command bench on cell cascode135. It reads the cell from
$SIGNOFF_NETLIST, flattens it with x1/n written x1_n, as an extraction names it, and inserts the leads of
benches/leads.csv with lib/rumble/leads.tcl. For each lead case it runs benches/sparam.sp, a four-port
S-parameter run from 1 to 200 GHz at 40 points a decade, plus 135 and 200 GHz. The mixed-mode Sdd and
Scc, K, mu and Gmax come from lib/rumble/twoport.tcl on the printed S-parameters. The cell runs with its
own bias cell from vcc and vdd of the corner. The ports, the DC blocks at the inputs and outputs and the
chokes that feed the collectors from vcc are ideal bench parts.

| port | net | half |
|---|---|---|
| 1 | inp | p |
| 2 | outn, the collectors of half p | p |
| 3 | inn | n |
| 4 | outp | n |

| figure | meaning |
|---|---|
| gmax_db | differential Gmax at 135 GHz, MAG where K > 1, else MSG, least over the lead cases |
| k_dm | K of the differential mode at 135 GHz in the case of least Gmax |
| mu_dm_min, mu_dm_min_ghz | least mu of Sdd over the band and its frequency, least over the lead cases |
| mu_cm_min, mu_cm_min_ghz | the same for Scc |
| gmax_noleads_db | gmax_db of the netlist without inserted leads |
| ic_ma, icc_ma, vcb_v | core current through the chokes, current from vcc, and the CB base at the operating point |

The operating point of the whole cell needs a start. Each run tries three sets of .nodeset lines in
turn, the bias nodes, then the bias nodes with the bandgap's, then the bandgap's alone, and fails with
every attempt when none converges cleanly. The bias nodes alone leave a singular matrix in the cell
without the CB base resistors at tt, and the set with the bandgap's nodes fails in the same cell at
fast_cold.

### Leads

The lead table holds the layout budget of the spec (budget_* keys) until the leads study replaces it
with estimates from the drawn core. Each row moves every pin on its net that belongs to an element
touching its other nets to a new node, and puts the lead's inductance between the new node and the
net. Rows of one group take their values together, and the groups combine into the six cases that the
headline takes (test sparam-4.1). A net written as a pattern gives each matching net its own element
of count times the value, so that together they hold the table's value.

| lead | net | moved pins | budget (pH) |
|---|---|---|---|
| ground | gnd | the ballasts of both halves, through the shared ground return | 1 |
| emitter_p, emitter_n | the ground return's node | the ballasts of one half | 0.5, 1 |
| riser_p, riser_n | each CE emitter | the paired bypass capacitor, 5 pH a unit for 1 pH a half | 0.5, 1 |
| cb_p, cb_n | xcore_bcb_p, xcore_bcb_n | the CB bases of one half, away from their stabilising resistor | 0, 0.5, 1 |
| tie | bias_cb | the tie bypass, away from the tie node and the bias cell | 2 |

The tie branch and the ground return are one element each, shared by both halves, so the common mode
sees them twice (second review, case 1). The budget states inductance alone, as the predictor takes it.
On a netlist with wire resistance, which an extraction with parasitics "rc" gives as pieces NET__n, the
inserter adds a lead's inductance and no resistance (case 5), and it fails when a pin that it must move
sits on a piece, because leads are placed on whole nets. A net that the table names and the netlist
lacks, a pin-less lead and an unparsed netlist line each fail with their name.

### Results

`make sparam` runs `signoff sim signoff/cascode135.toml sparam --schematic` at the five corners and
writes benches/sparam.md and benches/sparam.csv. The run of 2026-12-20 gave the figures below. It took
9 s a corner on one core (seven ngspice runs: six lead cases and one without leads), and 18 s for the
five corners on 8 cores.

| corner | Gmax (dB) | least mu dm | at (GHz) | least mu cm | at (GHz) | Gmax without leads (dB) | core current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 13.67 | 1.0694 | 1.0 | 1.0692 | 1.0 | 14.09 | 15.073 |
| slow_hot | 7.76 | 1.0543 | 37.6 | 1.0708 | 47.3 | 7.92 | 13.008 |
| fast_cold | 17.85 | 1.0520 | 1.0 | 1.0518 | 1.0 | 18.74 | 17.189 |
| sf_res_bcs | 13.48 | 1.0671 | 1.0 | 1.0668 | 1.0 | 13.91 | 16.687 |
| fs_res_wcs | 13.79 | 1.0679 | 53.1 | 1.0702 | 1.0 | 14.20 | 13.749 |

Every schematic item of the gmax, mu_dm and mu_cm rows passes. The least Gmax, 7.76 dB at slow_hot, is
0.76 dB over the 7 dB row before extraction.

### Against the headline

The headline predicts each corner from the unit's two-port data at the record's current, 15.094 mA, and
a CB base source of 57 ohm with 50 fF. The bench runs the cell on its own bias cell. Every figure lies
within 0.5 dB and 0.03 of mu of the prediction at the same lead cases (benches/sparam.md, tests
sparam-5.1 to sparam-5.3).

| corner | Gmax bench / predicted (dB) | mu dm bench / predicted | mu cm bench / predicted |
|---|---|---|---|
| tt | 13.67 / 13.69 | 1.0694 / 1.0694 | 1.0692 / 1.0689 |
| slow_hot | 7.76 / 8.04 | 1.0543 / 1.0515 | 1.0708 / 1.0707 |
| fast_cold | 17.85 / 17.62 | 1.0520 / 1.0521 | 1.0518 / 1.0517 |
| sf_res_bcs | 13.48 / 13.29 | 1.0671 / 1.0671 | 1.0668 / 1.0665 |
| fs_res_wcs | 13.79 / 14.01 | 1.0679 / 1.0661 | 1.0702 / 1.0697 |

The Gmax gaps follow the bias cell's current. At slow_hot the cell draws 13.008 mA, 13.8 % under the
record, and loses 0.27 dB. The same gap appears without leads, where the emitted core on ideal bias at
the record's current gives 8.19 dB (studies/core_netlist) and the bench 7.92 dB. At fast_cold the cell
draws 13.9 % more and gains 0.23 dB. The common mode agrees within 0.0005 at every corner, so the bias
cell's own impedance at the tie node moves mu_cm by no more than the stated 57 ohm and 50 fF source did.
The stabilisation search and the headline therefore keep that source, and their committed results stand.

### The CB base resistor and the no_cb_resistor fault

tests/faults/no_cb_resistor.patch makes the netlist emitter wire the CB bases of both halves to the tie
node without their stabilising resistors, and moves the CB base leads of the lead table with them. It is
a [[fault]] of signoff/cascode135.toml on the schematic item of the mu_dm row, because the extracted
item fails until the layout exists. The fault survives, as the design review's fourth review (P1)
foresaw. `make sparam-stab` runs the bench in copies of the project with the resistors at 0 (the
patch), 0.5, 5 and 20 ohm and writes benches/sparam_stab.md. The run of 2026-12-20 gave the least mu
of the differential mode and Gmax below.

| CB base resistor (ohm) | tt | slow_hot | fast_cold | sf_res_bcs | fs_res_wcs |
|---|---|---|---|---|---|
| 0 | 1.0694, 13.68 dB | 1.0602, 7.87 dB | 1.0520, 17.80 dB | 1.0671, 13.49 dB | 1.0704, 13.81 dB |
| 0.5 | 1.0694, 13.67 dB | 1.0543, 7.76 dB | 1.0520, 17.85 dB | 1.0671, 13.48 dB | 1.0679, 13.79 dB |
| 5 | 1.0218, 13.47 dB | 1.0017, 6.75 dB | 1.0520, 18.28 dB | 1.0519, 13.32 dB | 0.9979, 13.54 dB |
| 20 | 0.8239, 12.04 dB | 0.8408, 3.47 dB | 0.8276, 21.14 dB | 0.8669, 12.18 dB | 0.7876, 11.81 dB |

Resistance in the CB base lowers mu at the budget's leads, and the collector's shunt RC holds the
stability. A shorted resistor therefore leaves the cell as stable as the chosen 0.5 ohm, or more, and no
stability row can catch its loss. The design is not changed to catch the fault (DR2). It stands open
in signoff/pending as cascode135:faults:no_cb_resistor with these figures.
