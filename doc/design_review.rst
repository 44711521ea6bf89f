Design review table
===================

This table holds every finding against cascode135 and its flow. DR1 to DR13 are the findings of the
design review of the plan, and cases 1 to 5 were found in a second review by reading the plan. R1 to R5
are the third review's findings on the Vbe-tracking CB base bias, the common-mode damping and the lead
budget (rumble-sizer: design review, third review), and P1 to P3 are the fourth review's probes of the
no_cb_resistor fault, of the hv devices with vdd off and of the CE's peak Vce under drive. Rows F1 on were found while building, F5 to F8
are the measurements that reopened the stabilisation study, F9 to F11 were found by its second round,
F12 and F13 by the bias and mismatch benches, F14 to F18 by the balun model and the large-signal bench, F19 by CI's time on two cores, and F20 by the start-up bench. Each row gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. Where that test or run is not built yet, the row names the open item in signoff/pending
that stands for it, and CI prints that list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The CE bases were fed through the ballast. Base resistance degenerates only by Rb/(beta+1), about
       0.15 ohm for 100 ohm, so 5 units a half stay near 6 % mismatch against the 1.5 % row. The mismatch
       estimate also left out Vt/Ic.
     - medium
     - One rppd in each unit's emitter. The estimate uses f = (re + Vt/Iunit)/(re + Vt/Iunit + Rb), which
       predicts 7.07, 4.23, 3.04 and 2.22 % for 4 units at 0, 30, 60 and 100 ohm against 6.7, 3.9, 2.8 and
       2.1 % simulated.
     - The emitter ballast is built: cells/hbt_unit.spice and layout/hbt_unit.tcl place the rppd between
       the npn13G2 emitter and the unit's ground, and signoff's lvs matches the two. The mismatch proc
       (lib/rumble/size.tcl) holds these values in tests size-3.2 and size-3.3, and ``make mc-unit`` of
       the sized 5 units a half with the 195 ohm ballast, drawn 4 um wide (F9), gives 1.159 % over 40
       seeds and 1.210 % over 400 seeds against the proc's 1.199 % (studies/sizing_checks.md, tests
       checks-4.1, checks-5.1, checks-6.2 and checks-6.3). The mc bench in signoff runs the top cell
       with every device's mismatch and gives 1.087 % over seeds 1 to 40 and 1.238 % over 400 seeds
       (``make mc``, benches/mc.md), 3.3 % over the proc. With MOS mismatch alone it gives 0.000 %, and
       the units with their ballasts alone 1.185 %, so the bias cell adds little and the proc holds at
       the bench's point (F13). The one_unit_fewer fault takes one unit from half n and is a [[fault]]
       on the schematic item of the mismatch row.
   * - DR2
     - One stabilising rppd from the tied CB bases to the bypass sits on the differential virtual ground,
       so mu_dm ignores it. In the common mode it acts as 2R and, with no lead inductance, lowers mu
       (0.95, 0.87 and 0.72 for 0, 10 and 30 ohm), so a missing resistor would raise mu_cm and no row would
       catch it. A fault patched into the netlist alone never reaches the extracted netlist.
     - high
     - One rppd in series with each CB base, between base and tie node. The no_cb_resistor fault shorts
       both in netlist and layout and must fail spec:mu_dm with the leads in the bench. one_unit_fewer
       changes the sizing input that both netlist and layout read. If the clean design does not need the
       resistors at the estimated leads, that fault stays a listed miss.
     - The stabilisation study (studies/stabilisation) keeps a resistor in each half's CB base and finds
       that the clean design does not want it: the searches of both rounds put it at or near its floor
       (1 ohm of rppd in the first, 0.5-1 ohm of rppd or rsil in the second, the chosen point 0.5 ohm of
       rsil), because a resistor there makes the CE's load inductive and lowers mu. The no_cb_resistor fault will
       therefore stay a listed miss unless the lead study changes this. The emitted core
       (cells/cascode135_core.spice) puts the CB bases of each half through their own rppd to the tie
       node, which carries the cap_cmim bypass to the rail (tests netlist-1.2, netlist-2.3 and
       netlist-2.5), and ``make core-netlist-check`` runs it in both modes at tt and slow_hot within the
       predictor's tolerances (studies/core_netlist, test netlist-7.1). The no_cb_resistor fault is a
       [[fault]] of signoff/cascode135.toml on the schematic item of mu_dm, and it survives as P1 states
       (benches/README.md). Not built yet: rumble:cell:cascode135_core, the fault's layout part in
       rumble:fault:no_cb_resistor, and rumble:fault:one_unit_fewer.
   * - DR3
     - Gmax and mu were judged on an extraction with no inductance and no HBT wire resistance. 5 pH of CB
       base lead can oscillate and 1 pH of emitter lead costs 0.6 dB, yet the rows would pass.
     - high
     - The sparam bench inserts each lead's estimated L and R from the drawn geometry into the extracted
       netlist before the 4-port run, and prints the Gmax of the bare extraction beside it. The core is
       extracted with parasitics "rc".
     - The stabilisation study judges every candidate at every lead case of a range, in both modes: the
       spec's (CB base 0, 2 and 5 pH, emitter 0.5 and 1 pH, tie 5 pH, ground 2 pH) and the layout budget
       it proposes from the drawn unit and the floorplan (CB base 0-1 pH, emitter 0.5 and 1 pH, tie 2 pH,
       ground 1 pH), which the spec holds as budget keys (studies/stabilisation, tests stabilise-2.1 and
       stabilise-2.4). The chosen point holds mu 1.05 only within the budget (F11). The sparam bench
       (benches/sparam.tcl) inserts the budget's leads into the netlist that signoff judges with
       lib/rumble/leads.tcl, takes the least figure over the six lead cases and prints gmax_noleads_db
       beside gmax_db. It runs in every ``signoff run`` on the schematic, where Gmax without the leads
       lies 0.16 to 0.89 dB over Gmax with them (``make sparam``, benches/sparam.md). Tests leads-4.1 to
       leads-5.5 hold each lead's pins in a schematic and a flat case, a missing net and a garbled
       netlist line. Not built yet: rumble:study:leads (the drawn core against the budget and one lead
       against a hand strip-inductance value), and the core is not extracted until it is drawn.
   * - DR4
     - No equation predicted the cascode's Gmax or mu. (fmax/f)^2 with fmax 459 GHz gives 10.6 dB against
       17.8 dB simulated, so the proof's comparison would fail or compare a run with itself.
     - medium
     - A two-port predictor in Tcl builds the cascode from the unit's characterised Y-parameters and
       computes K, mu and Gmax.
     - Built: ``rumble-sizer predict`` (lib/rumble/twoport.tcl, lib/rumble/predict.tcl, doc/predict.md)
       builds each mode's half circuit from the unit's three-port data at the cascode's own operating
       points (``make ops``, char/cascode135.ops.csv). Tests twoport-1.1 to twoport-12.4 hold the algebra,
       K, mu and MAG/MSG to hand values, and predict-1.1 to predict-8.2 hold the grid, the least-mu pick,
       the modes and the command's failures. ``make predict-check`` (studies/predict_check) meets ngspice
       runs of the whole cell at tt and slow_hot within 0.02 dB of Gmax, 0.0001 of least mu at the same
       grid point and 0.001 dB of the drop for 1 pH of emitter lead (test predict-7.1), and the
       stabilisation study's half decks meet it within 0.31 dB and 0.015 at three corners, six lead
       cases and three points (test stabilise-10.1). With the inner loop in plain expr, held to the
       tcllib form by tests predict_fast-1.1 to predict_fast-2.2, a prediction costs 1/8.4 of a ngspice
       run of the half circuit in the committed run's median block and 1/7.0 in its least block, against
       1/4.1 before, so it is not under a tenth in every block (listed miss predict-7.3). The
       feasibility half circuit's 17.8 dB was not run again, because its operating point (no ballast,
       CB base at 2.0 V) differs from the record's.
   * - DR5
     - The base-impedance bounds were taken at f0 only. L < 1/(w^2 Cbe) is 8.7 pH at 135 GHz but 4.0 pH at
       200 GHz for Cbe 160 fF, so a 6 pH lead passes at f0 and goes negative from about 162 GHz.
     - medium
     - The bounds are evaluated over 1-200 GHz and the worst is taken.
     - The bound of eq. 4.3 is taken as its least over the band (cb_lead_max_h in lib/rumble/size.tcl).
       Tests size-4.2 to size-4.5 hold 3.958 pH at 200 GHz for 160 fF, the pick with the frequencies in
       either order, 8.687 pH at 135 GHz, and a 6 pH lead turning negative from 162.4 GHz. The
       stabilisation study judges mu over 1-200 GHz at three corners, and its least mu falls at fast_cold
       near 200 GHz with the CB base lead at 5 pH (studies/stabilisation).
   * - DR6
     - The transient power sweep took 31 points at 5 corners, about 78 CPU-minutes, with every node saved
       (about 2 GB a run). On 2 cores CI would reach 80-90 minutes and a pa run past 30 minutes fails.
     - medium
     - A short form of 6 to 8 drive points in signoff and 31 in ``make pa`` (F19). Only ports, collectors,
       emitters, bias nodes and the units' currents are saved, and each point's waveform file is removed
       once read. The bench's minutes come from its measured time a corner. N was fixed at 5 units a half
       by the stabilisation study before the bench existed, so the bench was timed at N = 5 and not at 8,
       16 and 32.
     - Built: F19 gives the short form's times and CI's on 2 and 8 cores; benches/README.md, pa, gives
       the times of ``make pa``.
   * - DR7
     - With ideal uF and uH bias tees the bias time constant is 1 ms, so 40 periods at 135 GHz see a frozen
       bias. The thermal node's 5 ns cannot settle in 0.3 ns either.
     - high
     - No uF or uH part in the pa bench. Bias comes through the block's own network and the balun centre
       taps, the thermal node is held at its quiescent temperature (stated in the datasheet), and the
       binding row pa_settled limits the change between periods 31-35 and 36-40 to 0.05 dB.
     - Built: benches/pa.sp holds 100 fF DC blocks and the balun model's pH windings, and every npn13G2 is
       held at its quiescent rise. pa_settled passes on the schematic at the five corners, at most
       0.00088 dB (``signoff sim`` of 2026-12-20). Case 4 tightens this fix.
   * - DR8
     - GDS is not committed, so on a clean clone drc, lvs and pex would have no layout to read once their
       rows leave the open items.
     - medium
     - .ci/run runs ``make views-pre`` before ``make test`` and ``signoff run``.
     - Built: CI on a clean clone at every landing draws hbt_unit before signoff's drc, lvs and pex.
   * - DR9
     - The layout step held four issues' work (unit, array, guard ring with its rule script, bias and top
       cells, three layout faults) and one CI run of 30-90 minutes.
     - low
     - Layout is split over the first cell and two later steps (rumble-sizer: architecture, section 13).
     - Built for the first step: hbt_unit landed alone. The core, bias and top cells stand in
       rumble:cell:cascode135_core, rumble:cell:cascode135_bias and rumble:cell:cascode135.
   * - DR10
     - The HBT reference needs about 0.97 V of Vbe at -40 C plus the ballast drop, 1.05-1.16 V in all. A
       thin-oxide PMOS mirror from a 1.08 V vdd reaches about 0.98 V, so Iref collapses and the bias row
       could never pass.
     - medium
     - The HBT mirror is fed from vcc, with the thin-oxide reference's current turned by an sg13_hv_pmos
       mirror or an npn13G2 cascode. A headroom proc requires at least 0.15 V, and the bias bench prints
       v_headroom at all 15 corner and temperature points.
     - The headroom proc holds 0.15 V and fails 0.1499 V (tests size-7.1 to size-7.3), and the sizing
       record fails when the mirror from vcc has less (test size-10.2). Against the Vbe at hbt_wcs and
       -40 C, now characterised, the record gives 0.69 V from vcc and -0.48 V from vdd with the 195 ohm ballast (doc/sizing.md).
       The bias cell's schematic feeds the HBT mirror and the CB base generator from vcc through an
       sg13_hv_pmos mirror, and ``make bias-topology`` (studies/bias_topology) runs it at the 15 points with
       the core as load, including a supply ramp from 0 V at each. The bias bench prints v_headroom_v at
       the 15 points in signoff, 0.690 V at least (slow_hot, -40 C), and the bias and bias_nominal rows
       pass on the schematic (``make bias``, benches/bias.md, test biasbench-4.1). Not built yet: the
       cell's layout (rumble:cell:cascode135_bias). Case 3 adds device ratings.
   * - DR11
     - Gmax at slow_hot had no budget. The half circuit gives 10.5 dB at slow_hot with no ballast and 7.6 dB
       with 100 ohm a unit, and stabilising networks cost more, so the gmax row would fail after layout
       and extraction.
     - medium
     - The cell is settled on the schematic at slow_hot first: Gmax >= 9 dB and mu >= 1.05 with the
       estimated leads, and sigma <= 1.2 %, before its layout is finished. A row still missed after three
       recorded attempts stays open with its best figure.
     - The stabilisation study (studies/stabilisation) searched the cell's elements in two rounds,
       judging Gmax at slow_hot and, in the second, mu at all five corners at every lead case of the
       spec's range and of the layout budget. The target is out of reach after the second round's search
       and three further recorded attempts: the chosen point gives 8.04 dB at slow_hot with the budget's
       leads (8.02 dB in ngspice) and holds mu 1.05 in both modes at every corner; the best point with the
       spec's leads gives 7.59 dB. sigma is 1.199 % by the proc and 1.210 % over 400 seeds. The row stays
       open in rumble:study:stabilisation with these figures. The netlist emitter writes the chosen point
       from the record alone, and the emitted core gives the predictor's figures without leads within
       0.34 dB and 0.0023 of mu at tt and slow_hot, with each half's current within 1.1 % of the record's
       (``make core-netlist-check``, studies/core_netlist, test netlist-7.1).
   * - DR12
     - Class A at 2.6 mA a unit swings to 5.2 mA, past the model's stated ic < 3 mA a unit and
       NPN13G2_ICMAX 3.5 mA. CB Vce goes beyond 2.0 V and self-heating puts the junction near 157 C at
       slow_hot, while no row looked at any of it.
     - high
     - N >= ceil(Imax/3.0 mA). The binding row ic_unit limits the average current a unit to 3.5 mA, the
       pa bench prints ic_unit_peak_ma, the bias bench prints the thermal rise, and the datasheet flags
       every figure outside the model's range.
     - The characterisation marks every point outside the model's stated range (ic < 3 mA a unit, vbe
       0.65-0.96 V) in char/npn13G2.csv, with tcltests char-3.1 to char-3.5 and char-7.3. The peaks at
       hbt_wcs and 27 C and at hbt_typ and -40 C lie outside it by vbe (char/README.md). The unit-count
       proc counts 12.0 mA as 4 units and 12.001 mA as 5 (test size-2.4), and the sizing record fails a
       unit current past 3.0 mA at the top of the swing or a unit point outside the range (tests size-10.3
       and size-10.4). Not built yet: cascode135:spec:ic_unit and rumble:view:datasheet.
   * - DR13
     - The open items must hold every unbuilt row, and no release is cut while one stands, so the
       next-release items could be dropped to cut the first release.
     - low
     - The next-release items stay rows. No release is cut before the driver, interstage and two-stage
       items are built or stand out of reach.
     - Built: signoff/pending keeps rumble:release2:driver, rumble:release2:interstage and
       rumble:release2:two_stage, and ``signoff run`` compares the list with the locked one at every CI run.
   * - Case 1
     - In the common mode both halves' currents meet in the tie-node bypass branch and in the shared
       ground return, so a few pH there count twice in each half. Extraction gives no inductance, so mu_cm
       could pass on a cell that oscillates in the common mode.
     - high
     - The sparam bench inserts the drawn inductance of the tie-node bypass branch and of the shared
       ground return, each as one element shared by both halves, before Scc is computed.
     - The lead table's ground and tie rows each insert one element that both halves share (tests
       leads-4.1 and leads-4.4), and the bench's mu_cm with the budget's leads agrees with the
       predictor's doubled half within 0.0005 at the five corners (benches/README.md). The drawn values
       wait for rumble:study:leads.
   * - Case 2
     - An unbypassed 100 ohm ballast leaves too little gain at slow_hot. The drawn hbt_unit, 4 a half,
       gives 7.85 dB at 135 GHz, which is under the 7 dB row plus the 2 dB kept for extraction. A bypass
       across each ballast gives about 10.2 dB.
     - medium
     - hbt_unit brings its emitter out as port e, so a bypass to ground or between the paired emitters of
       the two halves is wired in the core without redrawing the unit. Bypass, ballast and N are settled at
       slow_hot before the core's layout is final.
     - The case is measured by ``make study-unit-slowhot`` (studies/unit_slowhot, on the 100 ohm unit
       of that time). The stabilisation study settled a bypass of 700 fF to ground across each 195 ohm
       ballast and 5 units a half in its first round, and 2965 fF between the paired emitters in its
       second (studies/stabilisation); the gain stays short, so the case stays open in
       rumble:study:stabilisation, and the core in rumble:cell:cascode135_core.
   * - Case 3
     - A thin-oxide device whose drain reaches toward vcc, or an HBT helper fed from vcc, can exceed its
       rating while no row looks at it, because the models do not break down.
     - high
     - Every thin-oxide drain in the bias cell is shielded from vcc by a thick-oxide or HBT cascode. The
       bias bench holds every bias device's terminal voltages to its rating at all corners and with vdd at
       0 V.
     - The schematic is built: the lv nmos drains that sink the reference's current sit under npn13G2
       shields with their bases at vdd, so vcc reaches only sg13_hv_pmos devices and HBTs.
       ``make bias-topology`` reads every thin-oxide device's gate-source, drain-source and gate-drain
       voltage at the 15 points and again with vdd at 0 V, and fails when one passes the kit's rating
       (tests ratings-7.x hold the check 1e-4 V past it). In signoff the bias bench prints the largest of
       each terminal voltage of the lv and hv MOS and the largest Vce and Vcb of the bias cell's npn13G2,
       with vdd on and at 0 V, and rows of the project's own with goals hold each to the kit's card or
       the Process Specification's breakdown limit that fits the base (``make bias``, benches/README.md,
       tests ratings-9.x and biasbench-2.x and 3.x). Every rating holds; the least margin is 0.207 V of
       an hv drain to its bulk with vdd at 0 V (P2). The layout remains in rumble:cell:cascode135_bias.
   * - Case 4
     - With a 1 ns bias time constant the two settle windows, 37 ps apart, differ by exp(-0.241) -
       exp(-0.278) = 0.03 dB of a 1 dB shift. pa_settled passes while about 0.74 dB is still to come, and
       the stress rows are read near the quiescent bias.
     - high
     - Each drive point starts from the driven mean bias: sinks on bias_ce, bias_cb and the CE bases carry
       at the operating point the change of mean current that the drive brings, found in passes of the
       transient, and step off as the drive starts (F14). The mean of every bias node and of the CB row's
       current must be steady as well as the output power.
     - Built: the pa bench's rows pa_bias_steady (1 mV) and pa_ic_steady (0.1 %), stretch rows with goals on
       the schematic, hold the change between periods 31-35 and 36-40 to at most 0.155 mV and
       0.063 % (short form, ``signoff sim`` of 2026-12-20). Tests pa-5.x hold the passes' arithmetic.
   * - Case 5
     - With parasitics "rc" the extracted netlist already holds the leads' wire resistance, so adding the
       estimated R again doubles the damping that mu relies on.
     - high
     - On a netlist extracted with resistance the sparam bench inserts only the leads' inductance. Their
       resistance is inserted only on schematic or capacitance-only netlists.
     - lib/rumble/leads.tcl takes a netlist with pieces NET__n as extracted with resistance and inserts
       no resistance there (test leads-5.3), inserts it in series on other netlists (test leads-4.6),
       and fails when a pin that it must move sits on a piece (test leads-5.4). No core is extracted yet,
       so the rule has run only on these cases.

   * - F1
     - hbt_unit named the ballast's ground end gnd. ngspice takes a node named gnd as ground even where it
       is a subcircuit's port, so every deck that wired it to an emitter lead or a ground return shorted
       the lead, and the cell deck of studies/predict_check drew no current through its ground return.
     - high
     - The port is renamed rail in cells/hbt_unit.spice and in the layout's label (lib/rumble/layout.tcl).
     - signoff's lvs matches the renamed port at every CI run, and the cell deck of studies/predict_check
       draws its 15.094 mA through the shared ground return.
   * - F2
     - The predictor left out the rppd's capacitance to the substrate. A stabilising resistor of 1 ohm is
       an rppd 210 um wide with 18.5 fF at each end, which sits on the tie node in the common mode, and
       the prediction missed the ngspice half deck past the mu tolerance at fast_cold, so an unstable
       point could have been chosen.
     - high
     - The predictor holds each end's capacitance of the stabilising resistor from the kit's rppd model
       (rppd_end_f), and the search keeps every other rppd under 42 um wide.
     - Tests predict-6.13 to predict-6.15, and the confirmation of studies/stabilisation (test
       stabilise-10.1). F10 takes the same to every resistor.
   * - F3
     - A stabilisation search judged at slow_hot alone, as the plan set it, chose a point that is
       unstable at tt and fast_cold, where the devices are fastest and the CB base lead drives mu under 1
       near 200 GHz.
     - high
     - The search judges gain at slow_hot and stability at slow_hot, tt and fast_cold, at every lead case.
     - Test stabilise-2.2 (the worst taken over corners), and the corners of every row of
       studies/stabilisation/search.csv.
   * - F4
     - Once the resistors were drawn on the kit's grid, the cell deck of studies/predict_check and the
       core bench began their operating point singular at slow_hot, on the kit's rppd model behind an
       input damping capacitor, whose node carries no dc current. ngspice recovered by gmin stepping,
       but the runs fail as the project reads a singular matrix, so the checks stopped.
     - medium
     - The cell deck and the core bench start from the operating point of the table rows, as the half
       decks of studies/stabilisation already did, with the node behind each input damping capacitor
       at the base voltage.
     - ``make predict-check`` and ``make core-netlist-check`` run without the warning at tt and
       slow_hot (studies/predict_check, studies/core_netlist).

   * - F5
     - The CE ran in quasi-saturation at every corner. The 195 ohm ballast drops 0.29 V at tt and 0.32 V
       at slow_hot, which the fixed CB base of 1.85 V, set for the 100 ohm ballast, did not give back. The
       operating-point table put the CE at Vbc +0.25 V at tt, +0.16 V at slow_hot and +0.28 V at
       fast_cold, and no fixed voltage can hold Vbc at or under 0 V at every corner, because both Vbe rise
       together at fast_cold.
     - high
     - The CB base follows the law V = Vbe(CE) + I R(ballast) + Vbe(CB) + Vr with Vr = 0.05 V, clamped to
       vcc - 0.15 V for its generator (cb_base_law_v, cb_base_v and cb_bias_point in
       lib/rumble/size.tcl). The ops deck makes it from its own devices, so the ops tables and the half
       decks take each corner's own value, and spec key cb_vr_v replaces cb_base_v. 0.05 V is the
       largest Vr that leaves the law unclamped at the five corners at their own temperature. It gives
       the chosen point 0.06 dB over Vr = 0 and 0.02 dB less than Vr = 0.1 V at slow_hot in the predictor. The CE now sits
       at Vbc -0.05 V at all five corners.
     - Tests size-12.1 to size-12.8 (hand values at tt and slow_hot, the clamp just past its limit, a
       negative Vr, the trough just past 0.4 V) and size-12.17 (the CE's Vbc read from
       char/cascode135.ops.csv at or under -Vr + 5 mV at every corner). The chosen point gains 0.59 dB at
       slow_hot in the stabilisation study's worst lead case (4.50 to 5.10 dB predicted, 4.42 to
       5.09 dB in ngspice, ``make stabilisation-confirm``).
   * - F6
     - The damping costs the gain at 135 GHz, where the half is not unstable. Without the input and output
       networks the half gives a dm MAG of 10.39 dB at slow_hot with K 3.5 at 135 GHz, and the chosen
       networks take it to 5.20 dB. The mu dips lie at 5-100 GHz in both modes at every corner. A shunt
       series-RC network loads 135 GHz more than 30 GHz.
     - medium
     - The predictor and the half decks hold a resistor with a capacitor across it in series with each CE
       base and each CB collector (in_line_ohm, in_line_ff, out_line_ohm, out_line_ff), which can pass
       135 GHz and damp below it. The output element carries the half's DC current, so its drop enters
       the CB's Vce in the ops tables and the trough. The second round's search chose 55.3 ohm with
       1061 fF at each input and kept no output element even at 40 and 80 ohm (attempt 7); the output
       damping that mu at 1 GHz asks for still costs the gain at 135 GHz (DR11).
     - Tests predict-3.9 to predict-3.11 and predict-3.13 (the element's impedance by hand, and the series
       forms against the Z route), size-12.8 and size-12.9 (the drop moves the CB's Vce by I R), and the
       ngspice check of the new elements (``make stabilisation-elements``, studies/stabilisation,
       elements.out): 20 ohm of output resistor drops 0.151 V at tt in the ops table, and every case
       agrees within 0.04 dB of Gmax and 0.0099 of mu. Not met yet: rumble:study:stabilisation.
   * - F7
     - The tie node is a virtual ground in the differential mode, so a resistor in series with its bypass
       damps the common mode alone, but the predictor had no such element. The tie node's source was an
       ideal 25 ohm, which no bias cell under vcc can give.
     - medium
     - The tie branch holds tie_ohm in series with its bypass, and the source becomes spec keys
       cb_source_ohm and cb_source_ff (57 ohm, 286/N for a diode stack of 5 units, and 50 fF, the
       stack's junction and wiring capacitance as estimated), which the cm half deck and the cell decks
       use. With this source the first round's point fell to mu_cm 0.996 at fast_cold; the second
       round's search takes the source at every corner, and its chosen point holds mu_cm 1.0517 or more
       with the budget's leads, with no tie resistor.
     - Test predict-3.12 (the tie resistor and the source leave dm unchanged and move cm), stabilise-9.4
       (the cm half deck draws twice the tie resistor and half its capacitor), and the tie case of
       elements.out. Not built yet: rumble:study:stabilisation, and the bias cell's own impedance in
       rumble:cell:cascode135_bias.
   * - F8
     - The kit's resistors spread differently over the corners that set gain and damping. An rsil shunt
       resistor's sheet is 1.49 times typical at slow_hot and 0.68 times at fast_cold, and rppd's 1.12 and
       0.89 times, but the predictor scaled every resistor by the rppd feed's ratio.
     - medium
     - Each resistor carries its kind (rppd, rsil, rhigh) in the spec and the record, and its value at a
       corner follows that kind's sheet resistance, TC1 and TC2 for the body and for the ends, read from
       the kit's model files (corner_ohm in lib/rumble/kit.tcl). The netlist emitter, the ops deck and
       every deck draw each resistor in its kind.
     - Tests kit-9.1 to kit-9.11 (the sheet ratios above by hand), predict-3.14 (230 ohm drawn in rsil is
       1.48 times at slow_hot, in rppd 1.06 times, since the ends do not follow the sheet corner) and
       predict-3.15 (the kit's formula within 0.1 % of the ops deck's measured feed and stabilising
       resistor at every corner). ``make kit-geometry`` holds rsil and rhigh at typ within 0.04 % and at both
       corners within 0.0001 % of ngspice (studies/kit_geometry), and elements.out holds the half decks with the
       record's rsil damping and stabilising resistor, each of them in rppd instead, and an rhigh feed to
       the predictor.
   * - F9
     - The proc of DR1 leaves out the ballast's own mismatch. With the ballast drawn 2 um wide and 1.24 um
       long, seeds 1 to 400 gave 1.279 % and seeds 4001 to 4400 1.293 % against the proc's 1.199 %, over
       the design's 1.25 % and more than 5 % over the proc. The devices alone gave 1.185 % and the rppd
       alone 0.502 %.
     - medium
     - The unit draws its 195 ohm ballast 4 um wide and 2.74 um long, 4.4 times the area, which halves the
       rppd's share (ballast_geometry, cells/hbt_unit.spice, layout/hbt_unit.tcl). The unit stays clean
       in drc, lvs and pex at 116.07 um2.
     - ``make mc-unit SEEDS=400`` gives 1.210 % over seeds 1 to 400 and 1.213 % over seeds 4001 to 4400
       (studies/sizing_checks.md, tests checks-6.2 and checks-6.3); ``make study-ballast`` holds the
       drawn value at 195.068 ohm against 195.07 ohm by hand (studies/ballast).
   * - F10
     - The predictor put every resistor's end capacitance at its terminals, or left it out. The kit's
       models place it behind each end's own resistance, so a long rsil is lossier at 135 GHz than a
       capacitor at its terminals: 1721 ohm of rsil grounded at its far end gives 0.8149 mS in ngspice
       against 0.5811 mS so modelled, and a search neighbour with that resistor at the output missed
       ngspice by 0.85 dB of Gmax.
     - high
     - Every resistor carries its ends' capacitance behind its heads' resistance (damping_y, the
       resistor_head_ohm and resistor_drawn_end_f of the kit), the damping resistors' near ends across
       the branch and their far ends beside the capacitor, and the in-line resistors' ends at both sides.
     - Tests predict-3.18 to predict-3.20 and predict_fast-1.1 (the plain-expr form against the tcllib
       form with every end and head), and the confirmation of studies/stabilisation: every point of the
       budget's range within 0.03 dB and 0.0021 of mu of ngspice.
   * - F11
     - The chosen point of the second round holds mu 1.05 only with the layout budget's leads. With the
       spec's 5 pH tie branch on each side of its 353 fF tie bypass the common mode resonates near 120 GHz
       and is unstable at four corners (mu_cm 0.48 to 0.73 in ngspice), and there the predictor's mu_cm
       lies up to 0.077 above ngspice.
     - high
     - The budget goes into the spec (budget_* keys) and into rumble:cell:cascode135_core as a
       requirement of the layout, and rumble:study:leads must show that the drawn core holds it.
     - ``make stabilisation-confirm`` (confirm.out, spec_range_within) and ``make predict-check``
       (predict_check.out, spec_leads_within); tests stabilise-10.4 and predict-7.4 hold the predictor to
       ngspice at the spec's leads and stay listed misses. Not built yet:
       rumble:cell:cascode135_core and rumble:study:leads.
   * - R1
     - The law does not fit vcc at slow_hot and -40 C. Vbe 0.969 V twice plus the ballast's 0.320 V asks
       2.258 V, 8 mV over vcc, and leaves the generator no room.
     - high
     - The CB base is min(law, vcc - 0.15 V). Where the clamp acts, the record states the point and the
       table states the CE's Vbc there.
     - ``make cb-bias`` (char/cascode135.cb_bias.csv, doc/sizing.md): the clamp acts at slow_hot at -40 C
       (law 2.308 V, CE at Vbc +0.158 V) and at 27 C (2.212 V, Vbc +0.062 V), which the record's
       cb_clamped_at names. Tests size-12.3, size-12.5 and size-12.10. The bias and pa rows of those
       points stand in rumble:bench:bias and rumble:bench:pa.
   * - R2
     - The CE feed's base-current drop eats the bias row. At slow_hot five units draw 42 uA through
       1093 ohm, 46 mV, which lowers the core's current by about 12 %.
     - high
     - A replica resistor of M times the feed in the mirror's reference branch, or a bounded feed. The
       stabilisation search bounds the feed to 1000 ohm of rppd, and the record states the replica for a
       one-unit reference branch at the core's density, N times the feed (ce_feed_replica_ohm, 4370 ohm
       for the chosen 874 ohm).
     - Test size-13.1 (the replica by hand, a unit count under 1). Not built yet: the bias topology study
       of rumble:cell:cascode135_bias, which draws the replica and holds the row with it.
   * - R3
     - The common-mode figures leaned on an ideal 25 ohm CB bias source. A diode stack with a ballast
       replica at one unit's density shows about 286/N ohm, and an emitter follower does not fit under
       vcc.
     - high
     - The source is spec keys cb_source_ohm and cb_source_ff, as F7 gives them, and the tie node's own
       resistor damps the common mode.
     - As F7. The second round's search judges mu_cm with the 57 ohm and 50 fF source at every corner,
       and its chosen point holds 1.0517 or more in the common mode with the budget's leads. The bias
       cell's generator, measured over 1-200 GHz at the five corners (15.0 - j55.6 ohm at 1 GHz at tt), gives
       1.0520 or more in the predictor and 1.0519 or more in the cm half deck with the generator itself
       in place of the source (``make bias-mucm``, studies/bias_topology/mucm.md).
   * - R4
     - An in-line resistor in a CB collector carries the half's DC current, and probes that credited one
       left its drop out of the CB's Vce.
     - high
     - The output element's drop at the corner's resistance comes off the CB's collector in the ops deck
       (vout_drop) and in the trough of the bias table.
     - Tests size-12.8 and size-12.9, and the out_line case of elements.out (0.151 V at tt and 0.159 V at
       slow_hot for 20 ohm of rppd, read from its own ops table).
   * - R5
     - The law's reverse-bias term had the wrong sign, so Vbc = -0.1 V written into it left the CE at
       +0.10 V forward at slow_hot.
     - medium
     - The law adds Vr >= 0, and the tests hold the CE's Vbc read from the operating-point table.
     - Tests size-12.6 (a negative Vr fails) and size-12.17 (the table's Vbc at every corner).
   * - P1
     - The no_cb_resistor fault cannot be caught by mu on this design. With the budget's leads the
       predictor gives least mu_dm 1.0577 at slow_hot with the CB base resistors shorted, 1.0515 with
       the chosen 0.5 ohm, 0.996 with 5 ohm and 0.83 with 20 ohm, because the collector's shunt RC holds
       mu.
     - medium
     - None to the design (DR2). The fault is written, and where it survives it stays open with the
       bench's figures at 0, 0.5, 5 and 20 ohm.
     - tests/faults/no_cb_resistor.patch is a [[fault]] in signoff/cascode135.toml on mu_dm/schematic,
       and signoff reports that no item went from pass to fail. ``make sparam-stab`` gives least mu_dm
       1.0520, 1.0520, 0.9979 and 0.7875 over the five corners for 0, 0.5, 5 and 20 ohm (1.0602,
       1.0543, 1.0018 and 0.8409 at slow_hot, benches/sparam_stab.md), so the fault survives and stands
       in signoff/pending as cascode135:faults:no_cb_resistor.
   * - P2
     - The hv cascode's drain-bulk voltage with vdd off. The bias study read 2.30 V from the cascode xh1c's
       drain to its bulk at vcc at fast_cold and 125 C with vdd at 0 V, against the hv cards' VDB_MAX of
       1.6 V. The bias bench found two more: the cascode's gate diode at 1.81 V with vdd on (sf_res_bcs,
       125 C) and the generator's hv pmos at 1.82 V with vdd off.
     - high
     - The cell is changed. The cascode sits in an nwell of its own on its source; its gate comes from two
       hv pmos diodes, each on its own source, and 100 kohm of rhigh on vcc, which stay on with vdd off;
       10 kohm of rppd and an npn13G2 diode from vcc hold the CB base generator's diodes with vdd off.
       The core current moves by 0.4 % at most and the CB base by 5.9 mV.
     - The vdb_hv rows of the bias bench: 0.905 V with vdd on and 1.393 V with vdd at 0 V at worst
       (``make bias``, benches/bias.md). The study's start-up ramps pass at all 15 points with the
       changed cell (studies/bias_topology).
   * - P3
     - The CE's peak Vce under drive. The CE sits at about 0.95 V at tt; when it turns off in the swing, its
       collector rises toward the CB base less a small Vbe, so its peak can approach BVCEO 1.4 V.
     - medium
     - The pa bench prints the largest Vce of every CE unit over the sweep, with its unit, corner and
       drive, and benches/pa.md records the base impedances that justify each limit. The CE's base sees
       1022 to 1258 ohm at dc through its feed and the bias cell, so the lower BVCEO is the safe limit.
     - The vce_ce row passes on the schematic at the five corners. Its largest figure is 1.3545 V at
       fast_cold and 10 dBm (``signoff sim`` of 2026-12-20), 45 mV under 1.4 V, and the figure moves by
       about 10 mV with ngspice's tolerance (F15).
   * - F12
     - The study's start-up runs took the .nodeset lines of its operating-point runs. On the changed bias
       cell the first point of the ramp then missed dynamic gmin stepping at fast_cold and 27 C, which
       the study counts as a cell that did not start, though true gmin stepping converged and the ramp
       reached the operating point. The same miss had marked the beta multiplier as not starting at
       fast_cold and fs_res_wcs at 27 C. A ramp with uic instead stopped on a time step too small at
       125 C.
     - low
     - The start-up runs take no .nodeset (startup_run in each run's point.inc), and the pattern that
       fails a run on a missed gmin stepping stays.
     - ``make bias-topology``: every ramp of both candidates and the emitted cell within 1 % of its
       operating point (test bias-5.4).
   * - F13
     - The mismatch rows are judged over 40 fixed seeds, a sample of the design's spread. The top cell's
       sigma is 1.238 % over seeds 1 to 400. On the bias cell before the change of P2 it was 1.330 % over
       seeds 1 to 400 and 1.277 % over seeds 4001 to 4400, and the blocks of 40 seeds in 1 to 400 gave
       1.060 to 1.670 %. A change to the cell's devices draws the samples anew: seeds 1 to 40 gave
       1.670 % (mean -/+ 3 sigma -5.20/+4.82 %) before the change, 1.018 % (-2.97/+3.13 %) after it,
       and 1.087 % (-3.18/+3.35 %) with the start-up of F20.
       At a sigma near 1.3 % a 40-seed sigma over 1.5 % comes about one time in ten.
     - medium
     - None in this step. The design's own sigma must come down toward DR11's 1.2 % in the schematic
       closure, so that the rows hold for any draw and not for one; the 40 seeds stay fixed.
     - ``make mc`` (benches/mc.md) gives the 400-seed sigma beside signoff's 40; the rows pass on the
       schematic at seeds 1 to 40, and their extracted items wait in signoff/pending.
   * - F14
     - The bias network settles far slower than any transient can run. A step of 20 uA out of bias_cb or
       bias_ce without drive takes 20 to 280 ns to come within 1 % on the bias nodes, the slowest through
       the hv mirror's gates, and leaves 60 to 98 % of its change to come one window (40 periods) after the
       step. Five of the slowest time constants would be about 40000 periods a point.
     - high
     - Each point starts from the driven mean bias instead (Case 4). A first form with sources beside every
       unit did not converge, as the ballast holds each unit's current and the sources' currents followed
       their guesses with a slope near 0.9; a second with sinks on the bias outputs alone swung between two
       values, and bias_cb's sink follows its guess with a slope near -1. The bench's form takes sinks on the
       bias outputs and the CE bases, a secant step on each and bias_ce's sink net of the base sinks.
     - ``make pa-settle`` (benches/pa_steps.csv) measures the steps. In every point of signoff's sweep the
       pass whose figures count starts within its allowance of what it measures; passes.txt in each run
       folder records the passes.
   * - F15
     - The mean currents under drive are a small part of the RF currents, and ngspice's reltol moves them.
       One 40-period pass at tt and 10 dBm from one operating point (probe runs of 2026-12-20) gave the CE
       base a mean of 1.1556, 1.1491, 1.1412 and 1.1288 V at reltol 1e-3, 1e-4, 1e-5 and 1e-6, the collector
       feed 22.25, 21.88, 21.67 and 21.33 mA, the output 7.423, 7.414, 7.411 and 7.396 dBm and the peak CE
       Vce 1.3133, 1.3161, 1.3208 and 1.3251 V. At 1e-5 a step of a 128th of the period gave the same as a
       64th within 1 mV, at 1e-3 more steps moved the bias further, and 1e-7 stopped on a time step too
       small.
     - medium
     - The bench runs at reltol 1e-5. Against 1e-6 the probe moves the CE base by 12 mV and the peak CE
       Vce by 4 mV; the vce_ce row's margin is several times that. At 1e-4 the passes' mean currents
       wandered by about 1 uA from pass to pass at fast_cold and 4 dBm, and the passes did not settle within
       that run's allowance of 0.2 % and 0.5 uA (signoff sim of 2026-12-20 at 1e-4, stopped). At the end
       of the counted pass the CE bases still relax toward their final mean with the DC blocks' time
       constant of about 15 periods, by up to 1.09 mV between the last two 5-period windows (fast_cold,
       10 dBm), which the bench prints as base_step_mv; pa_bias_steady judges the bias cell's outputs.
     - The probe runs above; the bench's own comparison of pass to pass in passes.txt.
   * - F16
     - The CB base is not a short at dc. The bases of one half see 286 to 370 ohm at dc through the
       stabilising resistor, the tie node and the generator, and 0.58 + j0.29 to 0.93 + j0.37 ohm at 135 GHz,
       while the vce_cb row takes NPN13G2_BVCBO, the short-base condition.
     - medium
     - None to the design. The peaks of Vce come at the RF swing, where the base is bypassed, and the row's
       largest figure, 2.6505 V, lies 1.15 V under BVCBO and 1.25 V over BVCEO. An avalanche current that
       flowed out of the base at dc would meet 286 to 370 ohm, so there the limit lies between BVCEO and
       BVCBO.
     - benches/pa.md records the impedances at the five corners (``make pa``).
   * - F17
     - The balun model loses less than a drawn balun would. Its 1.71 dB at 135 GHz lies 0.13 dB over the
       thesis's efficiency equation for its windings' Q of 10, while the thesis's EM output balun lost 2.5
       dB with its pad and about 4 dB with its shield.
     - low
     - None; the model is stated as a model. The p1db, psat and gain rows, which are stretch rows, read 1 to
       2 dB high against a drawn balun.
     - ``make balun`` (benches/balun.md).
   * - F18
     - ngspice 45 loads its devices in two threads unless a deck sets num_threads, and OMP_NUM_THREADS=1,
       which lib/rumble/ngspice.tcl then set for every run, did not stop it. With ten runs on 8 cores a pa pass
       took 17.9 s against 4.7 s with one thread, for the same waveforms to the last digit.
     - medium
     - Every run of the project is prepared by lib/rumble/ngspice.tcl's prepare, which writes
       set num_threads=1 after the kit's .spiceinit in the run folder: the characterisation, the studies,
       the four benches and the study decks of ``make study-*``, which now run through
       ``bin/rumble-sizer deck``. A new deck gets the setting from the same place.
     - Tests ngspice-7.1 to 7.5 run a deck with a PSP device that prints its own process's thread count
       after an operating point. Through prepare and run, and through ``rumble-sizer deck``, it shows 1
       thread; the same deck with num_threads=2 shows 2, and the check fails on it.
   * - F19
     - CI outgrew its budget on two cores. On main at 9111598 a clean clone ran .ci/run in 17.6 minutes
       of wall time and 70 CPU-minutes on 8 cores, most of it signoff's pa bench at 12 drive points, 11 to
       19 CPU-minutes a corner under CI's load. On 2 cores that is about 40 minutes, and the benches on the
       extraction roughly double it, past the specification's 60 minutes for CI.
     - medium
     - signoff runs a short form of the pa bench, 6 to 8 points of the full sweep's grid chosen as the run
       goes, with passes of 40 periods from predicted sinks (benches/README.md, pa). ``make pa`` keeps the
       31-point sweep and compares the two. Every ngspice run takes one thread (F18). The bench's minutes
       fall from 40 to 10.
     - The short form took 123 to 183 s of cpu time a corner on the schematic against 481 to 947 s for
       the full sweep, and lies within 0.7 mV of Vce, 0.18 % of mean current and 0.006 dB of P1dB of it
       (benches/pa.md, ``make pa`` of 2026-12-20). Test pa-short-5.1 holds the committed comparison to
       the tolerances of the repair and to 5 CPU-minutes a corner. CI in a clean clone took 3 min 41 s of
       wall time and 14.9 CPU-minutes on 8 cores, and 9 min 59 s and 17.0 CPU-minutes on 2 cores (README,
       Run times, runs of 2026-12-20).
   * - F20
     - Supply ramps left 18 of 40 mismatch samples at fast_cold and 2 of 40 at tt in the bandgap's
       second state.
     - high
     - Start-up released by q1's copied current against a sixteenth of the branch.
     - Test startup-5.1; ``make startup``, 600 samples.

Severity is high where the case would let a block be signed off that fails on silicon or in a row,
medium where it costs a redo of a step, and low otherwise.
