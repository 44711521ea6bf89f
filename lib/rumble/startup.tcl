package require csv

namespace eval ::rumble::startup {
    namespace export point_at sample_name parse_sample samples header_text op_control ramp_control run_sample \
        read_sample verdict worst faults point_rows csv_text read_csv report command

    variable cells {hbt_unit cascode135_core cascode135_bias cascode135}
    variable deck benches/startup.sp
    variable balun benches/models/balun.sp
    variable count 40
    variable case_points {{fast_cold -40} {tt 27}}

    # ramp, step and the two readings after the ramp
    variable ramp_s 100e-6
    variable step_s 10e-9
    variable late_s 110e-6
    variable end_s 120e-6

    # start and settling limits
    variable within_pct 1.0
    variable settle_pct 0.1

    # The operating point counts as the working state only where na - nc is at least half of vt ln 8. In the
    # second state it lies within a few mV of 0, and the comparison would prove nothing.
    variable working_share 0.5

    variable figure_names {iop_ma vptat_op_v iramp_late_ma iramp_ma vptat_ramp_v}

    # model sections, supplies and temperature of a point of the bias row, in the mismatch header's form
    proc point_at {corner temp_c} {
        set mos [dict get $::rumble::bias::mos_corners $corner]
        return [dict merge [::rumble::char::cell_corner $corner] [dict create name $corner \
            process [string range [dict get $mos mos] 4 end] vdd_v [dict get $mos vdd_v] temp_c $temp_c]]
    }

    proc sample_name {corner temp_c seed} {
        return $corner-[::rumble::bias::temp_name $temp_c]-s$seed
    }

    proc parse_sample {name} {
        if {![regexp {^([a-z_]+)-(m?)([0-9]+)-s([0-9]+)$} $name -> corner minus digits seed]} {
            return -code error "start-up sample [list $name] is not corner-temp-sSEED"
        }
        set temp_c [expr {$minus eq "m" ? -[scan $digits %d] : [scan $digits %d]}]
        if {[list $corner $temp_c] ni [::rumble::size::bias_points]} {
            return -code error "start-up sample [list $name] is not at a point of the bias row"
        }
        return [dict create corner $corner temp_c $temp_c seed [::rumble::checks::first_seed $seed]]
    }

    # seeds 1 to count at each point
    proc samples {points count} {
        set names {}
        foreach point $points {
            for {set seed 1} {$seed <= $count} {incr seed} {
                lappend names [sample_name {*}$point $seed]
            }
        }
        return $names
    }

    proc header_text {at seed models} {
        variable ramp_s
        return "[::rumble::mc::header_text $at $seed $models].param ramp=$ramp_s\n"
    }

    proc op_control {} {
        return [join [list .control op "let iop_ma = i(vfeed) * 1e3" \
            "let vptat_op_v = v(xdut.xbias_na) - v(xdut.xbias_nc)" "print iop_ma vptat_op_v" .endc ""] \n]
    }

    proc ramp_control {} {
        variable step_s
        variable late_s
        variable end_s
        # Gear integration, as in the bias study's ramps. The run goes one step past the last reading, which
        # ngspice would otherwise find outside the run.
        return [join [list .control "option method=gear" "tran $step_s [expr {$end_s + $step_s}] 0 $step_s uic" \
            "meas tran late find i(vfeed) at=$late_s" "meas tran end find i(vfeed) at=$end_s" \
            "meas tran vna find v(xdut.xbias_na) at=$end_s" "meas tran vnc find v(xdut.xbias_nc) at=$end_s" \
            "let iramp_late_ma = late * 1e3" "let iramp_ma = end * 1e3" "let vptat_ramp_v = vna - vnc" \
            "print iramp_late_ma iramp_ma vptat_ramp_v" .endc ""] \n]
    }

    # one sample's operating point and ramp, each in its own run folder under runs/NAME, figures in sample.txt
    proc run_sample {name runs} {
        namespace upvar ::rumble::paths root root
        variable cells
        variable deck
        variable balun
        variable figure_names
        set at [parse_sample $name]
        set models [file join [file dirname [::rumble::ngspice::spiceinit_path]] models]
        set folder [file normalize [file join $runs $name]]
        file delete -force $folder
        file mkdir $folder
        set header [file join $folder header.spice]
        ::rumble::char::write_file $header [header_text [point_at [dict get $at corner] [dict get $at temp_c]] \
            [dict get $at seed] $models]
        set cell [lindex $cells end]
        set text [::rumble::mc::cells_text [file join $root cells] $cells]
        set flat [::rumble::leads::flatten [::rumble::leads::parse $text $name] $cell $name]
        set includes [dict create cells.spice [::rumble::leads::netlist_text $flat $cell] \
            balun.sp [::rumble::ngspice::read_file [file join $root $balun]]]

        set deck_path [file join $root $deck]
        set op_log [::rumble::sparam::run_bench [file join $folder op] $deck_path $header \
            [dict merge $includes [dict create analysis.inc [op_control]]]]

        set ramp_folder [file join $folder ramp]
        set ramp_deck [::rumble::ngspice::prepare $ramp_folder $deck_path [list $header]]
        dict for {file content} [dict merge $includes [dict create start.inc "" analysis.inc [ramp_control]]] {
            ::rumble::char::write_file [file join $ramp_folder $file] $content
        }
        set ramp_log [::rumble::ngspice::run $ramp_deck]

        set figures [dict merge $at \
            [::rumble::ngspice::read_values $op_log {iop_ma vptat_op_v} "$name operating point"] \
            [::rumble::ngspice::read_values $ramp_log {iramp_late_ma iramp_ma vptat_ramp_v} "$name ramp"]]
        set lines {}
        foreach key [concat corner temp_c seed $figure_names] {
            set value [dict get $figures $key]
            lappend lines "$key = [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]"
        }
        ::rumble::char::write_whole [file join $folder sample.txt] "[join $lines \n]\n"
        return $figures
    }

    proc read_sample {path} {
        variable figure_names
        if {![file isfile $path]} {
            return -code error "start-up sample $path is missing"
        }
        set text [::rumble::ngspice::read_file $path]
        set figures [::rumble::ngspice::read_values $text [concat temp_c seed $figure_names] $path]
        if {![regexp -line {^corner = ([a-z_]+)$} $text -> corner]} {
            return -code error "$path: no corner"
        }
        return [dict merge [dict create corner $corner] $figures]
    }

    # a sample's deviation and settling in %, and the fault that keeps it from passing, empty where it starts
    proc verdict {figures} {
        variable within_pct
        variable settle_pct
        variable working_share
        variable late_s
        variable end_s
        variable figure_names
        foreach key [concat temp_c $figure_names] {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
                set name [expr {[dict exists $figures name] ? " [dict get $figures name]" : ""}]
                return -code error "start-up sample$name has no number $key"
            }
            set $key [dict get $figures $key]
        }
        if {$iop_ma <= 0} {
            return -code error "operating point current $iop_ma mA is not above 0"
        }
        set least_v [expr {$working_share * [::rumble::size::thermal_voltage_v $temp_c] * log($::rumble::bias::ptat_area)}]
        set deviation [expr {100.0 * ($iramp_ma / $iop_ma - 1.0)}]
        set settle [expr {100.0 * abs($iramp_ma / $iramp_late_ma - 1.0)}]
        set fault ""
        if {$vptat_op_v < $least_v} {
            set fault [format "its operating point is not the working state, na - nc %.2f mV under %.2f mV" \
                [expr {1e3 * $vptat_op_v}] [expr {1e3 * $least_v}]]
        } elseif {$settle > $settle_pct} {
            set fault [format "not settled after the ramp, %.3f %% between %g and %g us" $settle \
                [expr {1e6 * $late_s}] [expr {1e6 * $end_s}]]
        } elseif {abs($deviation) > $within_pct} {
            set fault [format "settles at %.3f mA, %+.2f %% off its operating point %.3f mA, na - nc %.1f mV" \
                $iramp_ma $deviation $iop_ma [expr {1e3 * $vptat_ramp_v}]]
        }
        return [dict create deviation_pct $deviation settle_pct $settle fault $fault]
    }

    # the row of largest deviation in magnitude, the first where equal
    proc worst {rows} {
        if {[llength $rows] == 0} {
            return -code error "worst: no sample"
        }
        set found [lindex $rows 0]
        foreach row [lrange $rows 1 end] {
            if {abs([dict get $row deviation_pct]) > abs([dict get $found deviation_pct])} {
                set found $row
            }
        }
        return $found
    }

    # name -> figures and verdict of each sample under runs
    proc read_rows {runs names} {
        set rows {}
        foreach name $names {
            set figures [read_sample [file join $runs $name sample.txt]]
            dict set rows $name [dict merge $figures [dict create name $name] [verdict $figures]]
        }
        return $rows
    }

    # "NAME: fault" of every sample that does not start
    proc faults {rows} {
        set lines {}
        dict for {name row} $rows {
            if {[dict get $row fault] ne ""} {
                lappend lines "$name: [dict get $row fault]"
            }
        }
        return $lines
    }

    # one summary row a point of the bias row, in point order
    proc point_rows {rows} {
        set points {}
        dict for {name row} $rows {
            dict lappend points [list [dict get $row corner] [dict get $row temp_c]] $row
        }
        set summary {}
        foreach point [::rumble::size::bias_points] {
            if {![dict exists $points $point]} {
                continue
            }
            set members [dict get $points $point]
            set stuck [lmap row $members {expr {[dict get $row fault] ne "" ? $row : [continue]}}]
            set currents [lmap row $members {dict get $row iop_ma}]
            set worst_row [worst $members]
            lappend summary [dict create corner [lindex $point 0] temp_c [lindex $point 1] samples [llength $members] \
                failing [llength $stuck] stuck_ma [lmap row $stuck {dict get $row iramp_ma}] \
                op_low_ma [::tcl::mathfunc::min {*}$currents] op_high_ma [::tcl::mathfunc::max {*}$currents] \
                worst_pct [dict get $worst_row deviation_pct] worst_seed [dict get $worst_row seed]]
        }
        return $summary
    }

    proc csv_columns {} {
        variable figure_names
        return [concat corner temp_c seed $figure_names deviation_pct]
    }

    proc csv_text {generator rows} {
        set cells [lmap row [dict values $rows] {
            lmap column [csv_columns] {
                set value [dict get $row $column]
                expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.6g $value] : $value}
            }
        }]
        return [::rumble::sparam::csv_text $generator [csv_columns] $cells]
    }

    # name -> row of a committed table, with each row's verdict
    proc read_csv {path} {
        set rows {}
        foreach row [::rumble::char::read_generated $path "start-up table" [csv_columns] ::rumble::sparam::number_fault] {
            set name [sample_name [dict get $row corner] [dict get $row temp_c] [dict get $row seed]]
            dict set rows $name [dict merge $row [dict create name $name] [verdict $row]]
        }
        return $rows
    }

    proc format_points {summary} {
        set lines [list "| corner | temp (C) | samples | not started | their current (mA) | operating points (mA) | largest deviation (%) | seed |" \
            "|---|---|---|---|---|---|---|---|"]
        foreach row $summary {
            set stuck [dict get $row stuck_ma]
            set shown [expr {[llength $stuck] == 0 ? "" : [format "%.2f to %.2f" [::tcl::mathfunc::min {*}$stuck] [::tcl::mathfunc::max {*}$stuck]]}]
            lappend lines [format "| %s | %s | %d | %d | %s | %.2f to %.2f | %+.3f | %d |" [dict get $row corner] \
                [dict get $row temp_c] [dict get $row samples] [dict get $row failing] $shown [dict get $row op_low_ma] \
                [dict get $row op_high_ma] [dict get $row worst_pct] [dict get $row worst_seed]]
        }
        return [join $lines \n]
    }

    # make startup: the table of every sample and the report by point
    proc report {runs names paths run_name} {
        variable within_pct
        set rows [read_rows $runs $names]
        set generator "generated by bin/rumble-sizer bench startup report (make startup) from $run_name; do not edit"
        ::rumble::char::write_whole [dict get $paths csv] [csv_text $generator $rows]
        set failing [faults $rows]
        set lines [list "<!-- $generator -->" "" "# Start-up over mismatch" "" \
            "Each sample is one seed of the kit's mismatch sections. Its core current after both supplies ramp from 0 V\
            over 100 us is held within $within_pct % of its own operating point started at the working state." "" \
            [format_points [point_rows $rows]] "" \
            "Samples that do not start: [expr {[llength $failing] == 0 ? "none" : [llength $failing]}] of [dict size $rows]."]
        if {[llength $failing] > 0} {
            lappend lines "" {*}[lmap line $failing {set line "- $line"}]
        }
        ::rumble::char::write_whole [dict get $paths report] "[join $lines \n]\n"
        return $rows
    }

    # the case's samples in runs, jobs at a time, each through bin/rumble-sizer bench startup sample
    proc run_case {runs jobs} {
        namespace upvar ::rumble::paths root root
        variable case_points
        variable count
        set names [samples $case_points $count]
        set sizer [file join $root bin rumble-sizer]
        set input [join [lmap name $names {list $name [file normalize $runs]}] \n]
        if {[catch {exec xargs -P $jobs -L 1 [info nameofexecutable] $sizer bench startup sample << $input 2>@1} message]} {
            return -code error "start-up case: a sample did not run\n$message"
        }
        return [read_rows $runs $names]
    }

    # bin/rumble-sizer bench startup
    proc command {arguments} {
        namespace upvar ::rumble::paths root root
        variable count
        variable case_points
        set rest [lassign $arguments bench action]
        set all [samples [::rumble::size::bias_points] $count]
        switch -- $action {
            samples {
                if {[llength $rest] > 0} {
                    return -code error -errorcode {RUMBLE USAGE} "bench startup samples takes no argument"
                }
                puts [join $all \n]
            }
            sample {
                if {[llength $rest] != 2} {
                    return -code error -errorcode {RUMBLE USAGE} "bench startup sample needs NAME and RUNDIR"
                }
                lassign $rest name runs
                set row [verdict [run_sample $name $runs]]
                puts [format "%s: %+.3f %%%s" $name [dict get $row deviation_pct] \
                    [expr {[dict get $row fault] eq "" ? "" : ", [dict get $row fault]"}]]
            }
            case {
                if {[llength $rest] < 1} {
                    return -code error -errorcode {RUMBLE USAGE} "bench startup case needs RUNDIR"
                }
                set values [::rumble::paths::command_options [lrange $rest 1 end] {jobs} [dict create jobs 1] "bench startup case"]
                set jobs [::rumble::checks::whole_number [dict get $values jobs] 1 "bench startup case --jobs"]
                set failing [faults [run_case [lindex $rest 0] $jobs]]
                if {[llength $failing] > 0} {
                    return -code error "start-up case: [llength $failing] of [expr {$count * [llength $case_points]}] samples do not start\n[join $failing \n]"
                }
                puts "start-up case: every one of the [expr {$count * [llength $case_points]}] samples starts"
            }
            report {
                if {[llength $rest] != 1} {
                    return -code error -errorcode {RUMBLE USAGE} "bench startup report needs RUNDIR"
                }
                set runs [lindex $rest 0]
                set benches [file join $root benches]
                set paths [dict create csv [file join $benches startup.csv] report [file join $benches startup.md]]
                report $runs $all $paths [::rumble::paths::project_path $runs]
                puts [::rumble::ngspice::read_file [dict get $paths report]]
            }
            default {
                return -code error -errorcode {RUMBLE USAGE} "unknown bench startup action [list $action]"
            }
        }
    }
}
