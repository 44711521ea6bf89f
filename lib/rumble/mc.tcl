package require cmdline
package require csv
package require math::statistics

namespace eval ::rumble::mc {
    namespace export diode_section dic_pct figure_lines run_case main tt_corner header_text cells_text run_seed read_seed read_log \
        read_runs seed_figures all_figures summary read_signoff csv_columns read_csv report command

    variable op_names {ia_ma ib_ma}
    variable figure_names {ia_ma ib_ma dic_pct}
    variable cells {hbt_unit cascode135_core cascode135_bias cascode135}
    # signoff/cascode135.toml's command of the bench, run as signoff runs it
    variable bench_command {tclsh benches/mc.tcl}
    # the tt row of signoff/cascode135.limits.toml beside char's sections of the corner
    variable corner tt
    variable process tt
    variable vdd_v 1.2
    # the locked rows: 40 samples, sigma at most 1.5 % and mean -/+ 3 sigma within 4.5 %
    variable signoff_samples 40
    variable signoff_rows {mismatch_sigma mismatch}
    variable sigma_limit_pct 1.5
    variable spread_limit_pct 4.5
    # the bench prints dic_pct to 1e-5 %
    variable same_pct 1e-5
    variable unit_study studies/sizing_checks/mc_unit_s400.out
    variable record cells/cascode135.size.tcl

    # 100 (Ia - Ib) over the halves' mean
    proc dic_pct {ia_ma ib_ma} {
        foreach name {ia_ma ib_ma} {
            set value [set $name]
            if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
                return -code error "$name [list $value] is not a positive current"
            }
        }
        return [expr {100.0 * ($ia_ma - $ib_ma) / (($ia_ma + $ib_ma) / 2.0)}]
    }

    # what the bench prints; signoff judges every "name = number" line
    proc figure_lines {ia_ma ib_ma} {
        return [list "ia_ma = [format %.6f $ia_ma]" "ib_ma = [format %.6f $ib_ma]" \
            "dic_pct = [format %.5f [dic_pct $ia_ma $ib_ma]]"]
    }

    # one operating point of the bench deck on a netlist: {ia_ma ib_ma}
    proc run_case {folder deck header netlist_text} {
        variable op_names
        # the deck's dc circuit is the S-parameter bench's, so the same starts serve
        set log [::rumble::sparam::run_bench $folder $deck $header [dict create cells.spice $netlist_text]]
        set op [::rumble::ngspice::read_values $log $op_names "$folder log"]
        return [list [dict get $op ia_ma] [dict get $op ib_ma]]
    }

    # the bench under signoff or make mc; the header's sections give every device its mismatch
    proc main {arguments} {
        set options {
            {deck.arg benches/mc.sp "bench deck"}
            {cell.arg cascode135 "top cell of the netlist"}
        }
        set usage "benches/mc.tcl \[options\]"
        if {[catch {::cmdline::getoptions arguments $options $usage} values]} {
            return -code error $values
        }
        if {[llength $arguments] > 0} {
            return -code error "benches/mc.tcl takes options only, not [list $arguments]"
        }
        set netlist [::rumble::sparam::env_path SIGNOFF_NETLIST]
        set header [::rumble::sparam::env_path SIGNOFF_HEADER]
        set root [::rumble::sparam::env_path SIGNOFF_DIR]

        set cell [dict get $values cell]
        set flat [::rumble::leads::flatten [::rumble::leads::parse [::rumble::ngspice::read_file $netlist] $netlist] $cell $netlist]
        lassign [run_case [file join $root op] [dict get $values deck] $header [::rumble::leads::netlist_text $flat $cell]] ia ib
        puts [join [figure_lines $ia $ib] \n]
    }

    # make mc: the runs as signoff makes them
    proc tt_corner {} {
        variable corner
        variable process
        variable vdd_v
        return [dict merge [::rumble::char::cell_corner $corner] [dict create name $corner process $process vdd_v $vdd_v]]
    }

    # the kit's diode sections are tt, ss and ff only, and signoff takes tt for the skewed corners
    proc diode_section {process} {
        return dio_[expr {$process in {tt ss ff} ? $process : "tt"}]
    }

    # the corner's mismatch sections, seed, temperature and supplies in signoff's form
    proc header_text {at seed models} {
        set process [dict get $at process]
        set lines [list "* [dict get $at name] seed $seed"]
        foreach {file section} [list cornerMOSlv.lib mos_${process}_mismatch cornerMOShv.lib mos_${process}_mismatch \
            cornerRES.lib [dict get $at res]_mismatch cornerCAP.lib [dict get $at cap]_mismatch \
            cornerHBT.lib [dict get $at hbt]_mismatch cornerDIO.lib [diode_section $process]] {
            lappend lines ".lib [file join $models $file] $section"
        }
        lappend lines ".include [file join $models sg13g2_bondpad.lib]" ".option seed=$seed" ".temp [dict get $at temp_c]" \
            ".param vdd=[dict get $at vdd_v]" ".param vcc=[dict get $at vcc_v]"
        return "[join $lines \n]\n"
    }

    # the hierarchical netlist of the named cells, one file each
    proc cells_text {folder names} {
        set parts [list "* cells of the mc bench"]
        foreach name $names {
            set path [file join $folder $name.spice]
            if {![file isfile $path]} {
                return -code error "cell netlist $path is missing"
            }
            lappend parts [string trimright [::rumble::ngspice::read_file $path]]
        }
        return "[join $parts \n]\n"
    }

    # one seed in its own folder under runs, with the environment that signoff gives the command
    proc run_seed {seed runs} {
        namespace upvar ::rumble::paths root root
        variable bench_command
        variable cells
        set seed [::rumble::checks::whole_number $seed 1 seed]
        set at [tt_corner]
        set models [file join [file dirname [::rumble::ngspice::spiceinit_path]] models]
        set folder [file normalize [file join $runs seed$seed]]
        file delete -force $folder
        file mkdir $folder
        set header [file join $folder header.spice]
        set netlist [file join $folder cells.spice]
        ::rumble::char::write_file $header [header_text $at $seed $models]
        ::rumble::char::write_file $netlist [cells_text [file join $root cells] $cells]
        set environment [list SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$folder SIGNOFF_SEED=$seed \
            SIGNOFF_CORNER=[dict get $at name] SIGNOFF_PROCESS=[dict get $at process] SIGNOFF_TEMP=[dict get $at temp_c] \
            SIGNOFF_VDD=[dict get $at vdd_v] SIGNOFF_VCC=[dict get $at vcc_v]]
        foreach kind {res cap hbt} {
            lappend environment SIGNOFF_[string toupper $kind]=[lindex [split [dict get $at $kind] _] end]
        }

        set log [file join $folder command.log]
        set here [pwd]
        cd $root
        try {
            set code [catch {exec env {*}$environment {*}$bench_command >$log 2>@1} message]
        } finally {
            cd $here
        }
        if {$code != 0} {
            set tail [join [lrange [split [string trimright [::rumble::ngspice::read_file $log]] \n] end-4 end] \n]
            return -code error "seed $seed: the bench failed ($message), see [::rumble::paths::project_path $log]\n$tail"
        }
        return [read_log $log]
    }

    # the seed of a run, from its header's .option seed line
    proc read_seed {header} {
        if {![file isfile $header]} {
            return -code error "run header $header is missing"
        }
        set found [regexp -all -inline -line {^\.option\s+seed\s*=\s*(\d+)\s*$} [::rumble::ngspice::read_file $header]]
        if {[llength $found] != 2} {
            return -code error "$header: not one .option seed line"
        }
        return [scan [lindex $found 1] %d]
    }

    proc read_log {path} {
        variable figure_names
        if {![file isfile $path]} {
            return -code error "run log $path is missing"
        }
        return [::rumble::ngspice::read_values [::rumble::ngspice::read_file $path] $figure_names $path]
    }

    # seed -> folder of every run under runs, a run being a folder with a header
    proc read_runs {runs} {
        if {![file isdirectory $runs]} {
            return -code error "run folder $runs is missing"
        }
        set found {}
        foreach header [lsort -dictionary [glob -nocomplain -directory $runs */header.spice]] {
            set seed [read_seed $header]
            set folder [file dirname $header]
            if {[dict exists $found $seed]} {
                return -code error "$runs: seed $seed is run twice, in [file tail [dict get $found $seed]] and [file tail $folder]"
            }
            dict set found $seed $folder
        }
        if {[dict size $found] == 0} {
            return -code error "$runs holds no run"
        }
        return $found
    }

    # seed -> figures of the seeds first to first + count - 1, every one with its run
    proc seed_figures {runs first count} {
        set found [read_runs $runs]
        set seeds [lsort -integer [dict keys $found]]
        set last [expr {$first + $count - 1}]
        if {$first < [lindex $seeds 0] || $last > [lindex $seeds end]} {
            return -code error "seeds $first to $last lie outside the runs in $runs, which hold seeds [lindex $seeds 0] to [lindex $seeds end]"
        }
        set figures {}
        for {set seed $first} {$seed <= $last} {incr seed} {
            if {![dict exists $found $seed]} {
                return -code error "$runs: no run of seed $seed"
            }
            dict set figures $seed [read_log [file join [dict get $found $seed] command.log]]
        }
        return $figures
    }

    # seed -> figures of every run under runs, whose seeds must follow on without a gap
    proc all_figures {runs} {
        set seeds [lsort -integer [dict keys [read_runs $runs]]]
        return [seed_figures $runs [lindex $seeds 0] [llength $seeds]]
    }

    # count, mean and sigma (n - 1) of the mismatch, with mean -/+ 3 sigma
    proc summary {values} {
        if {[llength $values] < 2} {
            return -code error "[llength $values] samples, and sigma needs two or more"
        }
        set mean [::math::statistics::mean $values]
        set sigma [::math::statistics::stdev $values]
        return [dict create count [llength $values] mean_pct $mean sigma_pct $sigma \
            low_pct [expr {$mean - 3.0 * $sigma}] high_pct [expr {$mean + 3.0 * $sigma}]]
    }

    # signoff's own figures of the locked rows from its values.csv: sigma, mean -/+ 3 sigma and the count
    proc read_signoff {path} {
        variable signoff_rows
        if {![file isfile $path]} {
            return -code error "signoff table $path is missing"
        }
        set lines [split [string trim [::rumble::ngspice::read_file $path]] \n]
        set header [::csv::split [lindex $lines 0]]
        foreach column {row where value} {
            if {$column ni $header} {
                return -code error "$path: column $column is missing"
            }
        }
        set found {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set row {}
            foreach column $header field [::csv::split $line] {
                dict set row $column $field
            }
            set name [dict get $row row]
            if {$name ni $signoff_rows} {
                continue
            }
            set value [dict get $row value]
            if {![string is double -strict $value]} {
                return -code error "$path line $number: $name value [list $value] is not a number"
            }
            if {![regexp {of (\d+) samples} [dict get $row where] -> count]} {
                return -code error "$path line $number: [list [dict get $row where]] names no sample count"
            }
            dict lappend found $name $value
            dict set found count $count
        }
        foreach name $signoff_rows {
            if {![dict exists $found $name]} {
                return -code error "$path: no row $name"
            }
        }
        if {[llength [dict get $found mismatch_sigma]] != 1 || [llength [dict get $found mismatch]] != 2} {
            return -code error "$path: not one sigma and two 3 sigma bounds"
        }
        lassign [lsort -real [dict get $found mismatch]] low high
        return [dict create count [dict get $found count] sigma_pct [dict get $found mismatch_sigma] \
            mean_pct [expr {($low + $high) / 2.0}] low_pct $low high_pct $high]
    }

    # the day the newest of the logs was written
    proc run_date {runs figures} {
        set newest 0
        set found [read_runs $runs]
        foreach seed [dict keys $figures] {
            set newest [expr {max($newest, [file mtime [file join [dict get $found $seed] command.log]])}]
        }
        return [clock format $newest -format %Y-%m-%d -gmt 1]
    }

    proc dics {figures} {
        return [lmap seed [dict keys $figures] {dict get $figures $seed dic_pct}]
    }

    # largest difference of dic_pct over the seeds both sets ran, or empty where they share none
    proc largest_gap {a b} {
        set gaps {}
        dict for {seed figures} $a {
            if {[dict exists $b $seed]} {
                lappend gaps [expr {abs([dict get $figures dic_pct] - [dict get $b $seed dic_pct])}]
            }
        }
        if {[llength $gaps] == 0} {
            return ""
        }
        return [::tcl::mathfunc::max {*}$gaps]
    }

    proc csv_columns {} {
        return {run first_seed count mean_dic_pct sigma_dic_pct low_dic_pct high_dic_pct}
    }

    proc number_fault {name field} {
        if {$name ne "run" && ![string is double -strict $field]} {
            return "$name = [list $field] is not a number"
        }
        return ""
    }

    proc read_csv {path} {
        return [::rumble::char::read_generated $path "mismatch table" [csv_columns] [namespace code number_fault]]
    }

    # a mean that rounds to 0 prints without its sign
    proc pct {value} {
        set text [format %.3f $value]
        if {$text eq "-0.000"} {
            return 0.000
        }
        return $text
    }

    proc summary_row {label date seeds stats} {
        set cells [list $label $date $seeds [dict get $stats count]]
        foreach name {mean_pct sigma_pct low_pct high_pct} {
            lappend cells [pct [dict get $stats $name]]
        }
        return "| [join $cells { | }] |"
    }

    # make mc: the runs of make and of signoff sim against the locked rows, the unit pair and the sizing
    proc report {runs first count signoff_spec inputs paths names} {
        variable signoff_samples
        variable same_pct
        variable sigma_limit_pct
        variable spread_limit_pct

        set made [seed_figures $runs $first $count]
        set signoff [read_signoff [file join $signoff_spec values.csv]]
        set own [all_figures [file join $signoff_spec mc]]
        if {[dict size $own] != [dict get $signoff count]} {
            return -code error "$signoff_spec: values.csv counts [dict get $signoff count] samples, and its runs hold [dict size $own]"
        }
        set own_seeds [lsort -integer [dict keys $own]]
        set own_first [lindex $own_seeds 0]
        set own_count [llength $own_seeds]
        set made_stats [summary [dics $made]]
        set unit_path [dict get $inputs unit]
        if {![file isfile $unit_path]} {
            return -code error "unit pair study $unit_path is missing"
        }
        set unit [dict get [::rumble::ngspice::read_values [::rumble::ngspice::read_file $unit_path] {sigma_dic_pct samples} $unit_path] sigma_dic_pct]
        set sizing [dict get [::rumble::checks::read_record [dict get $inputs record]] sigma_pct]
        set gap [largest_gap $made $own]
        set last [expr {$first + $count - 1}]
        set made_date [run_date $runs $made]
        set own_date [run_date [file join $signoff_spec mc] $own]

        set generator "generated by bin/rumble-sizer bench mc report (make mc) from [dict get $names runs] and [dict get $names signoff]; do not edit"
        set rows [list \
            [list make_mc $first $count {*}[lmap name {mean_pct sigma_pct low_pct high_pct} {pct [dict get $made_stats $name]}]] \
            [list signoff_sim $own_first $own_count {*}[lmap name {mean_pct sigma_pct low_pct high_pct} {pct [dict get $signoff $name]}]]]
        ::rumble::char::write_whole [dict get $paths csv] [::rumble::sparam::csv_text $generator [csv_columns] $rows]

        set make_run "make mc SAMPLES=$count FIRST_SEED=$first"
        set signoff_run "signoff sim signoff/cascode135.toml mc --schematic"
        set lines [list "<!-- $generator -->" "" "# Mismatch bench at tt" "" \
            "The bench (benches/mc.tcl with benches/mc.sp) takes one operating point of cascode135 with its own bias cell,\
            with vcc and vdd of the tt corner and each half's CB collectors fed from vcc through a 0 V source.\
            Every device takes its mismatch from the kit's mismatch sections in the run's header, so a seed is a sample.\
            The figure is dic_pct = 100 (Ia - Ib) / ((Ia + Ib) / 2), with Ia and Ib the collector currents of half p and half n.\
            Sigma is the sample standard deviation (n - 1)." "" \
            "| run | date | seeds | count | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) |" \
            "|---|---|---|---|---|---|---|---|" \
            [summary_row "$make_run ([dict get $names runs])" $made_date "$first to $last" $made_stats] \
            [summary_row "$signoff_run, signoff's figures ([dict get $names signoff]/values.csv)" $own_date \
                "$own_first to [lindex $own_seeds end]" $signoff] "" \
            "The locked rows ask for a sigma of at most $sigma_limit_pct % (mismatch_sigma) and for mean -/+ 3 sigma within\
            +/-$spread_limit_pct % (mismatch) over $signoff_samples seeds, and signoff judges them."]
        if {$gap eq ""} {
            lappend lines "" "The two runs share no seed."
        } elseif {$gap < $same_pct} {
            lappend lines "" "Where the two runs share a seed, they print the same dic_pct, so make mc repeats signoff's samples."
        } else {
            lappend lines "" "Where the two runs share a seed, their dic_pct differ by up to [format %.5f $gap] %, so they did not simulate the same cells."
        }
        lappend lines \
            "" "## Against the unit pair and the sizing" "" \
            "| reference | sigma (%) | $count seeds against it | $own_count seeds against it |" "|---|---|---|---|"
        foreach {words value} [list "unit pair, 400 seeds of the hbt_unit pair ([dict get $names unit])" $unit \
            "sizing proc (sigma_pct of [dict get $names record])" $sizing] {
            set cells [list $words [format %.3f $value]]
            foreach stats [list $made_stats $signoff] {
                lappend cells [format "%+.1f %%" [expr {100.0 * ([dict get $stats sigma_pct] - $value) / $value}]]
            }
            lappend lines "| [join $cells { | }] |"
        }
        lappend lines ""
        ::rumble::char::write_whole [dict get $paths report] [join $lines \n]
        return [dict create made $made_stats signoff $signoff unit_pct $unit sizing_pct $sizing gap_pct $gap]
    }

    # bin/rumble-sizer bench mc
    proc command {arguments} {
        namespace upvar ::rumble::paths root root
        variable unit_study
        variable record
        set rest [lassign $arguments bench action]
        switch -- $action {
            seed {
                if {[llength $rest] != 2} {
                    return -code error -errorcode {RUMBLE USAGE} "bench mc seed needs SEED and RUNDIR"
                }
                lassign $rest seed runs
                set figures [run_seed $seed $runs]
                puts "seed $seed: dic_pct = [dict get $figures dic_pct]"
            }
            report {
                lassign $rest runs signoff_spec
                if {$signoff_spec eq ""} {
                    return -code error -errorcode {RUMBLE USAGE} "bench mc report needs RUNDIR and SIGNOFF_RUN"
                }
                set values [::rumble::paths::command_options [lrange $rest 2 end] {first samples} \
                    [dict create first 1 samples 400] "bench mc report"]
                set first [::rumble::checks::first_seed [dict get $values first]]
                set count [::rumble::checks::seed_count [dict get $values samples]]
                set benches [file join $root benches]
                set paths [dict create csv [file join $benches mc.csv] report [file join $benches mc.md]]
                set inputs [dict create unit [file join $root $unit_study] record [file join $root $record]]
                set names [dict create runs [::rumble::paths::project_path $runs] signoff [::rumble::paths::project_path $signoff_spec] \
                    unit $unit_study record $record]
                report $runs $first $count $signoff_spec $inputs $paths $names
                puts [::rumble::ngspice::read_file [dict get $paths report]]
            }
            default {
                return -code error -errorcode {RUMBLE USAGE} "unknown bench mc action [list $action]"
            }
        }
    }
}
