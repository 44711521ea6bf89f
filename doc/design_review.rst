Design review table
===================

This table holds every finding against cascode135 and its flow. DR1 to DR13 are the findings of the
design review of the plan, and cases 1 to 5 were found in a second review by reading the plan. Rows
F1 on were found while building. Each
row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Where that test or run is not built yet, the row names the open item in signoff/pending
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
       (lib/rumble/size.tcl) holds these values in tests size-3.2 and size-3.3, and ``make mc-unit``, a
       40-seed Monte Carlo of the sized 5 units a half with the 195 ohm ballast, meets it within 0.9 %
       (studies/sizing_checks.md, tests checks-4.1 and checks-5.1). The signoff mc bench is not built yet
       (rumble:bench:mc).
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
     - The stabilisation study (studies/stabilisation) keeps one rppd in each half's CB base and finds
       that the clean design does not want it: at 5 units the searches with damping put it at or near
       its 1 ohm floor, because a resistor there makes the CE's load inductive and lowers mu, while the
       searches without damping use 1.2-7 ohm and stay unstable. The no_cb_resistor fault will
       therefore stay a listed miss unless the lead study changes this. The emitted core
       (cells/cascode135_core.spice) puts the CB bases of each half through their own rppd to the tie
       node, which carries the cap_cmim bypass to the rail (tests netlist-1.2, netlist-2.3 and
       netlist-2.5), and ``make core-netlist-check`` runs it in both modes at tt and slow_hot within the
       predictor's tolerances (studies/core_netlist, test netlist-7.1). Not built yet:
       rumble:cell:cascode135_core, rumble:fault:no_cb_resistor and rumble:fault:one_unit_fewer.
   * - DR3
     - Gmax and mu were judged on an extraction with no inductance and no HBT wire resistance. 5 pH of CB
       base lead can oscillate and 1 pH of emitter lead costs 0.6 dB, yet the rows would pass.
     - high
     - The sparam bench inserts each lead's estimated L and R from the drawn geometry into the extracted
       netlist before the 4-port run, and prints the Gmax of the bare extraction beside it. The core is
       extracted with parasitics "rc".
     - The stabilisation study judges every candidate at the CB base lead of 0, 2 and 5 pH and the
       emitter return of 0.5 and 1 pH, with the spec's shared tie branch and ground return, in both
       modes (studies/stabilisation, test stabilise-2.1). Not built yet: rumble:bench:sparam and
       rumble:study:leads (one lead against a hand strip-inductance value, and tests with a missing net
       and a garbled netlist line).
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
       runs of the whole cell at tt and slow_hot within 0.12 dB of Gmax, 0.002 of least mu at the same
       grid point and 0.001 dB of the drop for 1 pH of emitter lead (test predict-7.1), and the
       stabilisation study's half decks meet it within 0.19 dB and 0.003 at three corners, six lead
       cases and three points (test stabilise-10.1). A prediction costs 1/4.1 of a ngspice run of the
       half circuit, not under a tenth (listed miss predict-7.3). The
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
     - 12 drive points in signoff and 31 in ``make pa``. Only ports, collectors and emitters are saved.
       One point is timed at N = 8, 16 and 32 before N is fixed, and the bench's time-out is set from it.
     - Not built yet: rumble:bench:pa (the measured times in the benches step's report).
   * - DR7
     - With ideal uF and uH bias tees the bias time constant is 1 ms, so 40 periods at 135 GHz see a frozen
       bias. The thermal node's 5 ns cannot settle in 0.3 ns either.
     - high
     - No uF or uH part in the pa bench. Bias comes through the block's own network and the balun centre
       taps, the thermal node is held at its quiescent temperature (stated in the datasheet), and the
       binding row pa_settled limits the change between periods 31-35 and 36-40 to 0.05 dB.
     - Not built yet: rumble:bench:pa and cascode135:spec:pa_settled. Case 4 tightens this fix.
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
       -40 C, now characterised, the record gives 0.83 V from vcc and -0.34 V from vdd (doc/sizing.md).
       Not built yet: rumble:cell:cascode135_bias and rumble:bench:bias. Case 3 adds device ratings.
   * - DR11
     - Gmax at slow_hot had no budget. The half circuit gives 10.5 dB at slow_hot with no ballast and 7.6 dB
       with 100 ohm a unit, and stabilising networks cost more, so the gmax row would fail after layout
       and extraction.
     - medium
     - The cell is settled on the schematic at slow_hot first: Gmax >= 9 dB and mu >= 1.05 with the
       estimated leads, and sigma <= 1.2 %, before its layout is finished. A row still missed after three
       recorded attempts stays open with its best figure.
     - The stabilisation study (studies/stabilisation) searched the cell's elements in three recorded
       attempts, judging Gmax at slow_hot and mu at slow_hot, tt and fast_cold at every lead case. The
       targets are out of reach: the chosen point holds mu 1.05 in both modes everywhere but gives
       4.50 dB at slow_hot (4.42 dB in ngspice), and no searched point reaches 7 dB with mu above 1.
       sigma is 1.199 % by the proc and 1.188 % over 40 seeds. The row stays open in
       rumble:study:stabilisation with these figures. The netlist emitter writes the chosen point
       from the record alone, and the emitted core gives the predictor's figures without leads within
       0.10 dB and 0.0016 of mu at tt and slow_hot, with each half's current within 1.1 % of the
       record's (``make core-netlist-check``, studies/core_netlist, test netlist-7.1).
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
     - Not built yet: rumble:bench:sparam, whose row states the rule.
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
       ballast and 5 units a half (studies/stabilisation); the gain stays short, so the case stays open
       in rumble:study:stabilisation, and the core in rumble:cell:cascode135_core.
   * - Case 3
     - A thin-oxide device whose drain reaches toward vcc, or an HBT helper fed from vcc, can exceed its
       rating while no row looks at it, because the models do not break down.
     - high
     - Every thin-oxide drain in the bias cell is shielded from vcc by a thick-oxide or HBT cascode. The
       bias bench holds every bias device's terminal voltages to its rating at all corners and with vdd at
       0 V.
     - Not built yet: rumble:cell:cascode135_bias and rumble:bench:bias, whose rows state the rule.
   * - Case 4
     - With a 1 ns bias time constant the two settle windows, 37 ps apart, differ by exp(-0.241) -
       exp(-0.278) = 0.03 dB of a 1 dB shift. pa_settled passes while about 0.74 dB is still to come, and
       the stress rows are read near the quiescent bias.
     - high
     - Each drive point runs for five of the slowest bias time constants, or starts from the driven mean
       bias, and mean Ic and the bias nodes must be steady as well as the output power.
     - Not built yet: rumble:bench:pa, whose row states the rule.
   * - Case 5
     - With parasitics "rc" the extracted netlist already holds the leads' wire resistance, so adding the
       estimated R again doubles the damping that mu relies on.
     - high
     - On a netlist extracted with resistance the sparam bench inserts only the leads' inductance. Their
       resistance is inserted only on schematic or capacitance-only netlists.
     - Not built yet: rumble:bench:sparam, whose row states the rule.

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
     - Tests predict-6.5 to predict-6.7, and the confirmation of studies/stabilisation (test
       stabilise-10.1).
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

Severity is high where the case would let a block be signed off that fails on silicon or in a row,
medium where it costs a redo of a step, and low otherwise.
