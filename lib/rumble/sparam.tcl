package require cmdline
package require csv

namespace eval ::rumble::sparam {
    variable ports {1 2 3 4}
    variable same_frequency 1e-6
    variable op_names {ic_ma icc_ma vcb_v}
    variable figure_names {gmax_db k_dm mu_dm_min mu_dm_min_ghz mu_cm_min mu_cm_min_ghz gmax_noleads_db ic_ma icc_ma vcb_v}
    variable tolerances {gmax_db 0.5 mu_dm_min 0.03 mu_cm_min 0.03}

    # Without a start the operating point leaves a singular matrix at fast_cold, and each start below fails
    # somewhere that another converges (the bias nodes alone with the cb base resistors shorted at tt, with the
    # bandgap's nodes at fast_cold), so each run tries them in turn.
    variable starts {
        {v(xdut.bias_ce)=1.2 v(xdut.bias_cb)=2.1}
        {v(xdut.bias_ce)=1.2 v(xdut.bias_cb)=2.1 v(xdut.xbias_na)=0.7 v(xdut.xbias_nb)=0.7 v(xdut.xbias_gp)=0.6}
        {v(xdut.xbias_na)=0.7 v(xdut.xbias_nb)=0.7 v(xdut.xbias_gp)=0.6}
    }

    proc band_header {} {
        variable ports
        set header frequency
        foreach i $ports {
            foreach j $ports {
                lappend header s_${i}_$j s_${i}_$j
            }
        }
        return $header
    }

    # {f_hz s4} rows of a band.dat, sorted by frequency
    proc read_band {path} {
        set points {}
        foreach row [lsort -real -index 0 [::rumble::ngspice::read_wrdata $path [band_header]]] {
            set s {}
            foreach {re im} [lrange $row 1 end] {
                lappend s [list $re $im]
            }
            lappend points [list [lindex $row 0] $s]
        }
        return $points
    }

    # one case's figures from the four-port sweep: Gmax and K of the differential mode at f0, and the least mu of
    # each mode over the band with its frequency
    proc case_figures {points f0_hz low_hz high_hz} {
        variable same_frequency
        if {[llength $points] == 0} {
            return -code error "no frequency point"
        }
        set first [lindex $points 0 0]
        set last [lindex $points end 0]
        if {$first > $low_hz * (1 + $same_frequency) || $last < $high_hz * (1 - $same_frequency)} {
            return -code error "the sweep runs from [format %g [expr {$first / 1e9}]] to [format %g [expr {$last / 1e9}]] GHz,\
                not over [format %g [expr {$low_hz / 1e9}]] to [format %g [expr {$high_hz / 1e9}]] GHz"
        }
        set mu_dm {}
        set mu_cm {}
        set at_f0 {}
        foreach point $points {
            lassign $point f s4
            set name "S at [format %g $f] Hz"
            lassign [::rumble::twoport::mixed_mode $s4 $name] dd cc
            lappend mu_dm [list $f [::rumble::twoport::mu_load $dd "Sdd at [format %g $f] Hz"]]
            lappend mu_cm [list $f [::rumble::twoport::mu_load $cc "Scc at [format %g $f] Hz"]]
            if {abs($f - $f0_hz) <= $same_frequency * $f0_hz} {
                set at_f0 [::rumble::twoport::gmax $dd "Sdd at [format %g $f] Hz"]
            }
        }
        if {[llength $at_f0] == 0} {
            return -code error "no point at f0, [format %g [expr {$f0_hz / 1e9}]] GHz"
        }
        lassign [::rumble::twoport::least $mu_dm] dm_f dm
        lassign [::rumble::twoport::least $mu_cm] cm_f cm
        return [dict create gmax_db [dict get $at_f0 db] kind [dict get $at_f0 kind] k_dm [dict get $at_f0 k] \
            mu_dm_min $dm mu_dm_min_ghz [expr {$dm_f / 1e9}] mu_cm_min $cm mu_cm_min_ghz [expr {$cm_f / 1e9}]]
    }

    # the least of each figure over the lead cases, each from its own case, the first where equal; Gmax keeps
    # its kind and K
    proc least_of_cases {cases} {
        if {[llength $cases] == 0} {
            return -code error "no lead case"
        }
        set result {}
        foreach item $cases {
            lassign $item label figures
            foreach {figure others} {gmax_db {kind k_dm} mu_dm_min mu_dm_min_ghz mu_cm_min mu_cm_min_ghz} {
                set value [dict get $figures $figure]
                if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
                    return -code error "case [list $label]: $figure [list $value] is not a number"
                }
                if {![dict exists $result $figure] || $value < [dict get $result $figure]} {
                    dict set result $figure $value
                    foreach other $others {
                        dict set result $other [dict get $figures $other]
                    }
                    dict set result ${figure}_case $label
                }
            }
        }
        return $result
    }

    # what the bench prints; signoff judges every "name = number" line
    proc figure_lines {least noleads op} {
        set lines {}
        foreach {name format} {gmax_db %.3f k_dm %.4f mu_dm_min %.4f mu_dm_min_ghz %.2f mu_cm_min %.4f mu_cm_min_ghz %.2f} {
            lappend lines "$name = [format $format [dict get $least $name]]"
        }
        lappend lines "gmax_noleads_db = [format %.3f [dict get $noleads gmax_db]]"
        foreach name {ic_ma icc_ma vcb_v} {
            lappend lines "$name = [format %.4f [dict get $op $name]]"
        }
        foreach {figure words} {gmax_db "least Gmax" mu_dm_min "least mu of the differential mode" \
            mu_cm_min "least mu of the common mode"} {
            lappend lines "# $words from the lead case [dict get $least ${figure}_case]"
        }
        lappend lines "# Gmax at f0 is [dict get $least kind] in that case"
        return $lines
    }

    # one ngspice run of the bench deck on a netlist: {op figures}
    # a bench deck of the cell in its own folder with signoff's header as header.spice and the files of
    # includes, name -> text, run from each start in turn, first_starts before the bench's own; the log of the
    # first that converges
    proc run_bench {folder deck header includes {first_starts {}}} {
        variable starts
        set deck_path [::rumble::ngspice::prepare $folder $deck [list $header]]
        if {[file tail $header] ne "header.spice"} {
            file rename [file join $folder [file tail $header]] [file join $folder header.spice]
        }
        dict for {name text} $includes {
            ::rumble::char::write_file [file join $folder $name] $text
        }
        set attempts [lmap start [concat $first_starts $starts] {list ".nodeset $start" ".nodeset $start\n"}]
        if {[catch {::rumble::ngspice::run_first $deck_path [file join $folder start.inc] $attempts} log]} {
            return -code error "$deck_path converged from no start\n$log"
        }
        return $log
    }

    proc run_case {folder deck header netlist_text f0_hz low_hz high_hz} {
        variable op_names
        set log [run_bench $folder $deck $header [dict create cells.spice $netlist_text]]
        set op [::rumble::ngspice::read_values $log $op_names "$folder log"]
        if {[catch {case_figures [read_band [file join $folder band.dat]] $f0_hz $low_hz $high_hz} figures]} {
            return -code error "$folder: $figures"
        }
        return [list $op $figures]
    }

    proc env_path {name} {
        global env
        if {![info exists env($name)] || $env($name) eq ""} {
            return -code error "$name is not set: the bench runs under signoff, which sets it"
        }
        return $env($name)
    }

    # the bench under signoff: every lead case of the table and the netlist without leads
    proc main {arguments} {
        set options {
            {spec.arg specs/cascode135.tcl "spec file"}
            {leads.arg benches/leads.csv "lead table"}
            {deck.arg benches/sparam.sp "bench deck"}
            {cell.arg cascode135 "top cell of the netlist"}
        }
        set usage "benches/sparam.tcl \[options\]"
        if {[catch {::cmdline::getoptions arguments $options $usage} values]} {
            return -code error $values
        }
        if {[llength $arguments] > 0} {
            return -code error "benches/sparam.tcl takes options only, not [list $arguments]"
        }
        set netlist [env_path SIGNOFF_NETLIST]
        set header [env_path SIGNOFF_HEADER]
        set root [env_path SIGNOFF_DIR]

        set spec [::rumble::spec::read_spec [dict get $values spec]]
        set f0_hz [expr {[dict get $spec f0_ghz] * 1e9}]
        set low_hz [expr {[dict get $spec band_low_ghz] * 1e9}]
        set high_hz [expr {[dict get $spec band_high_ghz] * 1e9}]
        set cell [dict get $values cell]
        set flat [::rumble::leads::flatten [::rumble::leads::parse [::rumble::ngspice::read_file $netlist] $netlist] $cell $netlist]

        set results {}
        set index 0
        foreach item [::rumble::leads::cases [::rumble::leads::read_table [dict get $values leads]]] {
            lassign $item label leads
            incr index
            set text [::rumble::leads::netlist_text [::rumble::leads::insert $flat $leads] $cell]
            lassign [run_case [file join $root case$index] [dict get $values deck] $header $text $f0_hz $low_hz $high_hz] op figures
            puts "# lead case $index ($label): Gmax [format %.3f [dict get $figures gmax_db]] dB,\
                mu dm [format %.4f [dict get $figures mu_dm_min]], mu cm [format %.4f [dict get $figures mu_cm_min]]"
            lappend results [list $label $figures]
        }
        lassign [run_case [file join $root noleads] [dict get $values deck] $header \
            [::rumble::leads::netlist_text $flat $cell] $f0_hz $low_hz $high_hz] op noleads
        puts [join [figure_lines [least_of_cases $results] $noleads $op] \n]
    }

    # reports of signoff sim runs
    proc read_corner {path} {
        variable figure_names
        if {![file isfile $path]} {
            return -code error "bench output $path is missing"
        }
        return [::rumble::ngspice::read_values [::rumble::ngspice::read_file $path] $figure_names $path]
    }

    # corner -> figures of one signoff sim run, from each corner's command.log
    proc read_run {folder corners} {
        set run {}
        foreach corner $corners {
            dict set run $corner [read_corner [file join $folder $corner command.log]]
        }
        return $run
    }

    # the bench against the prediction at each corner: {corner figure bench predicted gap tolerance within}
    proc compare {run predictions} {
        variable tolerances
        set rows {}
        dict for {corner figures} $run {
            set predicted [dict create gmax_db [dict get $predictions $corner dm gmax_db] \
                mu_dm_min [dict get $predictions $corner dm mu_min] mu_cm_min [dict get $predictions $corner cm mu_min]]
            dict for {figure tolerance} $tolerances {
                set gap [expr {[dict get $figures $figure] - [dict get $predicted $figure]}]
                lappend rows [list $corner $figure [dict get $figures $figure] [dict get $predicted $figure] $gap $tolerance \
                    [expr {abs($gap) <= $tolerance}]]
            }
        }
        return $rows
    }

    proc csv_text {generator columns rows} {
        set lines [list "# $generator" [::csv::join $columns]]
        foreach row $rows {
            lappend lines [::csv::join $row]
        }
        return "[join $lines \n]\n"
    }

    proc number_fault {name field} {
        if {$name ne "corner" && ![string is double -strict $field]} {
            return "$name = [list $field] is not a number"
        }
        return ""
    }

    proc read_csv {path columns} {
        return [::rumble::char::read_generated $path "bench table" $columns [namespace code number_fault]]
    }

    proc corner_columns {} {
        variable figure_names
        return [linsert $figure_names 0 corner]
    }

    proc format_corners {run} {
        set lines [list "| corner | Gmax at 135 GHz (dB) | K at 135 GHz | least mu dm | at (GHz) | least mu cm | at (GHz) | Gmax without leads (dB) | core current (mA) | from vcc (mA) | CB base (V) |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"]
        dict for {corner figures} $run {
            set cells [list $corner]
            foreach {name format} {gmax_db %.2f k_dm %.2f mu_dm_min %.4f mu_dm_min_ghz %.1f mu_cm_min %.4f mu_cm_min_ghz %.1f \
                gmax_noleads_db %.2f ic_ma %.3f icc_ma %.3f vcb_v %.4f} {
                lappend cells [format $format [dict get $figures $name]]
            }
            lappend lines "| [join $cells { | }] |"
        }
        return [join $lines \n]
    }

    proc format_comparison {rows} {
        set lines [list "| corner | figure | bench | predicted | gap | tolerance | within |" "|---|---|---|---|---|---|---|"]
        foreach row $rows {
            lassign $row corner figure bench predicted gap tolerance within
            set format [expr {$figure eq "gmax_db" ? "%.2f" : "%.4f"}]
            set gap [regsub {^-(0\.0+)$} [format $format $gap] {\1}]
            lappend lines [format "| %s | %s | $format | $format | %s | %g | %s |" $corner $figure $bench $predicted $gap \
                $tolerance [expr {$within ? "yes" : "no"}]]
        }
        return [join $lines \n]
    }

    # make sparam: the five corners of a signoff sim run against the headline's prediction
    proc report {spec record rows folder paths names} {
        set corners [dict keys $::rumble::char::cell_corners]
        set run [read_run $folder $corners]
        set leads [::rumble::stabilise::lead_range $spec budget]
        set predictions {}
        foreach corner $corners {
            dict set predictions $corner [::rumble::stabilise::least_prediction $spec $record $rows $corner $leads]
        }
        set comparison [compare $run $predictions]
        set generator "generated by bin/rumble-sizer bench sparam (make sparam) from [dict get $names run],\
            [dict get $names record] and [dict get $names ops]; do not edit"
        ::rumble::char::write_whole [dict get $paths csv] [csv_text $generator [corner_columns] \
            [lmap corner $corners {concat $corner [lmap name [lrange [corner_columns] 1 end] {dict get $run $corner $name}]}]]
        set text [join [list "<!-- $generator -->" "" "# S-parameter bench at the five corners" "" \
            "Each figure is the least over the lead budget's six cases, from [dict get $names run]." "" \
            [format_corners $run] "" "## Against the headline" "" \
            "The prediction is the headline's, the least over the same lead cases." "" \
            [format_comparison $comparison] ""] \n]
        ::rumble::char::write_whole [dict get $paths report] $text
        set outside [lsearch -all -index 6 $comparison 0]
        return [list $run $comparison [llength $outside]]
    }

    # make sparam-stab: the bench at each cb base resistor, one signoff sim run each
    proc stab_columns {} {
        return {stab_ohm corner gmax_db mu_dm_min mu_dm_min_ghz mu_cm_min}
    }

    proc stab_report {runs paths names} {
        set corners [dict keys $::rumble::char::cell_corners]
        set rows {}
        set lines [list "| CB base resistor (ohm) | [join $corners { | }] |" "|---[string repeat {|---} [llength $corners]]|"]
        dict for {ohm folder} $runs {
            set run [read_run $folder $corners]
            set cells [list $ohm]
            dict for {corner figures} $run {
                lappend rows [list $ohm $corner {*}[lmap name [lrange [stab_columns] 2 end] {dict get $figures $name}]]
                lappend cells [format "%.4f, %.2f dB" [dict get $figures mu_dm_min] [dict get $figures gmax_db]]
            }
            lappend lines "| [join $cells { | }] |"
        }
        set generator "generated by bin/rumble-sizer bench stab (make sparam-stab) from [dict get $names runs]; do not edit"
        ::rumble::char::write_whole [dict get $paths csv] [csv_text $generator [stab_columns] $rows]
        ::rumble::char::write_whole [dict get $paths report] [join [list "<!-- $generator -->" "" \
            "# The bench's least mu of the differential mode and Gmax at 135 GHz against the CB base resistor" "" \
            [join $lines \n] ""] \n]
        return $rows
    }
}
