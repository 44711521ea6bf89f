namespace eval ::rumble::size {
    namespace export dbm_to_w class_a_pout_w class_a_ropt_ohm ropt_half_ohm unit_count \
        thermal_voltage_v mismatch_factor mismatch_sigma_pct units_for_sigma band_hz \
        cb_emitter_re_ohm cb_lead_max_h cb_negative_onset_hz cb_base_re_ohm cb_loop_resonance_hz \
        cb_series_ohm rb_from_fmax_ohm ft_added_hz fmax_added_hz gain_penalty_db \
        emitter_lead_penalty_db chain_efficiency headroom_v headroom_ok tie_bypass_f ballast_bypass_f \
        cb_base_law_v cb_base_v cb_bias_point point_name

    variable pi 3.141592653589793
    variable boltzmann_j_k 1.380649e-23
    variable charge_c 1.602176634e-19
    # the model's stated range a unit, which also keeps under NPN13G2_ICMAX 3.5 mA
    variable peak_unit_a 3.0e-3
    # re of npn13G2 at Nx=1, and the kit's mismatch sigma of each instance's area
    variable re_unit_ohm 28.5
    variable area_sigma_pct 10.0
    variable headroom_min_v 0.15
    # the cb base generator hangs from vcc and needs this much under it
    variable generator_headroom_v 0.15
    # the model's stated range starts at this vce
    variable vce_least_v 0.4

    proc need_positive {name args} {
        foreach value $args {
            if {![string is double -strict $value] || $value <= 0} {
                return -code error "$name: [list $value] is not a positive number"
            }
        }
    }

    proc dbm_to_w {p_dbm} {
        return [expr {1e-3 * pow(10.0, $p_dbm / 10.0)}]
    }

    # class-A output power and optimum load, thesis eqs. 1.2 and 1.6
    proc class_a_pout_w {vmax_v vmin_v imax_a imin_a} {
        return [expr {($vmax_v - $vmin_v) * ($imax_a - $imin_a) / 8.0}]
    }

    proc class_a_ropt_ohm {vmax_v vmin_v imax_a imin_a} {
        if {$imax_a <= $imin_a} {
            return -code error "class_a_ropt_ohm: imax $imax_a A is not above imin $imin_a A"
        }
        return [expr {($vmax_v - $vmin_v) / ($imax_a - $imin_a)}]
    }

    # load of one half for a peak collector swing and the half's power
    proc ropt_half_ohm {vpk_v pout_w} {
        need_positive ropt_half_ohm $vpk_v $pout_w
        return [expr {$vpk_v ** 2 / (2.0 * $pout_w)}]
    }

    # ceiling that forgives the last bits of a quotient such as 12.0/3.0
    proc count_up {ratio} {
        return [expr {int(ceil($ratio * (1.0 - 1e-12)))}]
    }

    # N = max(ceil(Idc/Iunit), ceil(Imax/3.0 mA), N_mismatch)
    proc unit_count {idc_a iunit_a imax_a n_mismatch} {
        variable peak_unit_a
        need_positive unit_count $idc_a $iunit_a $imax_a $n_mismatch
        set n_power [count_up [expr {$idc_a / $iunit_a}]]
        set n_peak [count_up [expr {$imax_a / $peak_unit_a}]]
        set n [expr {max($n_power, $n_peak, $n_mismatch)}]
        return [dict create n $n n_power $n_power n_peak $n_peak n_mismatch $n_mismatch]
    }

    proc thermal_voltage_v {temp_c} {
        variable boltzmann_j_k
        variable charge_c
        return [expr {$boltzmann_j_k * ($temp_c + 273.15) / $charge_c}]
    }

    # share of a unit's area error that reaches its current through the ballast
    proc mismatch_factor {iunit_a rb_ohm temp_c} {
        variable re_unit_ohm
        need_positive mismatch_factor $iunit_a
        set intrinsic [expr {$re_unit_ohm + [thermal_voltage_v $temp_c] / $iunit_a}]
        return [expr {$intrinsic / ($intrinsic + $rb_ohm)}]
    }

    # sigma of 100 (Ia - Ib)/mean between two halves of n units
    proc mismatch_sigma_pct {n iunit_a rb_ohm temp_c} {
        variable area_sigma_pct
        need_positive mismatch_sigma_pct $n
        return [expr {sqrt(2.0) * $area_sigma_pct * [mismatch_factor $iunit_a $rb_ohm $temp_c] / sqrt($n)}]
    }

    proc units_for_sigma {sigma_pct iunit_a rb_ohm temp_c} {
        need_positive units_for_sigma $sigma_pct
        set one [mismatch_sigma_pct 1 $iunit_a $rb_ohm $temp_c]
        return [count_up [expr {($one / $sigma_pct) ** 2}]]
    }

    # log grid from low to high, per_decade points a decade, both ends included
    proc band_hz {low_hz high_hz per_decade} {
        need_positive band_hz $low_hz $high_hz $per_decade
        if {$high_hz < $low_hz} {
            return -code error "band_hz: high $high_hz Hz is below low $low_hz Hz"
        }
        set steps [count_up [expr {$per_decade * log10($high_hz / $low_hz)}]]
        set freqs [list $low_hz]
        for {set k 1} {$k < $steps} {incr k} {
            lappend freqs [expr {$low_hz * pow(10.0, double($k) / $per_decade)}]
        }
        if {$high_hz > $low_hz} {
            lappend freqs $high_hz
        }
        return $freqs
    }

    # real part looking into the CB emitter with lead inductance in the base, thesis eq. 4.3
    proc cb_emitter_re_ohm {gm_s cbe_f lb_h f_hz} {
        variable pi
        set w [expr {2 * $pi * $f_hz}]
        return [expr {(1.0 - $w ** 2 * $cbe_f * $lb_h) * $gm_s / ($gm_s ** 2 + ($w * $cbe_f) ** 2)}]
    }

    # largest base lead that keeps eq. 4.3 positive, least over freqs: {l_h f_hz}
    proc cb_lead_max_h {cbe_f freqs_hz} {
        variable pi
        need_positive cb_lead_max_h $cbe_f
        if {[llength $freqs_hz] == 0} {
            return -code error "cb_lead_max_h: no frequency"
        }
        set worst {}
        foreach f $freqs_hz {
            need_positive cb_lead_max_h $f
            set l [expr {1.0 / ((2 * $pi * $f) ** 2 * $cbe_f)}]
            if {$worst eq "" || $l < [lindex $worst 0]} {
                set worst [list $l $f]
            }
        }
        return $worst
    }

    # frequency above which eq. 4.3 turns negative
    proc cb_negative_onset_hz {cbe_f lb_h} {
        variable pi
        need_positive cb_negative_onset_hz $cbe_f $lb_h
        return [expr {1.0 / (2 * $pi * sqrt($lb_h * $cbe_f))}]
    }

    # real part looking into the CB base over a capacitive CE output, thesis eq. 4.2
    proc cb_base_re_ohm {gm_s cout1_f cbe_f f_hz} {
        variable pi
        need_positive cb_base_re_ohm $cout1_f $cbe_f $f_hz
        return [expr {-$gm_s / ($cout1_f * $cbe_f * (2 * $pi * $f_hz) ** 2)}]
    }

    # the base lead resonates with Cbe and Cout1 in series
    proc cb_loop_resonance_hz {cout1_f cbe_f lb_h} {
        variable pi
        need_positive cb_loop_resonance_hz $cout1_f $cbe_f $lb_h
        set series [expr {$cout1_f * $cbe_f / ($cout1_f + $cbe_f)}]
        return [expr {1.0 / (2 * $pi * sqrt($lb_h * $series))}]
    }

    # series base resistance that cancels eq. 4.2 where the lead resonates
    proc cb_series_ohm {gm_s cout1_f cbe_f lb_h} {
        set f [cb_loop_resonance_hz $cout1_f $cbe_f $lb_h]
        return [expr {-[cb_base_re_ohm $gm_s $cout1_f $cbe_f $f]}]
    }

    # base resistance that eq. 4.5 implies for a device's fT, fmax and Cbc
    proc rb_from_fmax_ohm {ft_hz fmax_hz cbc_f} {
        variable pi
        need_positive rb_from_fmax_ohm $ft_hz $fmax_hz $cbc_f
        return [expr {$ft_hz / (8 * $pi * $fmax_hz ** 2 * $cbc_f)}]
    }

    # fT with added Re, Rc and Cbc, thesis eq. 4.4; series_ohm is kT/qIc + Re + Rc of the device
    proc ft_added_hz {ft_hz cbc_f series_ohm added_re_ohm added_rc_ohm added_cbc_f} {
        variable pi
        need_positive ft_added_hz $ft_hz $cbc_f
        set tau [expr {1.0 / (2 * $pi * $ft_hz)
            + ($added_re_ohm + $added_rc_ohm) * ($cbc_f + $added_cbc_f)
            + $series_ohm * $added_cbc_f}]
        return [expr {1.0 / (2 * $pi * $tau)}]
    }

    # fmax with the new fT, added Rb and added Cbc, thesis eq. 4.5
    proc fmax_added_hz {ft_hz fmax_hz cbc_f ft_new_hz added_rb_ohm added_cbc_f} {
        variable pi
        set rb [rb_from_fmax_ohm $ft_hz $fmax_hz $cbc_f]
        need_positive fmax_added_hz $ft_new_hz
        return [expr {sqrt($ft_new_hz / (8 * $pi * ($rb + $added_rb_ohm) * ($cbc_f + $added_cbc_f)))}]
    }

    # loss of power gain at a fixed frequency, which goes as fmax squared
    proc gain_penalty_db {fmax_hz fmax_new_hz} {
        need_positive gain_penalty_db $fmax_hz $fmax_new_hz
        return [expr {20.0 * log10($fmax_hz / $fmax_new_hz)}]
    }

    # an emitter lead degenerates gm to gm/(1 + jw Le gm); the base current through it is left out
    proc emitter_lead_penalty_db {gm_s le_h f_hz} {
        variable pi
        set x [expr {2 * $pi * $f_hz * $le_h * $gm_s}]
        return [expr {10.0 * log10(1.0 + $x ** 2)}]
    }

    # drain efficiency of a binary chain of cascaded 1:2 stages, combiner paper eq. 1
    proc chain_efficiency {stages loss pout_w pdc_w} {
        need_positive chain_efficiency $stages $loss $pout_w $pdc_w
        set branches [expr {2.0 ** $stages}]
        return [expr {$loss / 2.0 * $branches / ($branches - 1.0) * $pout_w / $pdc_w}]
    }

    # what a supply has left over the mirror's reference stack
    proc headroom_v {supply_v vbe_v ballast_drop_v vsat_v} {
        return [expr {$supply_v - $vbe_v - $ballast_drop_v - $vsat_v}]
    }

    # a nanovolt of slack, so that a sum of rounded drops that lands on 0.15 V passes
    proc headroom_ok {headroom_v} {
        variable headroom_min_v
        return [expr {$headroom_v >= $headroom_min_v - 1e-9}]
    }

    # V(cb base) = Vbe(ce) + I R(ballast) + Vbe(cb) + Vr, with Vr the ce's base-collector reverse bias
    proc cb_base_law_v {vbe_ce_v drop_v vbe_cb_v vr_v} {
        if {![string is double -strict $vr_v] || $vr_v < 0} {
            return -code error "cb_base_law_v: the reverse bias Vr [list $vr_v] V is not a number at or above 0"
        }
        return [expr {$vbe_ce_v + $drop_v + $vbe_cb_v + $vr_v}]
    }

    # the law clamped under vcc for the generator that makes it: {v clamped}
    proc cb_base_v {law_v vcc_v} {
        variable generator_headroom_v
        set top [expr {$vcc_v - $generator_headroom_v}]
        if {$law_v > $top + 1e-9} {
            return [list $top 1]
        }
        return [list $law_v 0]
    }

    # one point of the bias row: the cb base, the ce's Vbc and Vce, and the cb's Vce quiescent and at the
    # trough of the swing, where the output in-line resistor's drop comes off the collector
    proc cb_bias_point {vcc_v vbe_ce_v vbe_cb_v drop_v vr_v swing_pk_v out_drop_v} {
        variable vce_least_v
        set law [cb_base_law_v $vbe_ce_v $drop_v $vbe_cb_v $vr_v]
        lassign [cb_base_v $law $vcc_v] vcb clamped
        set emitter_cb [expr {$vcb - $vbe_cb_v}]
        set vce_cb [expr {$vcc_v - $out_drop_v - $emitter_cb}]
        set trough [expr {$vce_cb - $swing_pk_v}]
        return [dict create law_v $law vcb_v $vcb clamped $clamped \
            vbc_ce_v [expr {$drop_v + $vbe_ce_v - $emitter_cb}] vce_ce_v [expr {$emitter_cb - $drop_v}] \
            vce_cb_v $vce_cb trough_v $trough short [expr {$trough < $vce_least_v - 1e-9}]]
    }

    # a point of the bias row by corner and temperature, as the record names it
    proc point_name {corner temp_c} {
        return $corner/[format %g $temp_c]
    }

    # tie-node cap_cmim whose reactance at f equals the stabilising resistor
    proc tie_bypass_f {r_ohm f_hz} {
        variable pi
        need_positive tie_bypass_f $r_ohm $f_hz
        return [expr {1.0 / (2 * $pi * $f_hz * $r_ohm)}]
    }

    # ballast bypass whose corner lies a decade below the lower edge of the mu dip
    proc ballast_bypass_f {rb_ohm dip_low_hz} {
        variable pi
        need_positive ballast_bypass_f $rb_ohm $dip_low_hz
        return [expr {10.0 / (2 * $pi * $dip_low_hz * $rb_ohm)}]
    }
}

namespace eval ::rumble::size {
    namespace export sweep_of interpolate_ln unit_figures record record_keys format_record bias_points bias_table \
        bias_summary network_keys format_bias_table ops_bias ce_feed_replica_ohm

    # the corner that the headroom is held at: the slowest Vbe, cold
    variable cold_corner hbt_wcs
    variable cold_temp_c -40
    variable grid_per_decade 40

    # keys of the sizing record in the order written, with their formats
    variable record_formats {
        n_units_half %d
        n_power %d
        n_peak %d
        n_mismatch %d
        jc_peak_fmax_ma_um2 %.2f
        jc_ma_um2 %.2f
        iunit_ma %.4f
        vbe_v %.4f
        ft_ghz %.1f
        fmax_ghz %.1f
        pout_half_mw %.4f
        ropt_half_ohm %.2f
        idc_need_half_ma %.4f
        idc_half_ma %.4f
        ic_peak_unit_ma %.4f
        pdc_mw %.2f
        efficiency_pct %.2f
        ballast_ohm %.2f
        ballast_drop_v %.4f
        sigma_pct %.3f
        gm_half_ms %.2f
        cbe_half_ff %.2f
        cbc_half_ff %.3f
        cout1_half_ff %.2f
        lead_max_ph %.3f
        lead_max_at_ghz %.1f
        stab_eq_ohm %.2f
        stab_resonance_ghz %.1f
        tie_bypass_eq_ff %.1f
        ballast_bypass_eq_ff %.1f
        ballast_penalty_db %.2f
        emitter_lead_penalty_db_per_ph %.3f
        headroom_vbe_v %.4f
        headroom_vbe_in_range %d
        headroom_vcc_v %.4f
        headroom_vdd_v %.4f
        ce_feed_replica_ohm %.1f
        cb_vr_v %.3f
        cb_law_vbe_ce_v %.4f
        cb_law_drop_v %.4f
        cb_law_vbe_cb_v %.4f
        cb_base_tt_v %.4f
        cb_vbc_ce_tt_v %.4f
        cb_vce_tt_v %.4f
        cb_trough_tt_v %.4f
        cb_clamped_points %d
        cb_clamped_at %s
        cb_trough_least_v %.4f
        cb_trough_least_at %s
        cb_trough_short_points %d
        cb_trough_short_at %s
    }

    # the bias cell's design values, written after the network keys
    variable bias_formats {
        bias_topology %s
        bias_trim %.4f
        bias_iref_ma %.4f
        bias_branch_ua %.4f
        bias_mirror_ratio %d
        bias_vbe_q1_v %.4f
        bias_r0_ohm %.1f
        bias_r1_ohm %.1f
        bias_rb_ohm %.1f
        bias_vr_ohm %.2f
    }

    # the network keys that the record carries from the spec, with their formats
    variable network_formats {
        ballast_bypass_ff %.1f
        bypass_ohm %.2f
        bypass_to %s
        bypass_kind %s
        stab_ohm %.2f
        stab_kind %s
        tie_bypass_ff %.1f
        tie_ohm %.2f
        tie_kind %s
        ce_feed_ohm %.2f
        ce_feed_kind %s
        in_damp_ohm %.2f
        in_damp_ff %.1f
        in_damp_kind %s
        out_damp_ohm %.2f
        out_damp_ff %.1f
        out_damp_kind %s
        in_line_ohm %.2f
        in_line_ff %.1f
        in_line_kind %s
        out_line_ohm %.2f
        out_line_ff %.1f
        out_line_kind %s
    }

    # the five corners of the specification, each at these temperatures, make the bias row
    variable bias_temps_c {-40 27 125}

    proc record_keys {} {
        variable record_formats
        variable network_formats
        variable bias_formats
        return [concat [dict keys $record_formats] [dict keys $network_formats] [dict keys $bias_formats]]
    }

    proc network_keys {} {
        variable network_formats
        return [dict keys $network_formats]
    }

    # {corner temp_c} of each point of the bias row
    proc bias_points {} {
        variable bias_temps_c
        set points {}
        foreach corner [dict keys $::rumble::char::cell_corners] {
            foreach temp_c $bias_temps_c {
                lappend points [list $corner $temp_c]
            }
        }
        return $points
    }

    # the law at each point of the bias row from the measured rows, each row holding the point's vcc, the
    # devices' Vbe, the ballast drop, the output drop and the cb base that the deck's generator made; a
    # point missing, or a deck whose cb base is not the law's, fails
    proc bias_table {rows vr_v swing_pk_v} {
        set table {}
        foreach point [bias_points] {
            lassign $point corner temp_c
            set found [lmap row $rows {expr {[dict get $row corner] eq $corner && [dict get $row temp_c] == $temp_c ? $row : [continue]}}]
            if {[llength $found] != 1} {
                return -code error "the cb bias table holds [llength $found] rows for $corner at $temp_c C, not 1"
            }
            set row [lindex $found 0]
            set at [cb_bias_point [dict get $row vcc_v] [dict get $row vbe_ce_v] [dict get $row vbe_cb_v] \
                [dict get $row drop_v] $vr_v $swing_pk_v [dict get $row out_drop_v]]
            if {abs([dict get $row vcb_v] - [dict get $at vcb_v]) > 1e-4} {
                return -code error "the cb bias table gives the cb base [dict get $row vcb_v] V at $corner and $temp_c C, not the law's [format %.6f [dict get $at vcb_v]] V"
            }
            lappend table [dict merge [dict create corner $corner temp_c $temp_c vcc_v [dict get $row vcc_v] \
                vbe_ce_v [dict get $row vbe_ce_v] vbe_cb_v [dict get $row vbe_cb_v] drop_v [dict get $row drop_v] \
                out_drop_v [dict get $row out_drop_v]] $at]
        }
        return $table
    }

    # where the clamp acts, the least trough with its point (the first where equal), and where the
    # trough falls under the model's range
    proc bias_summary {table} {
        set clamped {}
        set short {}
        set least {}
        foreach point $table {
            set name [point_name [dict get $point corner] [dict get $point temp_c]]
            if {[dict get $point clamped]} {
                lappend clamped $name
            }
            if {[dict get $point short]} {
                lappend short $name
            }
            if {[llength $least] == 0 || [dict get $point trough_v] < [lindex $least 0]} {
                set least [list [dict get $point trough_v] $name]
            }
        }
        if {[llength $least] == 0} {
            return -code error "bias_summary: no point"
        }
        return [dict create cb_clamped_points [llength $clamped] cb_clamped_at [names_or_none $clamped] \
            cb_trough_least_v [lindex $least 0] cb_trough_least_at [lindex $least 1] \
            cb_trough_short_points [llength $short] cb_trough_short_at [names_or_none $short]]
    }

    # markdown of the bias row's table
    proc format_bias_table {table} {
        set lines [list "| corner | temp (C) | vcc (V) | Vbe ce (V) | drop (V) | Vbe cb (V) | law (V) | cb base (V) | clamped | Vbc ce (V) | Vce ce (V) | Vce cb (V) | trough (V) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        foreach point $table {
            set cells [list [dict get $point corner] [dict get $point temp_c] [dict get $point vcc_v]]
            foreach key {vbe_ce_v drop_v vbe_cb_v law_v vcb_v} {
                lappend cells [format %.4f [dict get $point $key]]
            }
            lappend cells [expr {[dict get $point clamped] ? "yes" : "no"}]
            foreach key {vbc_ce_v vce_ce_v vce_cb_v trough_v} {
                lappend cells [format %.4f [dict get $point $key]]
            }
            if {[dict get $point short]} {
                lset cells end "[lindex $cells end], under 0.4"
            }
            lappend lines "| [join $cells { | }] |"
        }
        return [join $lines \n]
    }

    proc names_or_none {names} {
        if {[llength $names] == 0} {
            return none
        }
        return [join $names ,]
    }

    # rows of one sweep in rising current
    proc sweep_of {rows corner temp_c nx} {
        set sweep {}
        foreach row $rows {
            if {[dict get $row corner] eq $corner && [dict get $row temp_c] == $temp_c && [dict get $row nx] == $nx} {
                lappend sweep $row
            }
        }
        if {[llength $sweep] < 2} {
            return -code error "the table holds [llength $sweep] rows for $corner at $temp_c C with nx $nx, not a sweep"
        }
        return [lsort -real -command {apply {{a b} {
            expr {[dict get $a ic_ma] < [dict get $b ic_ma] ? -1 : [dict get $a ic_ma] > [dict get $b ic_ma]}
        }}} $sweep]
    }

    # linear in ln(x) between the two points that bracket x
    proc interpolate_ln {x xs ys} {
        if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
            return -code error "interpolate_ln: [llength $xs] points against [llength $ys] values"
        }
        for {set k 1} {$k < [llength $xs]} {incr k} {
            set x0 [lindex $xs $k-1]
            set x1 [lindex $xs $k]
            if {$x1 <= $x0} {
                return -code error "interpolate_ln: points do not rise at $x0, $x1"
            }
            if {$x >= $x0 && $x <= $x1} {
                set t [expr {log($x / $x0) / log($x1 / $x0)}]
                set y0 [lindex $ys $k-1]
                return [expr {$y0 + $t * ([lindex $ys $k] - $y0)}]
            }
        }
        return -code error "interpolate_ln: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }

    # one device's figures at a collector current, from its sweep (SI units)
    proc unit_figures {sweep ic_ma} {
        variable pi
        set w10 [expr {2 * $pi * 10e9}]
        set currents {}
        foreach row $sweep {
            lappend currents [dict get $row ic_ma]
        }
        set at {}
        foreach column {vbe_v ft_ghz fmax_ghz y21_re_ms_1ghz y11_im_ms_10ghz y12_im_ms_10ghz y22_im_ms_10ghz} {
            set values {}
            foreach row $sweep {
                lappend values [dict get $row $column]
            }
            dict set at $column [interpolate_ln $ic_ma $currents $values]
        }
        return [dict create \
            vbe_v [dict get $at vbe_v] \
            ft_hz [expr {[dict get $at ft_ghz] * 1e9}] \
            fmax_hz [expr {[dict get $at fmax_ghz] * 1e9}] \
            gm_s [expr {[dict get $at y21_re_ms_1ghz] * 1e-3}] \
            cbe_f [expr {([dict get $at y11_im_ms_10ghz] + [dict get $at y12_im_ms_10ghz]) * 1e-3 / $w10}] \
            cbc_f [expr {-[dict get $at y12_im_ms_10ghz] * 1e-3 / $w10}] \
            cout1_f [expr {[dict get $at y22_im_ms_10ghz] * 1e-3 / $w10}]]
    }

    # the unit's ballast: 2 um wide, one bar, its length on the kit's grid
    # 4 um wide, because the rppd's own mismatch at 2 um added 0.5 % to the halves' sigma
    proc ballast_geometry {kit r_ohm} {
        set w 4.0
        return [list $w [::rumble::kit::on_grid [::rumble::kit::rppd_body_um $kit $r_ohm $w] [dict get $kit grid_um]]]
    }

    # the cb base generator's terms at a corner and temperature for the ops deck: the reverse bias, the
    # ceiling under vcc and the drop of the output in-line resistor at the half's current
    proc ops_bias {kit spec record corner temp_c} {
        variable generator_headroom_v
        set at [::rumble::char::cell_corner $corner]
        set r [dict get $record out_line_ohm]
        set drop 0.0
        if {$r > 0} {
            set drop [expr {[dict get $record idc_half_ma] * 1e-3 \
                * [::rumble::kit::corner_ohm $kit [dict get $record out_line_kind] $r [dict get $at res] $temp_c]}]
        }
        return [dict create vr [dict get $spec cb_vr_v] vclamp [expr {[dict get $at vcc_v] - $generator_headroom_v}] vout_drop $drop]
    }

    # the sizing record of one cell from its spec, the unit's characterisation and the measured bias row
    # (SI inside); without bias rows the record stops short of the cb base keys, as the run that measures
    # the bias row needs it
    proc record {spec rows {bias_rows {}}} {
        variable network_formats
        variable cold_corner
        variable cold_temp_c
        variable grid_per_decade
        variable peak_unit_a
        set corner [dict get $spec size_corner]
        set temp_c [dict get $spec size_temp_c]
        set ballast [dict get $spec ballast_ohm]

        # current density
        set sweep [sweep_of $rows $corner $temp_c 1]
        set fmaxes {}
        foreach row $sweep {
            lappend fmaxes [dict get $row fmax_ghz]
        }
        set peak [lindex $sweep [::rumble::char::peak_index $fmaxes]]
        set iunit_ma [expr {[dict get $spec jc_fraction] * [dict get $peak ic_ma]}]
        set iunit [expr {$iunit_ma * 1e-3}]
        set unit [unit_figures $sweep $iunit_ma]
        if {![::rumble::char::in_model_range $iunit_ma 1 [dict get $unit vbe_v]]} {
            return -code error "the unit at $iunit_ma mA ($corner, $temp_c C) has vbe [format %.4f [dict get $unit vbe_v]] V, outside the model's stated range"
        }

        # load and unit count
        set pout_half [expr {[dbm_to_w [dict get $spec psat_dbm]] / 2.0}]
        set vpk [dict get $spec swing_pk_v]
        set ropt [ropt_half_ohm $vpk $pout_half]
        set ipk [expr {$vpk / $ropt}]
        set n_mismatch [units_for_sigma [dict get $spec sigma_design_pct] $iunit $ballast $temp_c]
        set count [unit_count $ipk $iunit [expr {2.0 * $ipk}] $n_mismatch]
        set n [dict get $count n]
        set idc_half [expr {$n * $iunit}]
        set peak_unit [expr {$iunit + $ipk / $n}]
        if {$peak_unit > $peak_unit_a * (1.0 + 1e-12)} {
            return -code error "[format %.3f [expr {$peak_unit * 1e3}]] mA a unit at the top of the swing is past [expr {$peak_unit_a * 1e3}] mA with $n units a half"
        }

        # cascode base
        set gm [expr {$n * [dict get $unit gm_s]}]
        set cbe [expr {$n * [dict get $unit cbe_f]}]
        set cbc [expr {$n * [dict get $unit cbc_f]}]
        set cout1 [expr {$n * [dict get $unit cout1_f]}]
        set band [band_hz [expr {[dict get $spec band_low_ghz] * 1e9}] [expr {[dict get $spec band_high_ghz] * 1e9}] $grid_per_decade]
        lassign [cb_lead_max_h $cbe $band] lead lead_f
        set stab [cb_series_ohm $gm $cout1 $cbe $lead]
        set dip [expr {[dict get $spec mu_dip_low_ghz] * 1e9}]

        # gain the ballast and an emitter lead cost
        set ft [dict get $unit ft_hz]
        set fmax [dict get $unit fmax_hz]
        set ft_ballast [ft_added_hz $ft [dict get $unit cbc_f] 0 $ballast 0 0]
        set fmax_ballast [fmax_added_hz $ft $fmax [dict get $unit cbc_f] $ft_ballast 0 0]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]

        # mirror headroom, cold and slow
        set cold [unit_figures [sweep_of $rows $cold_corner $cold_temp_c 1] $iunit_ma]
        set vbe_cold [dict get $cold vbe_v]
        set drop [expr {$iunit * $ballast}]
        set vsat [dict get $spec mirror_vsat_v]
        set headroom_vcc [headroom_v [dict get $spec vcc_min_v] $vbe_cold $drop $vsat]
        set headroom_vdd [headroom_v [dict get $spec vdd_min_v] $vbe_cold $drop $vsat]
        if {![headroom_ok $headroom_vcc]} {
            return -code error "the mirror from vcc has [format %.3f $headroom_vcc] V of headroom at $cold_corner and $cold_temp_c C, under 0.15 V"
        }

        set pdc [expr {[dict get $spec vcc_v] * 2.0 * $idc_half}]
        set result [dict create \
            n_units_half $n \
            n_power [dict get $count n_power] \
            n_peak [dict get $count n_peak] \
            n_mismatch $n_mismatch \
            jc_peak_fmax_ma_um2 [dict get $peak jc_ma_um2] \
            jc_ma_um2 [::rumble::char::jc_ma_um2 $iunit_ma 1] \
            iunit_ma $iunit_ma \
            vbe_v [dict get $unit vbe_v] \
            ft_ghz [expr {$ft / 1e9}] \
            fmax_ghz [expr {$fmax / 1e9}] \
            pout_half_mw [expr {$pout_half * 1e3}] \
            ropt_half_ohm $ropt \
            idc_need_half_ma [expr {$ipk * 1e3}] \
            idc_half_ma [expr {$idc_half * 1e3}] \
            ic_peak_unit_ma [expr {$peak_unit * 1e3}] \
            pdc_mw [expr {$pdc * 1e3}] \
            efficiency_pct [expr {100.0 * 2.0 * $pout_half / $pdc}] \
            ballast_ohm $ballast \
            ballast_drop_v $drop \
            sigma_pct [mismatch_sigma_pct $n $iunit $ballast $temp_c] \
            gm_half_ms [expr {$gm * 1e3}] \
            cbe_half_ff [expr {$cbe * 1e15}] \
            cbc_half_ff [expr {$cbc * 1e15}] \
            cout1_half_ff [expr {$cout1 * 1e15}] \
            lead_max_ph [expr {$lead * 1e12}] \
            lead_max_at_ghz [expr {$lead_f / 1e9}] \
            stab_eq_ohm $stab \
            stab_resonance_ghz [expr {[cb_loop_resonance_hz $cout1 $cbe $lead] / 1e9}] \
            tie_bypass_eq_ff [expr {[tie_bypass_f $stab $dip] * 1e15}] \
            ballast_bypass_eq_ff [expr {[ballast_bypass_f $ballast $dip] * 1e15}] \
            ballast_penalty_db [gain_penalty_db $fmax $fmax_ballast] \
            emitter_lead_penalty_db_per_ph [emitter_lead_penalty_db $gm 1e-12 $f0] \
            headroom_vbe_v $vbe_cold \
            headroom_vbe_in_range [::rumble::char::in_model_range $iunit_ma 1 $vbe_cold] \
            headroom_vcc_v $headroom_vcc \
            headroom_vdd_v $headroom_vdd \
            ce_feed_replica_ohm [ce_feed_replica_ohm $n [dict get $spec ce_feed_ohm]] \
            cb_vr_v [dict get $spec cb_vr_v]]
        foreach key [dict keys $network_formats] {
            dict set result $key [dict get $spec [expr {$key eq "ballast_bypass_ff" ? "bypass_ff" : $key}]]
        }
        set result [dict merge $result [bias_cell_keys $result $spec $rows]]
        if {[llength $bias_rows] == 0} {
            return $result
        }

        # cb base by its law at the bias row's points
        set table [bias_table $bias_rows [dict get $spec cb_vr_v] $vpk]
        set tt [lindex $table [lsearch -exact [bias_points] [list tt 27]]]
        foreach {key name} {cb_law_vbe_ce_v vbe_ce_v cb_law_drop_v drop_v cb_law_vbe_cb_v vbe_cb_v cb_base_tt_v vcb_v
            cb_vbc_ce_tt_v vbc_ce_v cb_vce_tt_v vce_cb_v cb_trough_tt_v trough_v} {
            dict set result $key [dict get $tt $name]
        }
        return [dict merge $result [bias_summary $table]]
    }

    # the bias cell's values of the spec's topology and trim
    proc bias_cell_keys {record spec rows} {
        set design [::rumble::bias::design $record [dict get $spec bias_topology] [dict get $spec bias_trim] \
            {*}[::rumble::bias::diode_reference $rows]]
        set keys [dict create bias_topology [dict get $spec bias_topology] bias_trim [dict get $spec bias_trim] \
            bias_iref_ma [expr {[dict get $design iref_a] * 1e3}] bias_branch_ua [expr {[dict get $design branch_a] * 1e6}] \
            bias_mirror_ratio [dict get $design mirror_ratio] bias_vbe_q1_v 0.0 bias_r0_ohm 0.0 bias_r1_ohm 0.0 bias_rb_ohm 0.0 \
            bias_vr_ohm [dict get $design vr_ohm]]
        foreach {key name} {bias_vbe_q1_v vbe_q1_v bias_r0_ohm r0_ohm bias_r1_ohm r1_ohm bias_rb_ohm rb_ohm} {
            if {[dict exists $design $name]} {
                dict set keys $key [dict get $design $name]
            }
        }
        return $keys
    }

    # the resistor in a one-unit reference branch of the mirror, at the core's current density, that drops
    # what the ce feed drops with the half's base current: that unit's base current is 1/n of the half's
    proc ce_feed_replica_ohm {n feed_ohm} {
        if {![string is integer -strict $n] || $n < 1} {
            return -code error "unit count [list $n] is not a whole number of at least 1"
        }
        return [expr {$n * double($feed_ohm)}]
    }

    # the record as a file of set lines
    proc format_record {record generator} {
        variable record_formats
        variable network_formats
        variable bias_formats
        set lines [list "# $generator"]
        dict for {key format} [dict merge $record_formats $network_formats $bias_formats] {
            if {![dict exists $record $key]} {
                return -code error "format_record: the record has no $key"
            }
            set value [dict get $record $key]
            if {$format eq "%d"} {
                if {![string is integer -strict $value]} {
                    return -code error "format_record: $key = [list $value] is not a whole number"
                }
            }
            if {$format eq "%s"} {
                lappend lines "set $key $value"
                continue
            }
            lappend lines "set $key [format $format $value]"
        }
        return "[join $lines \n]\n"
    }
}
