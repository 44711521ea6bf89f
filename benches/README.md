# Benches

The benches hold the signed-off block to the rows of the specification. signoff runs four of them on the
netlist it judges, which is the schematic until the layout of cascode135 exists: sparam, bias and pa at
the five corners, and mc, whose rows take samples, at tt alone. The start-up bench and the balun model's
check are the project's own, and signoff runs neither.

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
| tt | 13.67 | 1.0694 | 1.0 | 1.0693 | 1.0 | 14.09 | 15.084 |
| slow_hot | 7.76 | 1.0543 | 37.6 | 1.0709 | 47.3 | 7.92 | 12.968 |
| fast_cold | 17.85 | 1.0520 | 1.0 | 1.0519 | 1.0 | 18.74 | 17.236 |
| sf_res_bcs | 13.48 | 1.0671 | 1.0 | 1.0669 | 1.0 | 13.91 | 16.692 |
| fs_res_wcs | 13.79 | 1.0679 | 53.1 | 1.0702 | 1.0 | 14.20 | 13.764 |

Every schematic item of the gmax, mu_dm and mu_cm rows passes. The least Gmax, 7.76 dB at slow_hot, is
0.76 dB over the 7 dB row before extraction.

### Against the headline

The headline predicts each corner from the unit's two-port data at the record's current, 15.094 mA, and
a CB base source of 57 ohm with 50 fF. The bench runs the cell on its own bias cell. Every figure lies
within 0.5 dB and 0.03 of mu of the prediction at the same lead cases (benches/sparam.md, tests
sparam-5.1 to sparam-5.3).

| corner | Gmax bench / predicted (dB) | mu dm bench / predicted | mu cm bench / predicted |
|---|---|---|---|
| tt | 13.67 / 13.69 | 1.0694 / 1.0694 | 1.0693 / 1.0689 |
| slow_hot | 7.76 / 8.04 | 1.0543 / 1.0515 | 1.0709 / 1.0707 |
| fast_cold | 17.85 / 17.62 | 1.0520 / 1.0521 | 1.0519 / 1.0517 |
| sf_res_bcs | 13.48 / 13.29 | 1.0671 / 1.0671 | 1.0669 / 1.0665 |
| fs_res_wcs | 13.79 / 14.01 | 1.0679 / 1.0661 | 1.0702 / 1.0697 |

The Gmax gaps follow the bias cell's current. At slow_hot the cell draws 12.968 mA, 14.1 % under the
record, and loses 0.28 dB. The same gap appears without leads, where the emitted core on ideal bias at
the record's current gives 8.19 dB (studies/core_netlist) and the bench 7.92 dB. At fast_cold the cell
draws 14.2 % more and gains 0.24 dB. The common mode agrees within 0.0005 at every corner, so the bias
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
| 0 | 1.0694, 13.69 dB | 1.0602, 7.87 dB | 1.0520, 17.81 dB | 1.0671, 13.49 dB | 1.0704, 13.81 dB |
| 0.5 | 1.0694, 13.67 dB | 1.0543, 7.76 dB | 1.0520, 17.85 dB | 1.0671, 13.48 dB | 1.0679, 13.79 dB |
| 5 | 1.0218, 13.47 dB | 1.0018, 6.75 dB | 1.0520, 18.29 dB | 1.0519, 13.32 dB | 0.9979, 13.54 dB |
| 20 | 0.8239, 12.04 dB | 0.8410, 3.46 dB | 0.8274, 21.14 dB | 0.8669, 12.18 dB | 0.7875, 11.81 dB |

Resistance in the CB base lowers mu at the budget's leads, and the collector's shunt RC holds the
stability. A shorted resistor therefore leaves the cell as stable as the chosen 0.5 ohm, or more, and no
stability row can catch its loss. The design is not changed to catch the fault (DR2). It stands open
in signoff/pending as cascode135:faults:no_cb_resistor with these figures.

## bias

benches/bias.tcl is a signoff command bench on cell cascode135 for the bias and bias_nominal rows and for
the project's rating rows. It flattens the cell from $SIGNOFF_NETLIST as the S-parameter bench does and
runs benches/bias.sp, one operating point of the cell with its own bias cell, the collectors fed from vcc
through ideal chokes and the inputs left as in the cell. It starts from the S-parameter bench's three
.nodeset sets. signoff runs it at the five corners, each at -40, 27 and 125 C through the rows' `at`, and
again with vdd at 0 V and vcc up.

| figure | meaning |
|---|---|
| ic_err_pct, ic_ma | core current, both halves, and its error against twice idc_half_ma of the sizing record (15.094 mA) |
| ia_ma, ib_ma | collector currents of half p and half n |
| idd_ma, icc_ma | supply currents |
| vcb_v, vcb_law_v, vcb_clamped, vcb_err_mv | the CB base, its law from the operating point of unit 1 of half p, clamped at vcc - 0.15 V, whether the clamp acts, and the CB base less the clamped law |
| vbc_ce_p_v, vbc_ce_n_v | Vbc of each half's CE row |
| v_headroom_v | vcc less the CE mirror's reference stack (bias_ce) and the sizing's mirror saturation voltage, 0.3 V |
| vcb_headroom_v | vcc less the CB base, the generator's room |
| dtj_k | the largest junction temperature rise of any npn13G2, from its thermal node |
| vgs_lv_v to vsb_lv_v, vgs_hv_v to vsb_hv_v | the largest magnitude of each terminal voltage over the sg13_lv and the sg13_hv devices |
| vce_hbt_v | the largest Vce of the bias cell's npn13G2 whose base is fed through a resistor or a device |
| vce_shield_v | the largest Vce of the bias cell's npn13G2 whose base sits on a supply (the shields, base at vdd) |
| vcb_hbt_v | the largest Vcb of the bias cell's npn13G2 |
| vce_ce_dc_v, vce_cb_dc_v | the largest DC Vce of the core's CE and CB units, judged by no row |

A line `# FIGURE at DEVICE` after each rating names the device at its largest.

### Ratings

signoff does not judge the voltages across devices, so the project holds them in rows of its own at the
end of signoff/cascode135.toml, which `bin/rumble-sizer bench rating-rows` writes from the kit's model
cards (lib/rumble/ratings.tcl) and the SG13G2 Process Specification, section 3.1. Each figure has a row
with vdd on and one with vdd at 0 V, at the three temperatures. The rows are stretch rows, because a row
of the project's own would need a new open item for its extracted item until the layout exists, which the
locked list cannot take. A [[goal]] after each row bounds the row's schematic figure by the same limit,
and the goals gate. Test ratings-9.12 holds the configuration to the generator's output.

| figure | limit (V) | source |
|---|---|---|
| MOS figures of sg13_lv | 1.6 | VGS_MAX, VDS_MAX, VGD_MAX, VGB_MAX, VDB_MAX and VSB_MAX of the lv cards |
| vgs, vds, vgd and vgb of sg13_hv | 3.0 | the hv cards |
| vdb and vsb of sg13_hv | 1.6 | the hv cards |
| vce_hbt_v | 1.4 | NPN13G2_BVCEO, open base, under the card's vce_max of 1.6 V |
| vce_shield_v | 3.8 | NPN13G2_BVCBO taken as a Vce bound for a base on a low impedance, as the locked vce_cb row takes it |
| vcb_hbt_v | 3.8 | NPN13G2_BVCBO, under the card's vbc_max of 5.1 V |

The card's vce_max of 1.6 V is recorded and not judged for the shields. With vdd at 0 V their bases sit
at 0 V on the supply while vcc stands on their collectors, 2.746 V at fast_cold and 125 C, in the
short-base condition of BVCBO and with no current.

### The drains of the hv devices with vdd off

The bias cell first drew the hv cascode's gate from an hv pmos diode fed by a shielded lv sink, and the
cascode's bulk sat on vcc. With vdd at 0 V the sink stopped, the cascode's gate rose to vcc, and the CE
mirror's node bias_ce fell to 0.45 V under the mirror's leakage, so the cascode's drain stood 2.30 V from
its bulk at fast_cold and 125 C. The diode's own drain stood 1.81 V from vcc with vdd on (sf_res_bcs,
125 C), and the generator's hv pmos reached 1.82 V with vdd off. All three exceed the hv cards' VDB_MAX of
1.6 V. The cell now holds them in three ways:

- the cascode xh1c sits in its own well on its source, so its drain is judged against nk;
- its gate comes from two hv pmos diodes in their own wells on vcc and 100 kohm of rhigh to ground, which
  stay on with vdd at 0 V and hold nk between vcc and bias_ce;
- 10 kohm of rppd and an npn13G2 diode from vcc into the CB base generator's diodes hold bias_cb up with
  vdd at 0 V, and pass little current while the cell runs, so that the CB base stays on its law.

The core current moved by at most 0.4 % (slow_hot, -40 C), and the CB base off its clamped law by at most
5.9 mV, against the bias study's earlier cell.

### Results

`make bias` runs `signoff sim signoff/cascode135.toml bias --schematic`, 30 runs of one operating point,
and writes benches/bias.md and benches/bias.csv. The run of 2026-12-20 took 5 s on 8 cores. Every
figure of the 15 points equals the bias study's emitted cell (`make bias-topology`, studies/bias_topology,
the second simulation) to every printed digit, and test biasbench-4.1 holds the committed table within
0.1 %.

| figure | least | greatest |
|---|---|---|
| core current error (%) | -14.08 (slow_hot, 125 C) | +14.20 (fast_cold, -40 C) |
| core current at tt and 27 C (mA) | 15.084 (-0.06 %) | |
| CB base off its clamped law (mV) | -8.3 (slow_hot, 125 C) | +82.6 (slow_hot, -40 C, clamped) |
| CE Vbc (V) | -0.069 (fast_cold, 125 C) | +0.027 (slow_hot, -40 C, clamped) |
| mirror headroom (V) | 0.690 (slow_hot, -40 C) | 1.315 (fast_cold, 125 C) |
| generator headroom (V) | 0.067 (slow_hot, -40 C) | 0.752 (fast_cold, 125 C) |
| junction rise (K) | 15.6 (slow_hot, 27 C) | 30.2 (fast_cold, 125 C), a CB unit |

| rating | limit (V) | vdd on (V) | at, device | vdd at 0 V (V) | at, device |
|---|---|---|---|---|---|
| vgs_lv | 1.6 | 1.320 | fast_cold/-40, xs2 | 8.3e-9 | fast_cold/125, xno |
| vds_lv | 1.6 | 1.291 | fast_cold/125, xs2 | 1.1e-7 | slow_hot/125, xno |
| vgd_lv | 1.6 | 0.765 | fast_cold/125, xs1 | 1.1e-7 | slow_hot/125, xno |
| vgb_lv | 1.6 | 1.320 | fast_cold/-40, xs2 | 9.2e-13 | fast_cold/125, xnd |
| vdb_lv | 1.6 | 1.291 | fast_cold/125, xs2 | 1.1e-7 | slow_hot/125, xno |
| vsb_lv | 1.6 | 0.446 | fast_cold/-40, xn1 | 8.3e-9 | fast_cold/125, xno |
| vgs_hv | 3.0 | 0.852 | slow_hot/-40, xh1c | 0.796 | slow_hot/-40, xhc1 |
| vds_hv | 3.0 | 0.905 | fast_cold/125, xh1c | 1.393 | fast_cold/125, xh2 |
| vgd_hv | 3.0 | 0.784 | slow_hot/-40, xh2 | 1.389 | fast_cold/125, xh2 |
| vgb_hv | 3.0 | 0.852 | slow_hot/-40, xh1c | 0.796 | slow_hot/-40, xhc1 |
| vdb_hv | 1.6 | 0.905 | fast_cold/125, xh1c | 1.393 | fast_cold/125, xh2 |
| vsb_hv | 1.6 | 0 | every hv pmos on its source | 0 | |
| vce_hbt | 1.4 | 0.972 | slow_hot/-40, xqr | 0.823 | fast_cold/-40, xqg2 |
| vce_shield | 3.8 | 1.466 | fast_cold/-40, xqs | 2.746 | fast_cold/125, xqs |
| vcb_hbt | 3.8 | 0.838 | fast_cold/125, xqs | 2.746 | fast_cold/125, xqs |

Every rating holds. The least margin is vdb_hv with vdd at 0 V, 0.207 V. The core's units are judged by
the large-signal bench's rows. At DC and with vdd at 0 V the CB units stand at up to 1.838 V of Vce
(fast_cold, 125 C) with their bases on the generator's node, and the CE units at up to 1.074 V (fast_cold,
27 C), under BVCEO.

### Hand check

The junction rise takes no second simulation, so it is held to the card's thermal resistance by hand.
At fast_cold and 125 C a CB unit carries a tenth of 17.101 mA at 1.557 V of Vce, 2.663 mW, and the
card's rth of 3260 (4/Nx)^0.9 K/W is 11352 K/W at Nx = 1, which gives 30.23 K against the bench's
30.26 K. The base current's share of the power makes the rest.

## mc

benches/mc.tcl is a signoff command bench on cell cascode135 for the mismatch_sigma and mismatch rows. It
reads the cell from $SIGNOFF_NETLIST, flattens it as the S-parameter bench does and runs benches/mc.sp, one
operating point of the cell with its own bias cell from vcc and vdd of the corner. Each half's CB collectors
are fed from vcc through a 0 V source (half p's on outn, half n's on outp), and the inputs take their DC
through the in-line elements. The bench prints ia_ma and ib_ma, the collector currents of half p and half n,
and dic_pct = 100 (Ia - Ib) / ((Ia + Ib) / 2). Every device draws its mismatch from the kit's mismatch
sections in $SIGNOFF_HEADER, whose seed makes the sample, so the bench sets none itself.

`make mc` runs the same command once a seed in build/mc/seedN, SAMPLES seeds (400) from FIRST_SEED (1), with
signoff's environment, a header of the tt corner's mismatch sections in signoff's form and the hierarchical
netlist of the four cells. It then runs `signoff sim signoff/cascode135.toml mc --schematic` and writes
benches/mc.md and benches/mc.csv. Its own sigma is the sample sigma (n - 1), and the 40-seed figures are
signoff's own, read from its values.csv. The run of
2026-12-20 gave the figures below, in 148 s beside other runs, and where the two runs share a seed they
print the same dic_pct.

| run | seeds | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) |
|---|---|---|---|---|---|
| make mc SAMPLES=400 FIRST_SEED=1 | 1 to 400 | -0.019 | 1.238 | -3.733 | 3.696 |
| signoff sim | 1 to 40 | 0.086 | 1.087 | -3.176 | 3.347 |

Both runs meet both rows. The 400 seeds lie 2.3 % over the unit pair's 1.210 % (studies/sizing_checks,
the second simulation) and 3.3 % over the sizing proc's 1.199 %. Probe runs of 2026-12-20 over 200 seeds
each, on the bias cell before its change for the hv ratings, took the sources apart. With MOS mismatch
alone dic_pct stays at 0.000 %, because the bias cell's mirrors feed both halves the same base and CB
voltage. Every device but the units and their ballasts gives 0.100 %, and the units and ballasts alone
give 1.185 %, the unit pair's figure.

The 40 seeds are a sample. On the bias cell before that change the same seeds 1 to 40 gave 1.670 % and
mean -/+ 3 sigma of -5.20/+4.82 %, and missed both rows, while its 400 seeds gave 1.330 % and seeds 4001
to 4400 gave 1.277 %. Adding and removing devices in the cell draws each seed's sample anew, and the
current-sensing start-up's devices did so again: seeds 1 to 40 gave 1.018 % before them. At the
design's sigma near 1.3 % a 40-seed sigma over 1.5 % comes about one time in ten, so the rows pass on
this draw and not with margin (design review, F13).

### The one_unit_fewer fault

tests/faults/one_unit_fewer.patch makes units_of_half in lib/rumble/netlist.tcl give half n one unit
fewer. The netlist emitter takes each half's CE row, CB row and paired bypass capacitors from that proc,
and the core's layout must take its units from it too. It is a [[fault]] of signoff/cascode135.toml on the
schematic item of the mismatch row, because the extracted item fails until the layout exists. Half n then
carries 4/5 of half p's current, which gives 100 x 1/4.5 = 22.2 % by hand. signoff catches it at 18.02 to
25.29 % for mean -/+ 3 sigma over the 40 seeds, a mean of 21.65 % (CI's run of 2026-12-20), where the base currents of the unequal
halves through the shared feed make the difference. Test faults-2.1 holds the patched core to four units
in each row of half n.

## startup

benches/startup.sp is the start-up bench of cascode135, and signoff does not run it. The top cell is
loaded as at the top level: its collectors take their feed from vcc through the balun model's centre tap,
its secondary drives 50 ohm, and each input is terminated in 50 ohm through 10 pF. Each sample is one seed
of the kit's mismatch sections at a point of the bias row. The bench first runs the sample's operating
point from the S-parameter bench's starts, which hold it at the working state. It then ramps vdd and vcc
together from 0 V to the corner's values over 100 us, in a transient with uic, gear integration and steps
of at most 10 ns, and reads the core current, the current of the balun's centre tap, at 110 and 120 us.

| figure | meaning |
|---|---|
| iop_ma, vptat_op_v | core current and the bandgap's na - nc at the operating point |
| iramp_late_ma, iramp_ma | core current at 110 and 120 us |
| vptat_ramp_v | na - nc at 120 us |

A sample starts when its current at 120 us lies within 1 % of its own operating point. Mismatch alone
moves a working sample's current by several per cent, past +20 % at fast_cold, and the bias row is
stated over corners and temperature, so the bench judges the start and not that spread. A sample also
fails when its two readings differ by more than 0.1 %, or when its operating point holds na - nc under
half of vt ln 8, since the second state holds it within a few mV and the comparison would then prove
nothing.

Test startup-5.1 is the case: seeds 1 to 40 at fast_cold (-40 C) and at tt and 27 C, run by
`bin/rumble-sizer bench startup case RUNDIR --jobs N` on every core. `make -j8 startup` runs seeds 1 to
40 at each of the 15 points of the bias row and writes benches/startup.md and benches/startup.csv.

`make startup` of 2026-12-20 ran the 600 samples in 36 minutes on 3 to 8 cores beside other runs, and
every one starts: its current at 120 us equals its operating point to the six printed digits
(benches/startup.md). The operating points span 12.02 to 18.35 mA, 21.6 % over the nominal at fast_cold and
-40 C, and na - nc is at least 39.2 mV in every one. Test startup-4.7 holds the committed table
(benches/startup.csv) to the same verdict. The case takes most of `make test`, 2 min 47 s on 8 cores
and 7 min 16 s on 2 (README, Run times).

tests/faults/startup_gate_sense.patch is a planted start-up that senses q1's node by the gate threshold
of a minimum-length nmos, as the cell's did before its start-up sensed q1's current. Test startup-6.1
emits the patched cell and runs fast_cold seed 1 on it, which settles in the second state, 45 % under
its operating point.

## balun

benches/models/balun.sp holds balun135, the lumped model of the output transformer balun that the
large-signal bench loads. It is a model and not an EM result. `make balun` writes it from the sizing record
and the cell's output admittance that the predictor gives at tt, and checks it in ngspice
(benches/balun_check.sp) against the thesis's efficiency equation and the package's own nodal solver. The
values, their reasons and their sources are in the model file and in benches/balun.md.

| port | net |
|---|---|
| p, n | the cell's collectors, outp and outn, the ends of the centre-tapped primary |
| vcc | the supply, fed to the centre tap through 30 pH with 10 ohm across it |
| out | the secondary's end on the 50 ohm load, with the pad's capacitance |
| gnd | the secondary's other end |

The windings couple at k = 0.55 and lose w L / Q at Q = 10 ("A Medium Power 135-GHz Power Amplifier",
sections 3.2 and 5.3). The secondary sits at the optimum of the thesis's equations 3.25 and 3.28 (25.11 pH),
and L_P (117.58 pH) and the secondary's capacitance (40.07 fF, the pad's 25 fF and the rest) are fitted
with the inter-winding capacitance (6 fF, an estimate) and the centre tap's 240 fF in place. Loaded by
50 ohm, the model presents 1/(2 Ropt) - j B_cell = 3.8947 - j7.1247 mS across the collectors, so that with
the cell's own output capacitance (8.40 fF, B_cell 7.1247 mS) the collectors see 2 Ropt = 256.76 ohm.

| figure (135 GHz) | model in ngspice | hand value | difference | limit |
|---|---|---|---|---|
| presented impedance | 59.07 + j108.07 ohm | 59.07 + j108.06 ohm (1/Y_t) | 0.0008 % | 10 % |
| insertion loss | 1.709 dB | 1.574 dB (eq 3.27) | 0.135 dB | 0.2 dB |
| insertion loss of the core alone, no inter-winding capacitance | 1.575 dB | 1.574 dB (eq 3.27) | 0.001 dB | 0.02 dB |

The ngspice figures equal the nodal solver's within 0.0001 dB and 0.0001 %. The inter-winding capacitance
costs 0.134 dB over the equation, which has no term for it. Section 3.5.3 of the thesis treats it through
the self-resonance and the coupling that it allows. The loaded model's presented resistance peaks at 162.1 GHz, above
the band. The thesis's EM balun lost 2.5 dB
with its 25 fF pad (section 3.5.1) and about 4 dB with its shield (section 5.3), so the model's 1.71 dB
flatters the output power and the gain by about 1 to 2 dB against a drawn balun.

## pa

benches/pa.tcl is a signoff command bench on cell cascode135 for the vce_cb, vce_ce, ic_unit and
pa_settled rows and the p1db, psat and gain stretch rows. It reads the cell from $SIGNOFF_NETLIST, flattens
it as the S-parameter bench does and inserts the leads of benches/leads.csv, each at the largest of its
values, so that an oscillation shows. benches/pa.sp drives the cell at 135 GHz from an ideal differential
source of 50 ohm a side through a 100 fF DC block on each input, tuned out at 135 GHz by an ideal 13.898 pH
inductor. The collectors take their DC from vcc through the balun model's centre tap, and its secondary
drives the 50 ohm load. No part of the bench holds a uF or uH. The drive is the source's available power,
so the gain is the transducer gain.

| figure | meaning |
|---|---|
| gain_db | output power less drive at the lowest drive, -20 dBm |
| p1db_dbm | output power where the gain has fallen 1 dB below gain_db, interpolated in drive |
| psat_dbm | largest output power of the points run |
| efficiency_pct | output power over the collector feed's DC power at the drive of psat_dbm |
| vce_cb_peak, vce_ce_peak | largest Vce of any unit of each row over any point's 40 periods |
| ic_unit_avg_ma, ic_unit_peak_ma | largest mean collector current of any unit over periods 31-40, and its largest value |
| settle_db | largest change of output power between periods 31-35 and 36-40 of any point |
| bias_step_mv, ic_step_pct | largest change of the mean of any bias node, and of the CB row's mean current, between the same periods |
| passes | most ngspice runs that a point took |

The output power is the fundamental in the load, from the bench's own Fourier step (lib/rumble/fourier.tcl)
over whole periods of the sampled waveform, read as straight between samples. At 64 steps a period this
reads a sine's power 0.2 % (0.009 dB) low (tests fourier-1.4 and 1.5). Each unit's current comes from a
0 V source in its collector, and each Vce from its own collector and emitter nodes. Only the ports, the
collectors, the emitters, the bias nodes and these currents are saved.

Every npn13G2 is held at the temperature rise of its thermal node at the quiescent point, read from an
operating point with self-heating (selft=0 and dtemp on each instance). The thermal time constant of
about 5 ns cannot settle within 40 periods (0.30 ns), and the datasheet states the hold.

### The start from the driven mean bias

The bias network settles far slower than a transient can run. `make pa-settle` steps the load current out
of bias_cb and bias_ce by 20 uA without drive and follows every bias node for 300 ns (benches/pa_steps.csv).
The nodes take 20 to 280 ns to come within 1 % of their change, the slowest through the hv mirror's gates,
and 60 to 98 % of the change is still to come one window (40 periods) after the step. Five of the slowest
time constants would be about 40000 periods, so each point starts from the driven mean bias instead.

Sinks on the nodes that hold the bias, bias_ce, bias_cb and the CE bases, carry at the operating point the
difference between the mean current drawn from each under drive and the current drawn at the operating
point. The operating point then holds the bias cell, the feeds and the DC blocks where the drive will hold
them, and the sinks step to 0 in the first picosecond as the drive takes over. Each pass after the first
starts from the sinks that the last one measured over its last ten periods, with a secant step on each
sink and bias_ce's sink reduced by what the base sinks add, as those flow through the CE feeds from
bias_ce. The first pass of 40 periods that starts within its allowance (1 % of the mean current and
0.5 uA) of what it measures gives the point's figures. passes.txt in each point's run folder records
every pass.

`make pa`'s full sweep runs passes of 20 periods at each point until one starts within the allowance, and
then passes of 40. Its points run in rising order, each from the sinks of the point below it. signoff's
short form runs passes of 40 periods alone. It starts each point from sinks predicted by the points
settled before it, straight in drive power between the settled points on either side (or on from the two
highest, with no sink at no drive), and its first secant step takes the slopes of the point before. A
20-period pass measures the mean currents before the DC blocks have settled (design review, F15). In a run
of the former 12-point form at tt and fast_cold, the first 40-period pass after the search passes missed
its allowance at 17 of the 24 points, by up to 17 times, so the search passes were mostly lost. The
allowance is the same in both forms.

### The short form in signoff

signoff runs the bench on a few points of the full sweep's 1 dB grid, chosen as the run goes.

| step | drive points | figures it finds |
|---|---|---|
| small signal | -20 dBm | gain_db |
| compression | -4 dBm first, then the grid point below the estimated 1 dB fall, until two neighbouring points bracket it | p1db_dbm |
| top | 4, 7 and 10 dBm | psat_dbm, vce_ce_peak, ic_unit_avg_ma, vce_cb_peak |
| CB peak | the grid point at the vertex of a parabola through each local peak of the CB's Vce and its two neighbours, while the vertex may lie within 5 mV of the largest peak | vce_cb_peak |

The 1 dB fall is estimated from a secant of the drop's logarithm through the two points whose drops lie
nearest 1 dB, or, from one point, with the slope of a cubic term (the drop grows tenfold in 10 dB). A
vertex that lies a quarter step or more off the grid point it rounds to, where that point is already run,
asks for the neighbour on its side, as a parabola through points 3 dB apart can miss a narrow peak. The
bench prints its drive points and its cpu time, that of tclsh and its ngspice runs, as comments.
settle_db, bias_step_mv and the other steadiness figures are the largest over the points it runs.

`make pa` compares the short form with its full sweep at the five corners (benches/pa.md, signoff's short
form, and benches/pa_short.csv). Test pa-short-5.1 holds the committed comparison to the tolerances
below and the cpu time to 5 minutes a corner; tests pa-short-5.2 to 5.11 put a case just past each
tolerance and a missing or garbled comparison through the same check.

| figure | tolerance against the full sweep |
|---|---|
| vce_cb_peak, vce_ce_peak | 5 mV |
| ic_unit_avg_ma | 0.5 % |
| gain_db | 0.05 dB |
| psat_dbm | 0.1 dB |
| p1db_dbm | 0.3 dB |

ngspice runs the passes at reltol 1e-5. The mean currents under drive are a small part of the RF currents,
and the default of 1e-3 moves the CE base's mean by 14 mV at tt and 10 dBm. At 1e-4 the mean currents
wandered by about 1 uA from pass to pass at fast_cold and 4 dBm, and the passes did not settle within the
allowance of that run, 0.2 % and 0.5 uA (design review, F15).

### Results

signoff's run of 2026-12-20 on the cell with its current-sensing start-up (`signoff sim
signoff/cascode135.toml pa --schematic -j 3`, beside the start-up bench's runs on 8 cores) gave the
figures below. The short form took 130 to 238 s of cpu time a corner, fs_res_wcs the longest at 8 drive
points, and the bench's minutes are 10.

| corner | gain (dB) | P1dB (dBm) | Psat (dBm) | efficiency (%) | CB Vce (V) | CE Vce (V) | mean unit Ic (mA) | settle (dB) | bias step (mV) | CE base step (mV) | Ic step (%) | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.518 | 4.088 | 7.450 | 10.43 | 2.1024 | 1.3189 | 2.1450 | 0.00037 | 0.089 | 0.650 | 0.036 | 3 |
| slow_hot | 3.757 | 0.588 | 4.644 | 8.62 | 1.7151 | 1.3054 | 1.5279 | 0.00045 | 0.032 | 0.246 | 0.011 | 4 |
| fast_cold | 11.921 | 5.534 | 9.180 | 11.05 | 2.6532 | 1.3547 | 2.7308 | 0.00048 | 0.158 | 1.099 | 0.062 | 3 |
| sf_res_bcs | 8.506 | 4.618 | 7.396 | 9.64 | 2.1619 | 1.3395 | 2.2926 | 0.00012 | 0.089 | 0.730 | 0.045 | 2 |
| fs_res_wcs | 8.484 | 3.516 | 7.447 | 11.08 | 2.1049 | 1.3005 | 2.0184 | 0.00073 | 0.071 | 0.565 | 0.027 | 3 |

Every binding row holds on the schematic: the CB's Vce peaks at 2.65 V against 3.8 V, the CE's at
1.3547 V against 1.4 V (fast_cold, 10 dBm of drive, 45 mV of margin), the largest mean unit current is
2.73 mA against 3.5 mA, and the output settles to 0.0008 dB against 0.05 dB. The CE's peak comes at the
top of the sweep at every corner, and its base sees about 1 kohm at dc, so the lower BVCEO is the safe
limit (benches/pa.md, Base impedances). The CB's base sees 286 to 370 ohm at dc and under 1 ohm at
135 GHz (design review, F16).

The stretch rows miss. The gain through the balun model is 8.5 dB at tt and 3.8 dB at slow_hot against
17 dB, which one stage cannot reach: its Gmax at tt is 13.7 dB (benches/sparam.md), and the source and load
of the bench are not its conjugate match. P1dB and Psat miss at every corner but fast_cold, and the
model's loss, 1.7 dB against 2.5 to 4 dB for the thesis's EM balun, flatters them.

The CE bases, which carry the drive's swing of up to 0.6 V as well as the bias, still move by up to
1.10 mV between the last two 5-period windows at fast_cold and 10 dBm; within the counted pass they relax
toward their final value with the DC blocks' time constant of about 15 periods. The rows'
pa_bias_steady figure takes the bias cell's outputs, which move by 0.16 mV at most, and the CE bases'
step is printed beside it as base_step_mv (design review, F15).

### Second simulation and run times

The gain at -20 dBm lies 0.029 to 0.036 dB under the S-parameters of the same source, DC blocks, balun
model and load as 50 ohm ports (benches/pa_gain.sp, `make pa`), within the 0.3 dB that the check allows,
at all five corners. `make pa`'s own sweep of 31 points is the second run of the short form's figures.
benches/pa.md, benches/pa.csv and benches/pa_short.csv, and the figures of this paragraph, are from the
runs on the bias cell's former start-up. On the present cell the full sweep stopped at slow_hot and
8 dBm, where ngspice ended a pass with a time step too small at its last time point, and the short form
above lies within 0.6 mV of Vce, 0.05 % of mean unit current and 0.005 dB of P1dB of the former cell's.
Against it the short form lies within 0.7 mV of either Vce, 0.18 % of the mean unit current, 0.0004 dB of
gain, 0.0011 dB of Psat and 0.006 dB of P1dB (benches/pa.md), because the two runs share the grid and the
compression's bracketing points.

The cpu times below are those of tclsh and its ngspice runs, one thread each, on the 8-core machine of
2026-12-20.

| run | drive points | cpu time a corner (s) |
|---|---|---|
| short form, `signoff sim ... -j 3` beside the full sweep | 6 to 8 | 123 (slow_hot) to 183 (fast_cold) |
| former form of signoff, five corners at once beside the other runs | 12 | 270 (slow_hot) to 541 (fast_cold) |
| full sweep, `make pa`, one job a corner beside the short form | 31 | 481 (slow_hot) to 947 (fast_cold) |

A run of signoff's sweep at fast_cold and slow_hot with an earlier form of the passes, 40-period passes at
reltol 1e-5 with an allowance of 0.1 %, gave the same figures within 0.0015 V of Vce, 0.003 mA and
0.005 dB.
