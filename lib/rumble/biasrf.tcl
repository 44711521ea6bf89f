package require csv

namespace eval ::rumble::biasrf {
    namespace export zout_point_text read_zout zout_csv_text read_zout_table generator_text \
        case_predictions least_case corner_figures run_zout run_half_bias half_cases mucm_rows format_mucm read_mucm study

    variable zout_header {frequency z z}
    variable zout_columns {corner f_ghz z_re_ohm z_im_ohm}
    # dm figures with and without the source table are one figure when this close
    variable same_dm 1e-9

    # include of a zout run
    proc zout_point_text {corner f0_hz} {
        set at [::rumble::char::cell_corner $corner]
        return "[::rumble::bias::point_text $corner [dict get $at temp_c] op].csparam fzero=[format %g $f0_hz]\n"
    }

    # rows {f_hz z_re_ohm z_im_ohm} of a zout run
    proc read_zout {path} {
        variable zout_header
        return [lsort -real -index 0 [::rumble::ngspice::read_wrdata $path $zout_header]]
    }

    # the study's impedance csv
    proc zout_csv_text {generator table} {
        variable zout_columns
        set lines [list "# $generator" [::csv::join $zout_columns]]
        dict for {corner rows} $table {
            foreach row $rows {
                lassign $row f_hz re im
                lappend lines [::csv::join [list $corner [format %.7g [expr {$f_hz / 1e9}]] [format %.6g $re] [format %.6g $im]]]
            }
        }
        return "[join $lines \n]\n"
    }

    # every corner on the full grid
    proc read_zout_table {path corners count} {
        set table [::rumble::predict::read_source_table $path]
        foreach corner $corners {
            if {![dict exists $table $corner]} {
                return -code error "$path has no rows at $corner"
            }
            set found [llength [dict get $table $corner]]
            if {$found != $count} {
                return -code error "$path holds $found rows at $corner, not the grid's $count"
            }
        }
        return $table
    }

    # the bias cell's mos sections
    proc generator_text {corner} {
        ::rumble::char::cell_corner $corner
        set mos [dict get $::rumble::bias::mos_corners $corner mos]
        return [join [list ".lib cornerMOSlv.lib $mos" ".lib cornerMOShv.lib $mos" \
            ".param vdd_v=[dict get $::rumble::bias::mos_corners $corner vdd_v]" ""] \n]
    }

    # {case plain tabled} at each lead case: the prediction with the spec's source, and its network's figures
    # with the generator's impedance rows {f_hz z_re_ohm z_im_ohm} in its place
    proc case_predictions {spec record rows corner leads impedance} {
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set ce [::rumble::predict::unit_ys $rows $corner ce]
        set cb [::rumble::predict::unit_ys $rows $corner cb]
        set devices [::rumble::predict::devices $ce $cb [dict get $record n_units_half]]
        set table [::rumble::predict::source_table_from_z $impedance]
        set cases {}
        foreach case [::rumble::stabilise::lead_cases $leads] {
            set plain [::rumble::predict::predict [::rumble::stabilise::leaded_spec $spec $leads $case] $record $rows $corner]
            set net [dict get $plain network]
            dict set net cb_source_table $table
            set tabled [::rumble::predict::evaluate $net $devices $f0]
            lappend cases [list $case [dict remove $plain corner network] $tabled]
        }
        return $cases
    }

    # the {case figures} pair of least cm mu; cases go in order of the cb lead, then the emitter's, and the
    # first holds a tie, so the pick does not hang on the order given
    proc least_case {pairs} {
        if {[llength $pairs] == 0} {
            return -code error "least_case: no lead case"
        }
        set ordered [lsort -real -index {0 0} [lsort -real -index {0 1} $pairs]]
        set least {}
        foreach pair $ordered {
            if {[llength $least] == 0 || [dict get [lindex $pair 1] cm mu_min] < [dict get [lindex $least 1] cm mu_min]} {
                set least $pair
            }
        }
        return $least
    }

    # a corner's figures over the lead cases: the least of each mode with the spec's source and with the
    # table, as the headline folds them, and the case of least cm mu with the table. The dm mode does not
    # see the tie node, so a dm figure that moves with the table fails.
    proc corner_figures {corner cases} {
        variable same_dm
        set plain {}
        set tabled {}
        foreach item $cases {
            lassign $item case one other
            foreach key {gmax_db mu_min} {
                if {abs([dict get $one dm $key] - [dict get $other dm $key]) > $same_dm * max(1.0, abs([dict get $one dm $key]))} {
                    return -code error "the dm $key at $corner, leads [join $case /] pH, moved with the source table:\
                        [dict get $one dm $key] against [dict get $other dm $key]"
                }
            }
            set plain [::rumble::stabilise::least_modes $plain $one]
            set tabled [::rumble::stabilise::least_modes $tabled $other]
        }
        set least [least_case [lmap item $cases {list [lindex $item 0] [lindex $item 2]}]]
        return [dict create corner $corner mu_cm_plain [dict get $plain cm mu_min] mu_cm_plain_ghz [dict get $plain cm mu_min_ghz] \
            mu_cm_table [dict get $tabled cm mu_min] mu_cm_table_ghz [dict get $tabled cm mu_min_ghz] \
            gmax_dm_db [dict get $plain dm gmax_db] mu_dm [dict get $plain dm mu_min] case [lindex $least 0]]
    }

    # one zout run
    proc run_zout {corner folder deck cells f0_hz} {
        set files [lmap name {hbt_unit.spice cascode135_core.spice cascode135_bias.spice} {file join $cells $name}]
        set deck_path [::rumble::ngspice::prepare $folder $deck $files]
        ::rumble::char::write_whole [file join $folder point.inc] [zout_point_text $corner $f0_hz]
        set log [::rumble::ngspice::run $deck_path]
        set op [::rumble::ngspice::read_values $log {vcb_v} "$folder log"]
        return [dict create rows [read_zout [file join $folder zout.dat]] vcb_v [dict get $op vcb_v]]
    }

    # one run of the half deck with the generator, on the half-deck includes of the stabilisation study;
    # the operating point starts from every node of the table's point, then from the devices' alone
    proc run_half_bias {spec values ce cb corner n ballast_ohm leads folder deck cell} {
        set deck_path [::rumble::ngspice::prepare $folder $deck [list $cell]]
        set values [::rumble::stabilise::search_values $spec $values]
        ::rumble::char::write_whole [file join $folder units.inc] [::rumble::stabilise::half_units_text $n $ballast_ohm $values cm]
        ::rumble::char::write_whole [file join $folder generator.inc] [generator_text $corner]
        set attempts [lmap guess {full devices} {
            list "the $guess guess" [::rumble::stabilise::half_include_text $spec $values $ce $cb $corner $n $leads cm $guess]
        }]
        if {[catch {::rumble::ngspice::run_first $deck_path [file join $folder half.inc] $attempts} log]} {
            return -code error "the half deck in $folder did not converge cleanly from either guess\n$log"
        }
        set op [::rumble::ngspice::read_values $log {ie_ma vcb_v} "$folder log"]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        if {[catch {::rumble::predict::sweep_figures [::rumble::checks::half_sweep [file join $folder half.dat]] $f0} figures]} {
            return -code error "$folder: $figures"
        }
        return [dict merge [dict remove $figures mus] $op]
    }

    # the half deck at every lead case
    proc half_cases {spec record rows corner leads root deck cell} {
        set ce [::rumble::predict::unit_ys $rows $corner ce]
        set cb [::rumble::predict::unit_ys $rows $corner cb]
        set values [::rumble::stabilise::record_values $spec $record]
        set pairs {}
        foreach case [::rumble::stabilise::lead_cases $leads] {
            set four [list {*}$case [dict get $leads tie] [dict get $leads ground]]
            set figures [run_half_bias $spec $values $ce $cb $corner [dict get $record n_units_half] [dict get $record ballast_ohm] \
                $four [file join $root half-$corner-[join $case _]] $deck $cell]
            lappend pairs [list $case [dict create cm $figures]]
        }
        return $pairs
    }

    # one row a corner
    proc mucm_rows {figures halves} {
        set rows {}
        foreach item $figures {
            set corner [dict get $item corner]
            set case [dict get $item case]
            set pairs [dict get $halves $corner]
            set at [lsearch -exact -inline -index 0 $pairs $case]
            if {[llength $at] == 0} {
                return -code error "no half-deck run at $corner with leads [join $case /] pH"
            }
            lassign [least_case $pairs] deck_case deck_least
            lappend rows [dict merge $item [dict create mu_cm_deck [dict get [lindex $at 1] cm mu_min] \
                mu_cm_deck_ghz [dict get [lindex $at 1] cm mu_min_ghz] vcb_v [dict get [lindex $at 1] cm vcb_v] \
                deck_least [dict get $deck_least cm mu_min] deck_least_ghz [dict get $deck_least cm mu_min_ghz] deck_case $deck_case]]
        }
        return $rows
    }

    # mucm.md: the figures, then where each least lies
    proc format_mucm {generator spec leads rows} {
        set f0 [dict get $spec f0_ghz]
        set band "[dict get $spec band_low_ghz]-[dict get $spec band_high_ghz] GHz"
        set lines [list "<!-- $generator -->" "" \
            "Least mu of the common mode over $band and over the lead budget's cases (CB base [join [dict get $leads cb] {, }] pH,\
            emitter [join [dict get $leads emitter] {, }] pH, tie [dict get $leads tie] pH, ground [dict get $leads ground] pH).\
            The half deck ran at every case; the first table gives its figure at the case where the predictor with the\
            generator's table finds the least mu." "" \
            "| corner | mu_cm predicted, [dict get $spec cb_source_ohm] ohm \\|\\| [dict get $spec cb_source_ff] fF | mu_cm predicted, generator table | mu_cm half deck with the generator | Gmax dm at $f0 GHz (dB), unchanged | lead case, CB base / emitter (pH) |" \
            "|---|---|---|---|---|---|"]
        foreach row $rows {
            lappend lines [format "| %s | %.4f | %.4f | %.4f | %.2f | %s |" [dict get $row corner] [dict get $row mu_cm_plain] \
                [dict get $row mu_cm_table] [dict get $row mu_cm_deck] [dict get $row gmax_dm_db] [join [dict get $row case] { / }]]
        }
        lappend lines "" "Where the least lies, and the half deck over all the cases:" "" \
            "| corner | predicted, $band: at (GHz), [dict get $spec cb_source_ohm] ohm / table | half deck: at (GHz) | half deck, least over the cases | its case (pH) | generator's dc output in the half deck (V) |" \
            "|---|---|---|---|---|---|"
        foreach row $rows {
            lappend lines [format "| %s | %.1f / %.1f | %.1f | %.4f at %.1f GHz | %s | %.4f |" [dict get $row corner] \
                [dict get $row mu_cm_plain_ghz] [dict get $row mu_cm_table_ghz] [dict get $row mu_cm_deck_ghz] \
                [dict get $row deck_least] [dict get $row deck_least_ghz] [join [dict get $row deck_case] { / }] [dict get $row vcb_v]]
        }
        return "[join $lines \n]\n"
    }

    # the first table of mucm.md
    proc read_mucm {path} {
        if {![file isfile $path]} {
            return -code error "the mu_cm table $path is missing"
        }
        set rows {}
        set number 0
        set in_table 0
        foreach line [split [::rumble::ngspice::read_file $path] \n] {
            incr number
            if {[string match "| corner | mu_cm predicted*" $line]} {
                set in_table 1
                continue
            }
            if {!$in_table || [string match "|---*" $line]} {
                continue
            }
            if {![string match "|*" $line]} {
                break
            }
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            if {[llength $cells] != 6} {
                return -code error "$path line $number: [llength $cells] cells, not 6"
            }
            lassign $cells corner plain table deck gmax case
            foreach value [list $plain $table $deck $gmax] {
                if {![string is double -strict $value]} {
                    return -code error "$path line $number: [list $value] is not a number"
                }
            }
            if {![regexp {^([0-9.]+) / ([0-9.]+)$} $case -> cb_ph emitter_ph]} {
                return -code error "$path line $number: [list $case] is not a cb / emitter lead case"
            }
            dict set rows $corner [dict create mu_cm_plain $plain mu_cm_table $table mu_cm_deck $deck gmax_dm_db $gmax \
                case [list $cb_ph $emitter_ph]]
        }
        if {[dict size $rows] == 0} {
            return -code error "$path holds no row of the mu_cm table"
        }
        return $rows
    }
}

namespace eval ::rumble::biasrf {
    # the study: the generator's impedance at each corner to zout.csv, the predictor with it and with the
    # spec's source over the lead budget, and the half deck with the generator at every case, to mucm.md.
    # paths: study (its decks and outputs), cells, runs; names: spec, record, ops, for the generator lines
    proc study {spec record rows paths names} {
        set study [dict get $paths study]
        set runs [dict get $paths runs]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set corners [dict keys $::rumble::char::cell_corners]
        set zout_csv [file join $study zout.csv]
        set bias_cell [file join [dict get $paths cells] cascode135_bias.spice]

        # the generator's impedance
        set impedance {}
        foreach corner $corners {
            set run [run_zout $corner [file join $runs zout-$corner] [file join $study zout.sp] [dict get $paths cells] $f0]
            dict set impedance $corner [dict get $run rows]
            puts [format "zout at %s: cb base %.4f V, %.2f %+.2fj ohm at 1 GHz" $corner [dict get $run vcb_v] \
                {*}[lrange [lindex [dict get $run rows] 0] 1 2]]
        }
        set count [llength [dict get $impedance [lindex $corners 0]]]
        ::rumble::char::write_whole $zout_csv [zout_csv_text \
            "generated by bin/rumble-sizer bias rf (make bias-mucm) from studies/bias_topology/zout.sp and cells/cascode135_bias.spice" $impedance]
        set table [read_zout_table $zout_csv $corners $count]

        # predictor, then the half deck at every case
        set leads [::rumble::stabilise::lead_range $spec budget]
        set figures {}
        set halves {}
        foreach corner $corners {
            lappend figures [corner_figures $corner [case_predictions $spec $record $rows $corner $leads [dict get $table $corner]]]
            dict set halves $corner [half_cases $spec $record $rows $corner $leads $runs \
                [file join $study half_cm_bias.sp] $bias_cell]
        }

        set generator "generated by bin/rumble-sizer bias rf (make bias-mucm) from studies/bias_topology/zout.sp, half_cm_bias.sp,\
            zout.csv, cells/cascode135_bias.spice, [dict get $names spec], [dict get $names record] and [dict get $names ops]"
        set text [format_mucm $generator $spec $leads [mucm_rows $figures $halves]]
        ::rumble::char::write_whole [file join $study mucm.md] $text
        return $text
    }
}
