package require cmdline
package require csv

namespace eval ::rumble::biasbench {
    namespace export node_names analysis_lines point_figures rating_figures hbt_groups figure_lines main \
        printed_values run_name read_point read_run compare csv_text report

    # the instance of the top cell in the deck and its ports' outer nodes
    variable instance xdut
    variable ports {inp inp inn inn outp outp outn outn vcc nvcc vdd nvdd gnd 0 sub 0}
    variable supplies {vcc vdd gnd sub}
    variable bias_prefix xbias_

    # nodes of the flat cell that the figures read
    variable nodes {
        bias_ce bias_ce bias_cb bias_cb er xbias_er
        base_p xcore_base_p emit_p xcore_emit_p1 mid_p xcore_mid_p bcb_p xcore_bcb_p
        base_n xcore_base_n emit_n xcore_emit_n1 mid_n xcore_mid_n bcb_n xcore_bcb_n
    }
    variable printed_names {ia_ma ib_ma idd_ma icc_ma vcc_v}


    # the 15-point figures that the study must give again, and how far they may differ
    variable study_within_pct 0.1

    proc node_names {} {
        variable nodes
        return [dict keys $nodes]
    }

    # .control lines: the operating point, its currents and nodes, then every device's terminal voltages
    proc analysis_lines {mos hbt} {
        variable instance
        variable nodes
        variable ports
        set lines [list .control op \
            "let ia_ma = i(vmp) * 1e3" "let ib_ma = i(vmn) * 1e3" "let idd_ma = -i(vvdd) * 1e3" "let icc_ma = -i(vvcc) * 1e3" \
            "let vcc_v = v(nvcc)" "print ia_ma ib_ma idd_ma icc_ma vcc_v"]
        set names {}
        dict for {name node} $nodes {
            lappend lines "let n_$name = v($instance.$node)"
            lappend names n_$name
        }
        lappend lines "print [join $names]"

        # the thermal node of each hbt holds its junction's rise in K
        set rises {}
        foreach device $hbt {
            set vector t_[string tolower [dict get $device name]]
            lappend lines "let $vector = v($instance.[dict get $device name].t)"
            lappend rises $vector
        }
        for {set first 0} {$first < [llength $rises]} {incr first 6} {
            lappend lines "print [join [lrange $rises $first [expr {$first + 5}]]]"
        }
        lappend lines {*}[::rumble::ratings::control_lines $mos $instance $ports] \
            {*}[::rumble::ratings::hbt_control_lines $hbt $instance $ports] .endc
        return $lines
    }

    # the bias cell's hbts by the impedance at their bases, and the core's by their row
    proc hbt_groups {hbt} {
        variable supplies
        variable bias_prefix
        set groups [dict create hbt {} shield {} ce {} cb {}]
        foreach device $hbt {
            if {[string match $bias_prefix* [string tolower [dict get $device name]]]} {
                dict lappend groups [::rumble::ratings::hbt_class $device $supplies] [dict get $device name]
            } elseif {[string tolower [dict get $device c]] in {outp outn}} {
                dict lappend groups cb [dict get $device name]
            } else {
                dict lappend groups ce [dict get $device name]
            }
        }
        foreach group {hbt shield ce cb} {
            if {[llength [dict get $groups $group]] == 0} {
                return -code error "the cell has no npn13G2 of group $group"
            }
        }
        return $groups
    }

    # figure -> {value_v device} of the largest magnitude over the rows of the named devices
    proc largest_of {rows devices kind} {
        set best {}
        foreach row $rows {
            if {[dict get $row kind] ne $kind || [dict get $row device] ni $devices} {
                continue
            }
            if {$best eq "" || abs([dict get $row value_v]) > [lindex $best 0]} {
                set best [list [expr {abs([dict get $row value_v])}] [dict get $row device]]
            }
        }
        if {$best eq ""} {
            return -code error "no value of $kind for [join $devices {, }]"
        }
        return $best
    }

    # rating figures -> {value_v device}: the largest of each MOS class and kind, and of each hbt group
    proc rating_figures {mos_rows hbt_rows mos groups} {
        set figures {}
        foreach class {lv hv} {
            set names {}
            foreach device $mos {
                if {[::rumble::ratings::mos_class [dict get $device model]] eq $class} {
                    lappend names [dict get $device name]
                }
            }
            if {[llength $names] == 0} {
                return -code error "the cell has no sg13_$class device"
            }
            foreach kind $::rumble::ratings::mos_kinds {
                dict set figures ${kind}_${class}_v [largest_of $mos_rows $names $kind]
            }
        }
        dict set figures vce_hbt_v [largest_of $hbt_rows [dict get $groups hbt] vce]
        dict set figures vce_shield_v [largest_of $hbt_rows [dict get $groups shield] vce]
        dict set figures vcb_hbt_v [largest_of $hbt_rows [concat [dict get $groups hbt] [dict get $groups shield]] vcb]
        dict set figures vce_ce_dc_v [largest_of $hbt_rows [dict get $groups ce] vce]
        dict set figures vce_cb_dc_v [largest_of $hbt_rows [dict get $groups cb] vce]
        return $figures
    }

    # the operating point's figures from the printed values and the record
    proc point_figures {printed nominal_ma vr_v vsat_v} {
        variable printed_names
        foreach name [list {*}$printed_names {*}[lmap node [node_names] {set node n_$node}]] {
            if {![dict exists $printed $name]} {
                return -code error "no value printed for $name"
            }
            set $name [dict get $printed $name]
        }
        set ic [expr {$ia_ma + $ib_ma}]
        set law [::rumble::size::cb_base_law_v [expr {$n_base_p - $n_emit_p}] $n_emit_p [expr {$n_bcb_p - $n_mid_p}] $vr_v]
        lassign [::rumble::size::cb_base_v $law $vcc_v] clamped_law clamped
        return [dict create \
            ic_err_pct [::rumble::bias::error_pct $ic $nominal_ma] ic_ma $ic ia_ma $ia_ma ib_ma $ib_ma \
            idd_ma $idd_ma icc_ma $icc_ma \
            vcb_v $n_bias_cb vcb_law_v $clamped_law vcb_clamped $clamped vcb_err_mv [expr {1e3 * ($n_bias_cb - $clamped_law)}] \
            vbc_ce_p_v [expr {$n_base_p - $n_mid_p}] vbc_ce_n_v [expr {$n_base_n - $n_mid_n}] \
            v_headroom_v [::rumble::size::headroom_v $vcc_v [expr {$n_bias_ce - $n_er}] $n_er $vsat_v] \
            vcb_headroom_v [expr {$vcc_v - $n_bias_cb}]]
    }

    proc thermal_rise {printed hbt} {
        set best {}
        foreach device $hbt {
            set vector t_[string tolower [dict get $device name]]
            if {![dict exists $printed $vector]} {
                return -code error "no value printed for $vector"
            }
            if {$best eq "" || [dict get $printed $vector] > [lindex $best 0]} {
                set best [list [dict get $printed $vector] [dict get $device name]]
            }
        }
        return $best
    }

    # tcl reads nan and inf as doubles, which no figure may be
    proc is_number {text} {
        return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
    }

    # name -> value of every "name = number" line; a value that is no number fails
    proc printed_values {text source} {
        set printed {}
        foreach line [split $text \n] {
            if {[regexp {^\s*([a-z][a-z_0-9]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
                if {![is_number $value]} {
                    return -code error "$source: $name = [list $value] is not a number"
                }
                dict set printed $name $value
            }
        }
        return $printed
    }

    proc figure_lines {figures ratings rise} {
        set lines {}
        dict for {name value} $figures {
            lappend lines [format "%s = %.6g" $name $value]
        }
        dict for {name entry} $ratings {
            lassign $entry value device
            lappend lines [format "%s = %.6g" $name $value] "# $name at $device"
        }
        lassign $rise value device
        lappend lines [format "dtj_k = %.4g" $value] "# dtj_k at $device"
        return $lines
    }

    # the bench under signoff: one operating point at the corner, temperature and supplies of the header
    proc main {arguments} {
        set options {
            {spec.arg specs/cascode135.tcl "spec file"}
            {record.arg cells/cascode135.size.tcl "sizing record"}
            {deck.arg benches/bias.sp "bench deck"}
            {cell.arg cascode135 "top cell of the netlist"}
        }
        set usage "benches/bias.tcl \[options\]"
        if {[catch {::cmdline::getoptions arguments $options $usage} values]} {
            return -code error $values
        }
        if {[llength $arguments] > 0} {
            return -code error "benches/bias.tcl takes options only, not [list $arguments]"
        }
        set netlist [::rumble::sparam::env_path SIGNOFF_NETLIST]
        set header [::rumble::sparam::env_path SIGNOFF_HEADER]
        set folder [::rumble::sparam::env_path SIGNOFF_DIR]

        set spec [::rumble::spec::read_spec [dict get $values spec]]
        set record [::rumble::checks::read_record [dict get $values record]]
        set cell [dict get $values cell]
        set flat [::rumble::leads::flatten [::rumble::leads::parse [::rumble::ngspice::read_file $netlist] $netlist] $cell $netlist]
        set text [::rumble::leads::netlist_text $flat $cell]
        set mos [::rumble::ratings::mos_devices $text $netlist]
        set hbt [::rumble::ratings::hbt_devices $text $netlist]
        set groups [hbt_groups $hbt]

        set run [file join $folder op]
        set log [::rumble::sparam::run_bench $run [dict get $values deck] $header \
            [dict create cells.spice $text analysis.inc "[join [analysis_lines $mos $hbt] \n]\n"]]

        set printed [printed_values $log "$run log"]
        set figures [point_figures $printed [expr {2.0 * [dict get $record idc_half_ma]}] [dict get $record cb_vr_v] \
            [dict get $spec mirror_vsat_v]]
        set mos_rows [::rumble::ratings::read_values $log $mos op]
        set hbt_rows [::rumble::ratings::read_hbt_values $log $hbt op]
        set ratings [rating_figures $mos_rows $hbt_rows $mos $groups]
        puts [join [figure_lines $figures $ratings [thermal_rise $printed $hbt]] \n]
    }
}

namespace eval ::rumble::biasbench {
    variable modes {on off}
    variable point_columns {corner temp_c ic_ma ic_err_pct study_ma study_diff_pct vcb_v vcb_law_v vcb_clamped vcb_err_mv
        vbc_ce_p_v vbc_ce_n_v v_headroom_v vcb_headroom_v dtj_k idd_ma icc_ma}

    # signoff's run folder of a point: corner_temp_T, with _vdd_0 when vdd is off
    proc run_name {corner temp_c mode} {
        variable modes
        if {$mode ni $modes} {
            return -code error "bias bench mode [list $mode] is not on or off"
        }
        return ${corner}_temp_[format %g $temp_c][expr {$mode eq "off" ? "_vdd_0" : ""}]
    }

    # figures and the device at each rating's largest, from one run's output
    proc read_point {path} {
        if {![file isfile $path]} {
            return -code error "bias bench output $path is missing"
        }
        set figures {}
        set devices {}
        set number 0
        foreach line [split [::rumble::ngspice::read_file $path] \n] {
            incr number
            if {[regexp {^([a-z][a-z_0-9]*) = (\S+)$} $line -> name value]} {
                if {![is_number $value]} {
                    return -code error "$path line $number: $name = [list $value] is not a number"
                }
                dict set figures $name $value
            } elseif {[regexp {^# ([a-z][a-z_0-9]*) at (\S+)$} $line -> name device]} {
                dict set devices $name $device
            } elseif {[string trim $line] ne "" && ![string match #* $line]} {
                return -code error "$path line $number: [list $line] is not a line of the bias bench"
            }
        }
        foreach name {ic_ma ic_err_pct vcb_v dtj_k vdb_hv_v} {
            if {![dict exists $figures $name]} {
                return -code error "$path holds no $name"
            }
        }
        return [dict create figures $figures devices $devices]
    }

    # {corner temp mode} -> point of every run of the bias row, on and off
    proc read_run {folder corners temps} {
        variable modes
        set run {}
        foreach corner $corners {
            foreach temp $temps {
                foreach mode $modes {
                    dict set run [list $corner $temp $mode] \
                        [read_point [file join $folder [run_name $corner $temp $mode] command.log]]
                }
            }
        }
        return $run
    }

    # the study's emitted cell, top, at each point: {corner temp} -> core current in mA
    proc study_currents {path} {
        set fault {apply {{name field} {
            if {$name in {temp_c icore_ma} && ![::rumble::biasbench::is_number $field]} {
                return "$name [list $field] is not a number"
            }
        }}}
        set currents {}
        foreach row [::rumble::char::read_generated $path "the bias study's results" {deck corner temp_c icore_ma} $fault] {
            if {[dict get $row deck] eq "top"} {
                dict set currents [list [dict get $row corner] [format %g [dict get $row temp_c]]] [dict get $row icore_ma]
            }
        }
        return $currents
    }

    # the bench's core current against the study's at each point: {corner temp bench study diff_pct within}
    proc compare {run study} {
        variable study_within_pct
        set rows {}
        dict for {key point} $run {
            lassign $key corner temp mode
            if {$mode ne "on"} {
                continue
            }
            set at [list $corner [format %g $temp]]
            if {![dict exists $study $at]} {
                return -code error "the study has no current of top at $corner and $temp C"
            }
            set study_ma [dict get $study $at]
            set bench [dict get $point figures ic_ma]
            set diff [expr {100.0 * ($bench / $study_ma - 1.0)}]
            lappend rows [list $corner $temp $bench $study_ma $diff [expr {abs($diff) <= $study_within_pct}]]
        }
        return $rows
    }

    # figure -> {value point device} of the greatest value over the runs of a mode; the first of equals
    proc worst_of {run figure mode} {
        set best {}
        dict for {key point} $run {
            lassign $key corner temp point_mode
            if {$point_mode ne $mode} {
                continue
            }
            if {![dict exists $point figures $figure]} {
                return -code error "the run at $corner and $temp C ($mode) holds no $figure"
            }
            set value [dict get $point figures $figure]
            if {$best eq "" || $value > [lindex $best 0]} {
                set device [expr {[dict exists $point devices $figure] ? [dict get $point devices $figure] : "-"}]
                set best [list $value [::rumble::size::point_name $corner $temp] $device]
            }
        }
        if {$best eq ""} {
            return -code error "no run with vdd $mode"
        }
        return $best
    }

    # one row a rating: {figure limit on_value on_point on_device off_value off_point off_device}
    proc rating_rows {run limits} {
        set rows {}
        dict for {figure entry} $limits {
            set row [list $figure [lindex $entry 0]]
            foreach mode {on off} {
                lappend row {*}[worst_of $run $figure $mode]
            }
            lappend rows $row
        }
        return $rows
    }

    # rating rows past their limit
    proc past_limits {rows} {
        return [lmap row $rows {
            lassign $row figure limit on - - off
            if {max($on, $off) <= $limit} {
                continue
            }
            set figure
        }]
    }

    proc point_rows {run comparison} {
        variable point_columns
        set rows {}
        foreach item $comparison {
            lassign $item corner temp bench study diff
            set figures [dict get $run [list $corner $temp on] figures]
            dict set figures study_ma $study
            dict set figures study_diff_pct $diff
            dict set figures corner $corner
            dict set figures temp_c $temp
            lappend rows [lmap column $point_columns {dict get $figures $column}]
        }
        return $rows
    }

    # the shields' Vce against the card's vce_max, which their row records and does not judge
    proc card_lines {ratings limit_v card_v} {
        set row [lsearch -inline -index 0 $ratings vce_shield_v]
        if {$row eq ""} {
            return -code error "no rating row of vce_shield_v"
        }
        lassign $row - - on on_at - off off_at
        set lines {}
        foreach {value at mode} [list $on $on_at "with vdd on" $off $off_at "with vdd at 0 V"] {
            if {$value > $card_v} {
                lappend lines [format "The shields' Vce exceeds the npn13G2 card's vce_max of %g V %s (%.3f V at %s), under the row's %g V." \
                    $card_v $mode $value $at $limit_v]
            }
        }
        if {[llength $lines] == 0} {
            lappend lines [format "The shields' Vce stays under the npn13G2 card's vce_max of %g V." $card_v]
        }
        return [list [join $lines " "] ""]
    }

    proc csv_text {generator rows} {
        variable point_columns
        set lines [list "# $generator" [::csv::join $point_columns]]
        foreach row $rows {
            lappend lines [::csv::join [lmap value $row {
                expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.6g $value] : $value}
            }]]
        }
        return "[join $lines \n]\n"
    }

    proc format_points {rows} {
        set lines [list "| corner | temp (C) | core current (mA) | error (%) | study (mA) | bench - study (%) | CB base (V) | law, clamped (V) | off the law (mV) | CE Vbc p / n (V) | mirror headroom (V) | generator headroom (V) | dTj (K) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        foreach row $rows {
            lassign $row corner temp ic err study diff vcb law clamped err_mv vbc_p vbc_n headroom gen dtj
            lappend lines [format "| %s | %s | %.3f | %+.2f | %.3f | %+.4f | %.4f | %.4f%s | %+.1f | %+.3f / %+.3f | %.3f | %.3f | %.1f |" \
                $corner $temp $ic $err $study $diff $vcb $law [expr {$clamped ? " (clamped)" : ""}] $err_mv $vbc_p $vbc_n \
                $headroom $gen $dtj]
        }
        return [join $lines \n]
    }

    proc format_ratings {rows limits} {
        set lines [list "| figure | limit (V) | vdd on: largest (V) | at | device | vdd at 0 V: largest (V) | at | device | source of the limit |" \
            "|---|---|---|---|---|---|---|---|---|"]
        foreach row $rows {
            lassign $row figure limit on on_at on_device off off_at off_device
            lappend lines [format "| %s | %g | %.4g | %s | %s | %.4g | %s | %s | %s |" $figure $limit $on $on_at $on_device \
                $off $off_at $off_device [lindex [dict get $limits $figure] 2]]
        }
        return [join $lines \n]
    }

    # make bias: the signoff sim run's points, against the study, and the ratings at their worst
    proc report {spec folder study_path paths names} {
        set corners [dict keys $::rumble::char::cell_corners]
        set temps [lsort -unique -integer [lmap point [::rumble::size::bias_points] {lindex $point 1}]]
        set run [read_run $folder $corners $temps]
        set comparison [compare $run [study_currents $study_path]]
        set limits [::rumble::ratings::figure_limits [::rumble::ratings::read_ratings $::env(PDK_ROOT)] \
            [::rumble::ratings::read_hbt_card $::env(PDK_ROOT)]]
        set ratings [rating_rows $run $limits]
        set points [point_rows $run $comparison]
        set generator "generated by bin/rumble-sizer bench bias (make bias) from [dict get $names run] and [dict get $names study]; do not edit"
        ::rumble::char::write_whole [dict get $paths csv] [csv_text $generator $points]
        set text [join [list "<!-- $generator -->" "" "# Bias bench at the fifteen points" "" \
            "Each row is the operating point of the top cell from [dict get $names run], against the bias study's emitted cell." "" \
            [format_points $points] "" "## Ratings" "" \
            "The largest of each figure over the fifteen points, with vdd on and with vdd at 0 V and vcc up." "" \
            [format_ratings $ratings $limits] "" {*}[card_lines $ratings [lindex [dict get $limits vce_shield_v] 0] \
                [dict get [::rumble::ratings::read_hbt_card $::env(PDK_ROOT)] vce_v]]] \n]
        ::rumble::char::write_whole [dict get $paths report] $text
        set apart [lsearch -all -index 5 $comparison 0]
        return [list [llength $apart] [past_limits $ratings]]
    }
}
