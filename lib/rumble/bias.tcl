package require csv

namespace eval ::rumble::bias {
    namespace export candidates vbe_at_v mirror_ratio reference_current_a branch_current_a banba_ohm betamult_ohm vr_ohm \
        design values_text centre_trim error_pct worst_pick point_row deck_rows summary choose hand_branch_a jobs parse_job \
        point_text figures_control startup_control diode_reference read_trims run_job result_text read_result read_results \
        results_csv format_rows report

    variable candidates {bandgap betamult}

    # output of the reference: the lv pmos copy, then the hv pmos mirror into the vcc side
    variable k_pmos 4
    variable k_hv 30

    # bandgap: q2 is this many q1 units, and this share of the branch is the ptat current
    variable ptat_area 8
    variable ptat_fraction 0.33

    # beta multiplier: m2 is this many m1, each m1 w/l; kp is a square-law estimate that the trim takes up
    variable betamult_area 4
    variable betamult_w_over_l 5.0
    variable betamult_kp_a_v2 350e-6

    # source resistors of the lv nmos mirror
    variable degen_ohm 2000.0

    # The hv cascode's gate comes from two hv pmos diodes on vcc and a resistor, which stay on with vdd at 0 V,
    # and a pull-up of a resistor and a diode into the cb generator's diodes holds its node; both keep every hv
    # drain within VDB_MAX of its bulk then. The diode keeps the pull-up's current small while the cell runs.
    variable cascode_bias_ohm 100000.0
    variable pullup_ohm 10000.0

    proc candidates {} {
        variable candidates
        return $candidates
    }

    # a diode's vbe at i from a known point, one ideality
    proc vbe_at_v {vbe_ref_v i_ref_a i_a temp_c} {
        if {$i_a <= 0 || $i_ref_a <= 0} {
            return -code error "vbe_at_v: currents $i_ref_a A and $i_a A must be above 0"
        }
        return [expr {$vbe_ref_v - [::rumble::size::thermal_voltage_v $temp_c] * log($i_ref_a / $i_a)}]
    }

    # core units that each reference unit of the hbt mirror feeds, both halves
    proc mirror_ratio {n} {
        if {![string is integer -strict $n] || $n < 1} {
            return -code error "unit count [list $n] is not a whole number of at least 1"
        }
        return [expr {2 * $n}]
    }

    # the hbt mirror's reference current: one unit's current, centred on the fifteen points by the trim
    proc reference_current_a {iunit_a trim} {
        if {$trim <= 0.5 || $trim >= 2.0} {
            return -code error "bias trim [list $trim] is outside 0.5 to 2"
        }
        return [expr {$iunit_a * $trim}]
    }

    proc branch_current_a {iref_a} {
        variable k_pmos
        variable k_hv
        return [expr {$iref_a / ($k_pmos * $k_hv)}]
    }

    # current-mode bandgap: I = vbe(q1)/r1 + vt ln(area)/r0, q1 carrying the ptat share
    proc banba_ohm {branch_a vbe_v temp_c} {
        variable ptat_area
        variable ptat_fraction
        set ptat [expr {$ptat_fraction * $branch_a}]
        set ctat [expr {$branch_a - $ptat}]
        return [dict create r0_ohm [expr {[::rumble::size::thermal_voltage_v $temp_c] * log($ptat_area) / $ptat}] r1_ohm [expr {$vbe_v / $ctat}]]
    }

    # beta multiplier in square law: I = 2 / (kp w/l r^2) (1 - 1/sqrt(area))^2
    proc betamult_ohm {branch_a} {
        variable betamult_area
        variable betamult_w_over_l
        variable betamult_kp_a_v2
        return [expr {sqrt(2.0 / ($betamult_kp_a_v2 * $betamult_w_over_l * $branch_a)) * (1.0 - 1.0 / sqrt($betamult_area))}]
    }

    # the cb generator's resistor that drops the stated reverse bias at the stack's current
    proc vr_ohm {vr_v iref_a} {
        if {$vr_v < 0} {
            return -code error "the reverse bias Vr [list $vr_v] V is under 0"
        }
        return [expr {$vr_v / $iref_a}]
    }

    # design values of one candidate from the record, the diode's reference point and the trim
    proc design {record candidate trim vbe_ref_v i_ref_a} {
        variable candidates
        if {$candidate ni $candidates} {
            return -code error "unknown bias candidate [list $candidate] (one of [join $candidates {, }])"
        }
        set iref [reference_current_a [expr {[dict get $record iunit_ma] * 1e-3}] $trim]
        set branch [branch_current_a $iref]
        set values [dict create candidate $candidate trim $trim iref_a $iref branch_a $branch \
            mirror_ratio [mirror_ratio [dict get $record n_units_half]] \
            replica_ohm [dict get $record ce_feed_replica_ohm] vr_ohm [vr_ohm [dict get $record cb_vr_v] $iref]]
        if {$candidate eq "bandgap"} {
            variable ptat_fraction
            set vbe [vbe_at_v $vbe_ref_v $i_ref_a [expr {$ptat_fraction * $branch}] 27]
            return [dict merge $values [dict create vbe_q1_v $vbe] [banba_ohm $branch $vbe 27]]
        }
        return [dict merge $values [dict create rb_ohm [betamult_ohm $branch]]]
    }

    # the values include of a candidate deck
    proc values_text {kit values ballast generator} {
        variable k_pmos
        variable k_hv
        variable degen_ohm
        variable cascode_bias_ohm
        variable pullup_ohm
        lassign $ballast ball_w ball_l
        set lines [list "* $generator" ".param k_pmos=$k_pmos k_hv=$k_hv"]
        if {[dict get $values candidate] eq "bandgap"} {
            lappend lines [::rumble::netlist::rppd_line $kit xr1a na 0 0 [dict get $values r1_ohm]] \
                [::rumble::netlist::rppd_line $kit xr1b nb 0 0 [dict get $values r1_ohm]] \
                [::rumble::netlist::rppd_line $kit xr0 nb nc 0 [dict get $values r0_ohm]]
        } else {
            lappend lines [::rumble::netlist::rppd_line $kit xrb nsb 0 0 [dict get $values rb_ohm]]
        }
        lappend lines [::rumble::netlist::rppd_line $kit xrsd nsd 0 0 $degen_ohm] \
            [::rumble::netlist::rppd_line $kit xrso nso 0 0 $degen_ohm] \
            [::rumble::netlist::resistor_line $kit rhigh xrcas ncas 0 0 $cascode_bias_ohm] \
            [::rumble::netlist::rppd_line $kit xrpu vcc npu 0 $pullup_ohm] \
            [::rumble::netlist::rppd_line $kit xrrep bias_ce nbr 0 [dict get $values replica_ohm]] \
            [::rumble::netlist::rppd_line $kit xrvr bias_cb nq2 0 [dict get $values vr_ohm]] \
            [format "xrbr er 0 0 rppd w=%gu l=%gu b=0" $ball_w $ball_l] \
            [format "xrbg eg 0 0 rppd w=%gu l=%gu b=0" $ball_w $ball_l]
        return "[join $lines \n]\n"
    }

    # the trim that puts the nominal midway between the least and greatest currents that a run at a trim gave,
    # so that the worst errors above and below are equal
    proc centre_trim {currents nominal trim} {
        if {[llength $currents] == 0} {
            return -code error "centre_trim: no current"
        }
        set low [tcl::mathfunc::min {*}$currents]
        set high [tcl::mathfunc::max {*}$currents]
        if {$low <= 0} {
            return -code error "centre_trim: a current of $low is not above 0"
        }
        return [expr {$trim * 2.0 * $nominal / ($low + $high)}]
    }

    proc error_pct {current nominal} {
        return [expr {100.0 * ($current / $nominal - 1.0)}]
    }
}

namespace eval ::rumble::bias {
    # the mos section and vdd of each corner of the specification
    variable mos_corners {
        tt {mos mos_tt vdd_v 1.2}
        slow_hot {mos mos_ss vdd_v 1.08}
        fast_cold {mos mos_ff vdd_v 1.32}
        sf_res_bcs {mos mos_sf vdd_v 1.2}
        fs_res_wcs {mos mos_fs vdd_v 1.2}
    }
    variable modes {op off startup}
    variable decks {bandgap bandgap.sp betamult betamult.sp top top.sp}
    variable ramp_s 2e-6
    variable startup_late_s 30e-6
    variable startup_end_s 40e-6
    variable startup_within_pct 1.0
    variable law_within_v 0.020
    variable error_target_pct 15.0

    variable op_figures {icore_ma idd_ma icc_ma vcc_v vcb_v vbe_ce_v drop_v vbe_cb_v vbc_ce_v vce_cb_v}
    variable candidate_figures {branch_ua vna_v iref_ma}
    variable off_figures {icore_ma idd_ma icc_ma}
    variable startup_figures {icore_late_ma icore_end_ma}

    proc temp_name {temp_c} {
        return [expr {$temp_c < 0 ? "m[expr {-$temp_c}]" : $temp_c}]
    }

    # every run of the study: candidate-corner-temp-mode, one folder each
    proc jobs {} {
        variable decks
        variable modes
        set names {}
        foreach deck [dict keys $decks] {
            foreach point [::rumble::size::bias_points] {
                lassign $point corner temp_c
                foreach mode $modes {
                    lappend names $deck-$corner-[temp_name $temp_c]-$mode
                }
            }
        }
        return $names
    }

    proc parse_job {name} {
        variable decks
        variable modes
        set parts [split $name -]
        if {[llength $parts] != 4} {
            return -code error "bias job [list $name] is not deck-corner-temp-mode"
        }
        lassign $parts deck corner temp mode
        if {![dict exists $decks $deck] || $mode ni $modes} {
            return -code error "bias job [list $name] names no deck or mode of the study"
        }
        ::rumble::char::cell_corner $corner
        if {![regexp {^(m?)(\d+)$} $temp -> minus digits]} {
            return -code error "bias job [list $name] has no temperature"
        }
        set temp_c [expr {$minus eq "m" ? -$digits : $digits}]
        if {[list $corner $temp_c] ni [::rumble::size::bias_points]} {
            return -code error "bias job [list $name] is not a point of the bias row"
        }
        return [dict create deck $deck corner $corner temp_c $temp_c mode $mode]
    }

    # model sections, temperature and supplies of a run; vdd is 0 V in the off mode
    proc point_text {corner temp_c mode} {
        variable mos_corners
        variable ramp_s
        set at [::rumble::char::cell_corner $corner]
        set vdd [dict get $mos_corners $corner vdd_v]
        if {$mode eq "off"} {
            set vdd 0
        }
        set mos [dict get $mos_corners $corner mos]
        return [join [list \
            ".lib cornerMOSlv.lib $mos" ".lib cornerMOShv.lib $mos" ".lib cornerHBT.lib [dict get $at hbt]" \
            ".lib cornerRES.lib [dict get $at res]" ".lib cornerCAP.lib [dict get $at cap]" ".temp $temp_c" \
            ".param vdd_v=$vdd vcc_v=[dict get $at vcc_v] ramp_s=$ramp_s startup_run=[expr {$mode eq "startup"}]" ""] \n]
    }

    # the operating point's figures; core is the core instance's path with its dot, cb the generator's node
    proc figures_control {core cb candidate} {
        set lines [list .control op \
            "let icore_ma = (i(vmp) + i(vmn)) * 1e3" "let idd_ma = -i(vdd) * 1e3" "let icc_ma = -i(vcc) * 1e3" \
            "let vcc_v = v(vcc)" "let vcb_v = v($cb)" \
            "let vbe_ce_v = v(${core}base_p) - v(${core}emit_p1)" "let drop_v = v(${core}emit_p1)" \
            "let vbe_cb_v = v(${core}bcb_p) - v(${core}mid_p)" "let vbc_ce_v = v(${core}base_p) - v(${core}mid_p)" \
            "let vce_cb_v = v(outn) - v(${core}mid_p)" \
            "print icore_ma idd_ma icc_ma vcc_v vcb_v" "print vbe_ce_v drop_v vbe_cb_v vbc_ce_v vce_cb_v"]
        if {$candidate} {
            lappend lines "let branch_ua = i(vip) * 1e6" "let vna_v = v(na)" "let iref_ma = i(vix) * 1e3" \
                "print branch_ua vna_v iref_ma"
        }
        lappend lines .endc
        return "[join $lines \n]\n"
    }

    proc startup_control {} {
        variable ramp_s
        variable startup_late_s
        variable startup_end_s
        set step [expr {$ramp_s / 100.0}]
        # gear integration, because the trapezoidal rule stops on a time step too small at fast_cold and -40 C
        return [join [list .control "option method=gear" "tran $step [expr {$startup_end_s * 1.02}]" \
            "meas tran late_p find i(vmp) at=$startup_late_s" "meas tran late_n find i(vmn) at=$startup_late_s" \
            "meas tran end_p find i(vmp) at=$startup_end_s" "meas tran end_n find i(vmn) at=$startup_end_s" \
            "let icore_late_ma = (late_p + late_n) * 1e3" "let icore_end_ma = (end_p + end_n) * 1e3" \
            "print icore_late_ma icore_end_ma" .endc ""] \n]
    }
}

namespace eval ::rumble::bias {
    # the diode's reference point: the unit's lowest characterised current at hbt_typ and 27 C
    proc diode_reference {rows} {
        set sweep [::rumble::size::sweep_of $rows hbt_typ 27 1]
        set first [lindex $sweep 0]
        return [list [dict get $first vbe_v] [expr {[dict get $first ic_ma] * 1e-3}]]
    }

    # trims by candidate from the study's table
    proc read_trims {path} {
        if {![file isfile $path]} {
            return -code error "the bias study's trim table $path is missing"
        }
        set trims {}
        foreach line [split [::rumble::ngspice::read_file $path] \n] {
            if {$line eq "" || [string match #* $line] || $line eq "candidate,trim"} {
                continue
            }
            set cells [::csv::split $line]
            if {[llength $cells] != 2 || ![string is double -strict [lindex $cells 1]]} {
                return -code error "$path: [list $line] is not candidate,trim"
            }
            dict set trims [lindex $cells 0] [lindex $cells 1]
        }
        foreach candidate [candidates] {
            if {![dict exists $trims $candidate]} {
                return -code error "$path has no trim for $candidate"
            }
        }
        return $trims
    }

    proc ratings_devices {texts} {
        set devices {}
        foreach text $texts {
            lappend devices {*}[::rumble::ratings::mos_devices $text]
        }
        return $devices
    }

    # one run of the study into its own folder; returns the figures and any rating rows
    proc run_job {kit record job paths trims reference} {
        variable decks
        variable op_figures
        variable candidate_figures
        variable off_figures
        variable startup_figures
        set at [parse_job $job]
        dict with at {}
        set study [dict get $paths study]
        set cells [dict get $paths cells]
        set deck_path [file join $study [dict get $decks $deck]]
        set files [list [file join $cells hbt_unit.spice] [file join $cells cascode135_core.spice]]
        set candidate [expr {$deck ne "top"}]
        if {$candidate} {
            lappend files [file join $study mirror.inc] [file join $study load.inc]
        } else {
            lappend files [file join $cells cascode135.spice] [file join $cells cascode135_bias.spice]
        }
        set folder [file join [dict get $paths runs] $job]
        set deck_run [::rumble::ngspice::prepare $folder $deck_path $files]
        ::rumble::char::write_whole [file join $folder point.inc] [point_text $corner $temp_c $mode]
        set generator "generated by bin/rumble-sizer bias job $job"
        if {$candidate} {
            set values [design $record $deck [dict get $trims $deck] {*}$reference]
            set ballast [::rumble::size::ballast_geometry $kit [dict get $record ballast_ohm]]
            ::rumble::char::write_whole [file join $folder values.inc] [values_text $kit $values $ballast $generator]
            set core xcore.
            set cb bias_cb
        } else {
            ::rumble::char::write_whole [file join $folder values.inc] "* $generator\n"
            set core xtop.xcore.
            set cb xtop.bias_cb
        }

        # analysis of the mode, with the thin-oxide voltages after the operating point
        set devices {}
        if {$mode eq "startup"} {
            set analysis [startup_control]
            set names $startup_figures
        } else {
            set analysis [figures_control $core $cb $candidate]
            set names [expr {$mode eq "off" ? $off_figures : ($candidate ? [concat $op_figures $candidate_figures] : $op_figures)}]
            if {$candidate} {
                set devices [ratings_devices [list [::rumble::ngspice::read_file $deck_path] \
                    [::rumble::ngspice::read_file [file join $study mirror.inc]]]]
                append analysis ".control\n[join [::rumble::ratings::control_lines $devices] \n]\n.endc\n"
            }
        }
        ::rumble::char::write_whole [file join $folder analysis.inc] "* $generator\n$analysis"

        # a start-up run that ngspice cannot finish counts as a cell that did not start, never as a pass
        if {[catch {::rumble::ngspice::run $deck_run} log]} {
            if {$mode ne "startup"} {
                return -code error $log
            }
            set figures [dict create icore_late_ma 0.0 icore_end_ma 0.0 run_failed 1.0]
        } else {
            set figures [::rumble::ngspice::read_values $log $names $deck_run]
        }
        set rows {}
        if {[llength $devices] > 0} {
            set rows [::rumble::ratings::read_values $log $devices [::rumble::size::point_name $corner $temp_c]/$mode]
        }
        return [dict create job $job deck $deck corner $corner temp_c $temp_c mode $mode figures $figures ratings $rows]
    }

    # a job's result as lines the report reads back
    proc result_text {result} {
        set lines [list "job [dict get $result job]"]
        dict for {name value} [dict get $result figures] {
            lappend lines "figure $name $value"
        }
        foreach row [dict get $result ratings] {
            lappend lines "rating [join [lmap key {point device model kind value_v} {dict get $row $key}] { }]"
        }
        return "[join $lines \n]\n"
    }

    proc read_result {path} {
        if {![file isfile $path]} {
            return -code error "the bias run's result $path is missing"
        }
        set job ""
        set figures {}
        set rows {}
        set number 0
        foreach line [split [::rumble::ngspice::read_file $path] \n] {
            incr number
            if {$line eq ""} {
                continue
            }
            set words [split $line " "]
            switch -- [lindex $words 0] {
                job {
                    set job [lindex $words 1]
                }
                figure {
                    if {[llength $words] != 3 || ![string is double -strict [lindex $words 2]]} {
                        return -code error "$path line $number: [list $line] is not a figure"
                    }
                    dict set figures [lindex $words 1] [lindex $words 2]
                }
                rating {
                    if {[llength $words] != 6 || ![string is double -strict [lindex $words 5]]} {
                        return -code error "$path line $number: [list $line] is not a rating row"
                    }
                    lappend rows [dict create point [lindex $words 1] device [lindex $words 2] model [lindex $words 3] \
                        kind [lindex $words 4] value_v [lindex $words 5]]
                }
                default {
                    return -code error "$path line $number: [list $line] is not a line of a bias result"
                }
            }
        }
        if {$job eq ""} {
            return -code error "$path names no job"
        }
        set result [parse_job $job]
        dict set result job $job
        dict set result figures $figures
        dict set result ratings $rows
        return $result
    }
}

namespace eval ::rumble::bias {
    # the point of greatest and of least value of key over rows: {{value point} {value point}}; the first wins a tie
    proc worst_pick {rows key} {
        if {[llength $rows] == 0} {
            return -code error "worst_pick: no row"
        }
        set high {}
        set low {}
        foreach row $rows {
            set value [dict get $row $key]
            set point [::rumble::size::point_name [dict get $row corner] [dict get $row temp_c]]
            if {[llength $high] == 0 || $value > [lindex $high 0]} {
                set high [list $value $point]
            }
            if {[llength $low] == 0 || $value < [lindex $low 0]} {
                set low [list $value $point]
            }
        }
        return [list $high $low]
    }

    # one row of a candidate at one point from its three runs
    proc point_row {op off startup nominal_ma vr_v} {
        variable startup_within_pct
        set figures [dict get $op figures]
        set icore [dict get $figures icore_ma]
        set law [::rumble::size::cb_base_law_v [dict get $figures vbe_ce_v] [dict get $figures drop_v] \
            [dict get $figures vbe_cb_v] $vr_v]
        lassign [::rumble::size::cb_base_v $law [dict get $figures vcc_v]] clamped_law clamped
        set end [dict get $startup figures icore_end_ma]
        set late [dict get $startup figures icore_late_ma]
        set startup_pct [expr {100.0 * max(abs($end / $icore - 1.0), abs($late / $icore - 1.0))}]
        set row [dict create corner [dict get $op corner] temp_c [dict get $op temp_c] icore_ma $icore \
            error_pct [error_pct $icore $nominal_ma] idd_ma [dict get $figures idd_ma] \
            bias_vcc_ma [expr {[dict get $figures icc_ma] - $icore}] off_icore_ma [dict get $off figures icore_ma] \
            startup_ma $end startup_pct $startup_pct started [expr {$startup_pct <= $startup_within_pct}] \
            vcb_v [dict get $figures vcb_v] law_v $law clamped $clamped law_dev_mv [expr {1e3 * ([dict get $figures vcb_v] - $clamped_law)}] \
            vbc_ce_v [dict get $figures vbc_ce_v]]
        foreach key {branch_ua vna_v iref_ma} {
            if {[dict exists $figures $key]} {
                dict set row $key [dict get $figures $key]
            }
        }
        return $row
    }

    # the fifteen rows of one deck from the results keyed by job name
    proc deck_rows {results deck nominal_ma vr_v} {
        set rows {}
        foreach point [::rumble::size::bias_points] {
            lassign $point corner temp_c
            set stem $deck-$corner-[temp_name $temp_c]
            foreach mode {op off startup} {
                if {![dict exists $results $stem-$mode]} {
                    return -code error "the bias study has no result of $stem-$mode"
                }
            }
            lappend rows [point_row [dict get $results $stem-op] [dict get $results $stem-off] \
                [dict get $results $stem-startup] $nominal_ma $vr_v]
        }
        return $rows
    }

    # a deck's summary: the worst errors, the points outside the target and the start-up and law figures
    proc summary {rows} {
        variable error_target_pct
        variable law_within_v
        lassign [worst_pick $rows error_pct] high low
        lassign [worst_pick $rows law_dev_mv] law_high law_low
        set outside {}
        set stuck {}
        set off_law {}
        foreach row $rows {
            set point [::rumble::size::point_name [dict get $row corner] [dict get $row temp_c]]
            if {abs([dict get $row error_pct]) > $error_target_pct} {
                lappend outside $point
            }
            if {![dict get $row started]} {
                lappend stuck $point
            }
            if {abs([dict get $row law_dev_mv]) > 1e3 * $law_within_v} {
                lappend off_law $point
            }
        }
        return [dict create high_pct [lindex $high 0] high_at [lindex $high 1] low_pct [lindex $low 0] low_at [lindex $low 1] \
            worst_pct [expr {max(abs([lindex $high 0]), abs([lindex $low 0]))}] outside $outside stuck $stuck \
            law_high_mv [lindex $law_high 0] law_high_at [lindex $law_high 1] law_low_mv [lindex $law_low 0] \
            law_low_at [lindex $law_low 1] off_law $off_law]
    }

    # the candidate of least worst error, the first where equal
    proc choose {summaries} {
        set best {}
        dict for {candidate summary} $summaries {
            if {[llength $best] == 0 || [dict get $summary worst_pct] < [lindex $best 1]} {
                set best [list $candidate [dict get $summary worst_pct]]
            }
        }
        if {[llength $best] == 0} {
            return -code error "choose: no candidate"
        }
        return [lindex $best 0]
    }

    # the bandgap's branch current by its equation from the run's vbe and the drawn resistors at a corner
    proc hand_branch_a {kit values vna_v section temp_c} {
        variable ptat_area
        set r0 [::rumble::kit::corner_ohm $kit rppd [dict get $values r0_ohm] $section $temp_c]
        set r1 [::rumble::kit::corner_ohm $kit rppd [dict get $values r1_ohm] $section $temp_c]
        return [expr {$vna_v / $r1 + [::rumble::size::thermal_voltage_v $temp_c] * log($ptat_area) / $r0}]
    }
}

namespace eval ::rumble::bias {
    variable results_columns {deck corner temp_c icore_ma error_pct idd_ma bias_vcc_ma off_icore_ma startup_ma startup_pct
        vcb_v law_v clamped law_dev_mv vbc_ce_v}
    variable rating_kinds {vgs vds vgd}

    proc read_results {folder} {
        set results {}
        foreach job [jobs] {
            set path [file join $folder $job.txt]
            if {![file isfile $path]} {
                continue
            }
            dict set results $job [read_result $path]
        }
        return $results
    }

    proc results_csv {decks generator} {
        variable results_columns
        set lines [list "# $generator" [join $results_columns ,]]
        dict for {deck rows} $decks {
            foreach row $rows {
                set cells [list $deck]
                foreach key [lrange $results_columns 1 end] {
                    set value [dict get $row $key]
                    lappend cells [expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.6g $value] : $value}]
                }
                lappend lines [join $cells ,]
            }
        }
        return "[join $lines \n]\n"
    }

    proc format_rows {rows} {
        set lines [list "| corner | temp (C) | core current (mA) | error (%) | vdd current (mA) | vcc current of the bias (mA) | start-up (mA) | cb base (V) | law, clamped (V) | off law (mV) | CE Vbc (V) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"]
        foreach row $rows {
            set law [dict get $row law_v]
            set shown [format %.4f $law]
            if {[dict get $row clamped]} {
                set shown "[format %.4f $law], [format %.4f [expr {[dict get $row vcb_v] - [dict get $row law_dev_mv] * 1e-3}]]"
            }
            lappend lines [format "| %s | %s | %.3f | %+.1f | %.4f | %.3f | %.3f | %.4f | %s | %+.1f | %+.3f |" \
                [dict get $row corner] [dict get $row temp_c] [dict get $row icore_ma] [dict get $row error_pct] \
                [dict get $row idd_ma] [dict get $row bias_vcc_ma] [dict get $row startup_ma] [dict get $row vcb_v] \
                $shown [dict get $row law_dev_mv] [dict get $row vbc_ce_v]]
        }
        return [join $lines \n]
    }

    # the study's report over the runs in folder: tables, trims, the choice, ratings and the hand check
    proc report {spec record folder study} {
        variable candidates
        variable rating_kinds
        set kit [::rumble::kit::load]
        set nominal [expr {2.0 * [dict get $record idc_half_ma]}]
        set vr [dict get $record cb_vr_v]
        set results [read_results $folder]
        set trims [read_trims [file join $study trims.csv]]
        set generator "generated by bin/rumble-sizer bias report (make bias-topology)"

        set decks {}
        set summaries {}
        foreach deck [concat $candidates top] {
            dict set decks $deck [deck_rows $results $deck $nominal $vr]
            dict set summaries $deck [summary [dict get $decks $deck]]
        }
        set chosen [choose [dict filter $summaries key {*}$candidates]]

        # ratings of the chosen reference, on and with vdd off
        set rows {}
        dict for {job result} $results {
            if {[dict get $result deck] eq $chosen} {
                lappend rows {*}[dict get $result ratings]
            }
        }
        set ratings [::rumble::ratings::read_ratings $::env(PDK_ROOT)]
        set thin [lmap row $rows {expr {[dict get $row model] in {sg13_lv_nmos sg13_lv_pmos} ? $row : [continue]}}]
        set largest [::rumble::ratings::largest $thin $rating_kinds]
        set violations [::rumble::ratings::check $thin $ratings]

        # hand check at tt and 27 C
        set tt [lsearch -inline -index 0 [lmap row [dict get $decks bandgap] {list [::rumble::size::point_name [dict get $row corner] [dict get $row temp_c]] $row}] tt/27]
        set tt_row [lindex $tt 1]
        set values [design $record bandgap [dict get $trims bandgap] {*}[diode_reference [::rumble::char::read_table [file join [file dirname [file dirname $study]] char npn13G2.csv]]]]
        set hand_ua [expr {1e6 * [hand_branch_a $kit $values [dict get $tt_row vna_v] res_typ 27]}]

        # centring trims for the next run
        set centred {}
        foreach candidate $candidates {
            set currents [lmap row [dict get $decks $candidate] {dict get $row icore_ma}]
            lappend centred "$candidate [format %.4f [centre_trim $currents $nominal [dict get $trims $candidate]]]"
        }

        ::rumble::char::write_whole [file join $study results.csv] [results_csv $decks $generator]
        set lines [list "<!-- $generator -->" "" "Nominal core current: [format %.3f $nominal] mA (twice idc_half_ma of the record)." ""]
        dict for {deck rows} $decks {
            set summary [dict get $summaries $deck]
            lappend lines "## $deck" "" [format_rows $rows] "" \
                [format "Worst: %+.1f %% at %s and %+.1f %% at %s. Outside %.0f %%: %s. Not started within 1 %%: %s. CB base off its clamped law by %+.1f to %+.1f mV; past 20 mV at %s." \
                    [dict get $summary high_pct] [dict get $summary high_at] [dict get $summary low_pct] [dict get $summary low_at] \
                    $::rumble::bias::error_target_pct [::rumble::size::names_or_none [dict get $summary outside]] \
                    [::rumble::size::names_or_none [dict get $summary stuck]] [dict get $summary law_low_mv] \
                    [dict get $summary law_high_mv] [::rumble::size::names_or_none [dict get $summary off_law]]] ""
        }
        lappend lines "## choice" "" "Least worst error: $chosen." "" \
            "Runs at the trims [join [lmap {candidate trim} $trims {format "%s %s" $candidate $trim}] {, }]; the trims that would centre the next run: [join $centred {, }]." "" \
            "## thin-oxide ratings of $chosen" "" \
            [join [::rumble::ratings::format_largest $largest $ratings] \n] "" \
            "Thin-oxide devices past their rating: [expr {[llength $violations] == 0 ? "none" : [llength $violations]}]." "" \
            "## hand check at tt and 27 C" "" \
            [format "Bandgap branch current: %.3f uA by vbe(q1)/r1 + vt ln(8)/r0 with vbe(q1) = %.4f V from the run, %.3f uA in ngspice (%+.2f %%)." \
                $hand_ua [dict get $tt_row vna_v] [dict get $tt_row branch_ua] [expr {100.0 * ([dict get $tt_row branch_ua] / $hand_ua - 1.0)}]]
        ::rumble::char::write_whole [file join $study summary.md] "[join $lines \n]\n"
        puts [join $lines \n]
        if {[llength $violations] > 0} {
            return -code error "the bias study found [llength $violations] thin-oxide voltages past the kit's rating"
        }
        return $chosen
    }
}
