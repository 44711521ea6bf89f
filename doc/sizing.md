# Sizing

`rumble-sizer size specs/cascode135.tcl` (or `make size`) sizes the output cell from its spec file
and the unit's characterisation in char/npn13G2.csv. It writes cells/cascode135.size.tcl, which the
netlist, the layout and the benches read. The record is written whole or not at all, and its first
line names its generator. A missing or garbled spec or table, or a record that fails one of its own
checks, ends the command with a message and leaves no file.

The equations are pure procs in lib/rumble/size.tcl. Each proc has a tcltest in tests/size.test with
a hand value written out in the test. The spec reader is lib/rumble/spec.tcl.

## Spec file

A spec file holds only `set KEY VALUE` lines and comments. It is read in a safe interpreter in which
`set` is the only command, so a command substitution, a variable and any other command fail. A
missing, unknown or repeated key, or a value that is not a plain decimal number, fails with the key
and the file in the message.

| key | cascode135 | meaning |
|---|---|---|
| f0_ghz | 135 | operating frequency |
| p1db_dbm, psat_dbm | 5, 8 | output-power targets of the differential output |
| vcc_v, vcc_min_v | 2.5, 2.25 | collector supply and its minimum |
| vdd_v, vdd_min_v | 1.2, 1.08 | thin-oxide supply and its minimum |
| swing_pk_v | 0.9 | allowed peak swing of each collector about vcc |
| jc_fraction | 0.6 | current density as a fraction of the peak-fmax current, at most 1 |
| size_corner, size_temp_c | hbt_typ, 27 | sizing corner, one of the characterised HBT corners |
| ballast_ohm | 195 | emitter ballast of one unit (hbt_unit) |
| sigma_design_pct | 1.2 | design sigma of the half-to-half mismatch |
| mirror_vsat_v | 0.3 | saturation voltage of the device that feeds the HBT mirror |
| band_low_ghz, band_high_ghz | 1, 200 | band of the stability rows |
| mu_dip_low_ghz | 25 | lower edge of the mu dip of the half circuit (rumble-sizer: architecture, section 12) |
| cb_vr_v | 0.05 | reverse bias of the CE's base-collector junction in the CB base's law, at or above 0 |
| ce_feed_ohm, ce_feed_kind | 874, rppd | feed resistor from the HBT mirror to each half's CE bases |
| cb_source_ohm, cb_source_ff | 57, 50 | resistance and capacitance of the CB base bias generator at the tie node, read by the prediction (doc/predict.md) |
| bias_topology, bias_trim | bandgap, 0.9933 | the bias cell's reference, and the factor on one unit's current that centres the core's current on the 15 points of the bias row (studies/bias_topology) |
| emitter_lead_ph, cb_lead_ph, tie_lead_ph, ground_lead_ph | 1, 5, 5, 2 | floorplan estimates of the leads, read by the prediction |
| budget_cb_lead_ph, budget_emitter_lead_ph, budget_tie_lead_ph, budget_ground_lead_ph | 1, 1, 2, 1 | the lead budget that the core's layout must hold (studies/stabilisation) |
| bypass_ff, bypass_ohm, bypass_to, bypass_kind | 2965, 0, pair, rppd | each ballast's bypass cap_cmim, its series resistor (0 for none), and where it goes: ground (across the ballast) or pair (between the paired emitters of the two halves) |
| stab_ohm, stab_kind | 0.5, rsil | stabilising resistor in each half's CB base, above 0 |
| tie_bypass_ff, tie_ohm, tie_kind | 353, 0, rppd | tie-node cap_cmim, above 0, and the resistor in series with it (0 for none) |
| in_damp_ohm, in_damp_ff, in_damp_kind | 0, 0, rppd | resistor and cap_cmim in series from each CE base to ground; both 0 for none |
| out_damp_ohm, out_damp_ff, out_damp_kind | 625, 215, rsil | resistor and cap_cmim in series from each CB collector to ground; both 0 for none |
| in_line_ohm, in_line_ff, in_line_kind | 55.3, 1061, rppd | resistor in series with each CE base, with a cap_cmim across it; 0 ohm for none |
| out_line_ohm, out_line_ff, out_line_kind | 0, 0, rppd | resistor in series with each CB collector, with a cap_cmim across it; 0 ohm for none |

The network keys and ballast_ohm and ce_feed_ohm hold the point that the stabilisation study chose
(studies/stabilisation). Each resistor's kind is one of the kit's rppd, rsil and rhigh, and its value
at a corner follows that kind (doc/predict.md). A damping network's resistor and capacitor are both 0 or
both above 0, an in-line capacitor needs its resistor, and no resistor is below 0.

cb_source_ohm is 286/N ohm for N = 5, the output resistance of a diode stack with a ballast replica at
one unit's density, N units wide (rumble-sizer: architecture, section 3). An ideal 25 ohm cannot be made
under vcc. cb_source_ff is an estimate of the stack's junction and wiring capacitance. Both stand until
the bias cell gives its own impedance.

## CB base bias

The CB base follows the CE's Vbe, so that the CE stays out of quasi-saturation at every corner:

    V(CB base) = Vbe(CE) + I R(ballast) + Vbe(CB) + Vr,  clamped to vcc - 0.15 V

Vr is cb_vr_v, a reverse bias of the CE's base-collector junction, and the clamp leaves the generator
that makes the voltage its 0.15 V under vcc. Where the law is not clamped, the CE sits at Vbc = -Vr and
at Vce = Vbe + Vr. The CB's Vce is vcc less the output in-line resistor's drop less its emitter, and at
the trough of the swing it is that less swing_pk_v. The procs are cb_base_law_v, cb_base_v and
cb_bias_point in lib/rumble/size.tcl.

Vr = 0.05 V is the largest value that leaves the law unclamped at the five corners at their own
temperatures (slow_hot asks 2.069 V of its 2.10 V ceiling). In the predictor it gave the first round's
network 5.76 dB of dm Gmax at slow_hot with the spec's leads, against 5.70 dB at Vr = 0 and 5.78 dB at
0.1 V, where the clamp acts at slow_hot. Note that at the top of the swing, where a unit carries about 3.0 mA,
the characterised Vbe is about 55 mV above its value at 1.51 mA. The CE's base rises and its collector
falls by about that much each, while the bypassed ballast holds its emitter, so the CE passes into
forward bias near the peak with any Vr the clamp allows. The pa bench will show what that costs in
compression.

`make cb-bias` (`bin/rumble-sizer char cb-bias SPEC`) runs the ops deck, char/npn13G2_ops.sp, at the 15
points of the bias row: the five corners of the specification, each at -40, 27 and 125 C. The deck makes
the CB base by the law from its own devices at the unit current and writes the measured terms to
char/cascode135.cb_bias.csv. `make size` reads that table, holds each point's CB base to the law within
0.1 mV, and writes the law's terms at tt, where the clamp acts and where the trough falls under the
model's 0.4 V into the record. The run of 2026-12-20 (`make cb-bias`) gave:

| corner | temp (C) | vcc (V) | Vbe CE (V) | drop (V) | Vbe CB (V) | law (V) | CB base (V) | clamped | Vbc CE (V) | Vce CE (V) | Vce CB (V) | trough (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.5 | 0.9497 | 0.2935 | 0.9470 | 2.2403 | 2.2403 | no | -0.0500 | 0.9997 | 1.2067 | 0.3067 |
| tt | 27 | 2.5 | 0.9019 | 0.2944 | 0.8980 | 2.1444 | 2.1444 | no | -0.0500 | 0.9519 | 1.2536 | 0.3536 |
| tt | 125 | 2.5 | 0.8265 | 0.2975 | 0.8205 | 1.9945 | 1.9945 | no | -0.0500 | 0.8765 | 1.3260 | 0.4260 |
| slow_hot | -40 | 2.25 | 0.9714 | 0.3201 | 0.9674 | 2.3088 | 2.1000 | yes | 0.1588 | 0.8125 | 1.1174 | 0.2174 |
| slow_hot | 27 | 2.25 | 0.9231 | 0.3212 | 0.9204 | 2.2147 | 2.1000 | yes | 0.0647 | 0.8584 | 1.0704 | 0.1704 |
| slow_hot | 125 | 2.25 | 0.8478 | 0.3248 | 0.8461 | 2.0688 | 2.0688 | no | -0.0500 | 0.8978 | 1.0274 | 0.1274 |
| fast_cold | -40 | 2.75 | 0.9323 | 0.2670 | 0.9255 | 2.1748 | 2.1748 | no | -0.0500 | 0.9823 | 1.5007 | 0.6007 |
| fast_cold | 27 | 2.75 | 0.8843 | 0.2676 | 0.8762 | 2.0781 | 2.0781 | no | -0.0500 | 0.9343 | 1.5481 | 0.6481 |
| fast_cold | 125 | 2.75 | 0.8079 | 0.2701 | 0.7975 | 1.9255 | 1.9255 | no | -0.0500 | 0.8579 | 1.6220 | 0.7220 |
| sf_res_bcs | -40 | 2.5 | 0.9497 | 0.2670 | 0.9466 | 2.2134 | 2.2134 | no | -0.0500 | 0.9997 | 1.2333 | 0.3333 |
| sf_res_bcs | 27 | 2.5 | 0.9019 | 0.2676 | 0.8977 | 2.1172 | 2.1172 | no | -0.0500 | 0.9519 | 1.2804 | 0.3804 |
| sf_res_bcs | 125 | 2.5 | 0.8265 | 0.2701 | 0.8201 | 1.9668 | 1.9668 | no | -0.0500 | 0.8765 | 1.3534 | 0.4534 |
| fs_res_wcs | -40 | 2.5 | 0.9497 | 0.3201 | 0.9473 | 2.2672 | 2.2672 | no | -0.0500 | 0.9997 | 1.1802 | 0.2802 |
| fs_res_wcs | 27 | 2.5 | 0.9019 | 0.3212 | 0.8984 | 2.1715 | 2.1715 | no | -0.0500 | 0.9519 | 1.2268 | 0.3268 |
| fs_res_wcs | 125 | 2.5 | 0.8265 | 0.3248 | 0.8209 | 2.0222 | 2.0222 | no | -0.0500 | 0.8765 | 1.2987 | 0.3987 |

The clamp acts at slow_hot at -40 and 27 C, where vcc is 2.25 V, and leaves the CE forward-biased there by
0.159 V and 0.065 V. The bias and pa rows at those two points are stated with that Vbc. The CB's Vce at
the trough of the 0.9 V swing falls under the model's 0.4 V at 10 of the 15 points, and to 0.13 V at
slow_hot at 125 C, where the swing, the CB, the CE and the ballast need about 2.47 V against 2.25 V of
vcc. P1dB and Psat will be lower at those points. They are stretch rows, and the binding rows come first,
so the swing is not cut for them here. The output in-line resistor's drop would come off the trough as
well. The record has none.

## Equations

| proc | equation | source |
|---|---|---|
| class_a_pout_w, class_a_ropt_ohm | Pout = (Vmax - Vmin)(Imax - Imin)/8, Ropt = (Vmax - Vmin)/(Imax - Imin) | thesis, eqs. 1.2 and 1.6 |
| ropt_half_ohm | Ropt = Vpk^2/(2 Pout) for one half | the same, with Imin = 0 |
| unit_count | N = max(ceil(Idc/Iunit), ceil(Imax/3.0 mA), N_mismatch) | model range, DR12 |
| mismatch_sigma_pct | sigma = sqrt(2) 10 % f/sqrt(N), f = (re + Vt/Iunit)/(re + Vt/Iunit + Rb), re = 28.5 ohm | DR1 |
| cb_lead_max_h | L < 1/(w^2 Cbe), least over the band | thesis, eq. 4.3, DR5 |
| cb_base_re_ohm, cb_series_ohm | Re{Zin} = -gm/(Cout1 Cbe w^2), cancelled at the loop's resonance with the lead: R = gm L/(Cbe + Cout1) | thesis, eq. 4.2 |
| ft_added_hz, fmax_added_hz, gain_penalty_db | 1/(2 pi fT) grows by (Re + Rc)Cbc, fmax = sqrt(fT/(8 pi Rb Cbc)), loss = 20 log(fmax/fmax') | thesis, eqs. 4.4 and 4.5 |
| emitter_lead_penalty_db | 10 log(1 + (w Le gm)^2) | gm degenerated by the lead |
| chain_efficiency | E = (L/2)(2^N/(2^N - 1)) Pout/PDC | combiner paper, eq. 1 |
| headroom_v, headroom_ok | supply - Vbe - Iunit Rb - Vsat, at least 0.15 V | DR10 |
| tie_bypass_f | reactance at the dip's lower edge equal to the stabilising resistor | thesis, section 4.4 |
| ballast_bypass_f | corner of ballast and bypass a decade below the dip's lower edge | architecture, section 12 |
| ballast_geometry, resistor_geometry | the unit's ballast 4 um wide, its length on the kit's grid, because the rppd's own mismatch at 2 um added 0.5 % to the halves' sigma (studies/sizing_checks.md); the CE feed and the stabilising resistor drawn by the kit's geometry procs, one bar each | the kit's rppd model (studies/kit_geometry) |

The thesis is Medium Power 135-GHz Power Amplifier, and the combiner paper is A Compact Self-similar
Power Combining Topology, section III.

The unit's gm, Cbe, Cbc and Cout1 are taken from its characterised Y-parameters at the unit current:
gm is Re(Y21) at 1 GHz, Cbe is Im(Y11 + Y12), Cbc is -Im(Y12) and Cout1 is Im(Y22), each over w at
10 GHz. These are terminal figures, so gm already carries the degeneration of re (19 mS a unit against
58 mS for Ic/Vt). Values between two table rows are interpolated linearly in ln(Ic).

## Record

Written by `make size` on 2026-12-20 from specs/cascode135.tcl, the table of `make -j8 char` of
2026-12-19 and the cb bias table of `make cb-bias` of 2026-12-20. The network keys come last, under the
spec's names except ballast_bypass_ff, which holds the spec's bypass_ff. Currents and figures marked "half" are those of one side of the differential cell.

| key | value | meaning |
|---|---|---|
| n_units_half | 5 | units a half; the power, the peak and the mismatch terms all give 5 |
| n_power, n_peak, n_mismatch | 5, 5, 5 | the three terms of the count |
| jc_peak_fmax_ma_um2, jc_ma_um2 | 39.93, 23.96 | Jc at peak fmax and the chosen Jc |
| iunit_ma, vbe_v | 1.5094, 0.8989 | unit current and its Vbe at hbt_typ, 27 C |
| ft_ghz, fmax_ghz | 333.5, 443.2 | the unit at that current |
| pout_half_mw | 3.1548 | half of Psat |
| ropt_half_ohm | 128.38 | optimum load of one half, 256.75 ohm across the differential output |
| idc_need_half_ma | 7.0106 | class-A current at Ropt, whose peak is twice this |
| idc_half_ma, ic_peak_unit_ma | 7.5468, 2.9115 | bias of N units, and a unit's current at the top of the swing |
| pdc_mw, efficiency_pct | 37.73, 16.72 | power of the core's collectors from vcc, without the bias cell, and their efficiency at Psat |
| ballast_ohm, ballast_drop_v | 195, 0.2943 | |
| sigma_pct | 1.199 | predicted mismatch sigma at N |
| gm_half_ms, cbe_half_ff, cbc_half_ff, cout1_half_ff | 93.36, 35.32, 9.110, 19.50 | N units in parallel |
| lead_max_ph, lead_max_at_ghz | 17.930, 200.0 | largest CB base lead, at its worst frequency |
| stab_eq_ohm, stab_resonance_ghz | 30.54, 335.4 | CB base resistor of eq. 4.2 and the resonance it damps |
| tie_bypass_eq_ff, ballast_bypass_eq_ff | 208.5, 326.5 | the equations' tie-node and ballast bypasses |
| ballast_penalty_db | 2.42 | gain lost to the unbypassed ballast by eqs. 4.4 and 4.5 |
| emitter_lead_penalty_db_per_ph | 0.027 | gain lost to 1 pH in a half's emitter |
| headroom_vbe_v, headroom_vbe_in_range | 0.9666, 0 | Vbe at hbt_wcs and -40 C |
| headroom_vcc_v, headroom_vdd_v | 0.6891, -0.4809 | the HBT mirror's headroom from each supply at its minimum |
| ce_feed_replica_ohm | 4370.0 | the resistor that a one-unit reference branch of the mirror carries, at the core's current density, to drop what the CE feed drops: N times the feed, because that unit's base current is 1/N of the half's |
| cb_vr_v | 0.050 | the law's reverse bias, from the spec |
| cb_law_vbe_ce_v, cb_law_drop_v, cb_law_vbe_cb_v | 0.9019, 0.2944, 0.8980 | the law's terms at tt and 27 C, from the cb bias table |
| cb_base_tt_v, cb_vbc_ce_tt_v | 2.1444, -0.0500 | the CB base at tt and the CE's Vbc there |
| cb_vce_tt_v, cb_trough_tt_v | 1.2536, 0.3536 | the CB's Vce at tt, quiescent and at the trough of the swing |
| cb_clamped_points, cb_clamped_at | 2, slow_hot/-40,slow_hot/27 | the points of the bias row where the clamp acts |
| cb_trough_least_v, cb_trough_least_at | 0.1274, slow_hot/125 | the least trough and its point |
| cb_trough_short_points, cb_trough_short_at | 10, and the points | where the trough falls under 0.4 V |
| the network keys | as the spec | the network and each resistor's kind, carried from the spec |
| bias_topology, bias_trim | bandgap, 0.9933 | carried from the spec |
| bias_iref_ma | 1.4992 | current of the HBT mirror's reference unit, one unit's current times the trim |
| bias_branch_ua | 12.4937 | the bandgap's branch current, the reference current over the lv copy (4) and the hv mirror (30) |
| bias_mirror_ratio | 10 | core units that the one reference unit sets, both halves |
| bias_vbe_q1_v | 0.7073 | Vbe of the bandgap's single diode at its PTAT share of the branch, from the unit's lowest characterised current at one ideality |
| bias_r0_ohm, bias_r1_ohm | 13045.2, 84491.2 | the bandgap's resistors: Vt ln 8 over the PTAT share (0.33) and Vbe over the rest |
| bias_rb_ohm | 0.0 | the beta multiplier's resistor, 0 for the bandgap |
| bias_vr_ohm | 33.35 | the CB generator's resistor that drops cb_vr_v at the reference current |

The stabilisation study chose 5 units a half (studies/stabilisation): fewer units make the fixed
leads a smaller share of the devices' impedance. The ballast that holds 1.2 % with 5 units is 195 ohm,
so all three terms of the count now give 5, and the cell draws a third of the current of the 14 units
that a 100 ohm ballast needed. The ballast's 0.29 V drop comes off the CE's Vce and off the mirror's
headroom.

The mirror must hang from vcc. From vdd at 1.08 V the same stack is 0.34 V short, which is the case of
DR10. The Vbe it is held against lies above the model's stated 0.96 V, so that figure is outside the
model's range.

## Limits of the equations

- stab_eq_ohm, tie_bypass_eq_ff and ballast_bypass_eq_ff are the equations' starting values. The
  stabilisation study chose the network with the two-port predictor (studies/stabilisation), and the
  record carries its values from the spec. The resonance that stab_eq_ohm damps lies at 335 GHz,
  where the CE output is no longer a plain capacitance.
- ballast_penalty_db is low. A run of the unit with 195 ohm in the emitter loses 3.91 dB at 135 GHz
  against 2.42 dB from the equations, although eq. 4.4 gives its fT within 1.2 %. This is the listed miss
  checks-4.5 (studies/sizing_checks.md).
- emitter_lead_penalty_db leaves out the base current through the lead and is not checked by a run.
  The comparison with the thesis's 0.6 dB for 1 pH stays open in rumble:proof:emitter_inductance.
- Class A at Psat is the sizing case. P1dB is held by the large-signal bench.
