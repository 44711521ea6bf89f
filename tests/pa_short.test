package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [temporaryDirectory] pa_short_scratch]
file mkdir $scratch

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# a cell whose gain drops by 10^(slope (p - crossing)) dB and whose cb vce is a given proc of the drive
proc cell_figures {p crossing {slope 0.125} {vce {expr {2.0}}}} {
    set drop [expr {10 ** ($slope * ($p - $crossing))}]
    dict create gain_db [expr {12.0 - ($p <= -20 ? 0.0 : $drop)}] vce_cb_peak [apply [list p $vce] $p]
}

# the points short_next asks for, in its order, on such a cell
proc short_points {crossing {slope 0.125} {vce {expr {2.0}}}} {
    set points {}
    set order {}
    while {[set p [::rumble::pa::short_next $points]] ne ""} {
        if {[llength $order] > 31} {
            error "no end after $order"
        }
        dict set points $p [cell_figures $p $crossing $slope $vce]
        lappend order $p
    }
    return $order
}

test pa-short-1.1 {the short form starts at the lowest drive and then probes the compression at -4 dBm} {
    list [::rumble::pa::short_next {}] [::rumble::pa::short_next [dict create -20 [cell_figures -20 -3.4]]]
} {-20 -4}

test pa-short-1.2 {a gain that falls 1 dB at -3.4 dBm is bracketed by -4 and -3, then come the top drive's points} {
    short_points -3.4
} {-20 -4 -3 4 7 10}

test pa-short-1.3 {a fall of 1 dB below the first probe is bracketed from above} {
    short_points -5.4
} {-20 -4 -6 -5 4 7 10}

test pa-short-1.4 {a fall of 1 dB at -1.7 dBm takes the secant of the two nearest drops} {
    short_points -1.7 0.12
} {-20 -4 -2 -1 4 7 10}

test pa-short-1.5 {a gain 0.999 dB down at -3 dBm is not compressed there, and 1.001 dB down is} {
    set points [dict create -20 {gain_db 12.0} -4 {gain_db 11.2} -2 {gain_db 10.5}]
    set before [::rumble::pa::compression_next [dict replace $points -3 {gain_db 11.001}]]
    set after [::rumble::pa::compression_next [dict replace $points -3 {gain_db 10.999}]]
    list $before $after
} {{} {}}

# drops of 0.8 dB at -4 and 2 dB at 0 dBm cross 1 dB at -4 + 4 log10(1.25) / log10(2.5) = -3.03 dBm
test pa-short-1.6 {the bracket is the least compressed point and the point below it, whatever the order of the points} {
    set forward [dict create -20 {gain_db 12.0} -6 {gain_db 11.5} -4 {gain_db 11.2} 0 {gain_db 10.0} 2 {gain_db 9.0}]
    set backward [dict create 2 {gain_db 9.0} 0 {gain_db 10.0} -4 {gain_db 11.2} -6 {gain_db 11.5} -20 {gain_db 12.0}]
    set one [::rumble::pa::compression_next $forward]
    list $one [string equal $one [::rumble::pa::compression_next $backward]]
} {-3 1}

test pa-short-1.7 {a gain that never falls 1 dB up to the top drive fails} -body {
    short_points 30
} -returnCodes error -match glob -result {the gain falls by no more than 0.* dB up to 10 dBm, so P1dB is not in the short form}

test pa-short-1.8 {a gain that rises above its small-signal value still moves the search on} {
    ::rumble::pa::compression_next [dict create -20 {gain_db 12.0} -4 {gain_db 12.1}]
} 10

# a cb vce with a peak of height at drive at, falling by curvature a dB squared
proc hill {at height {curvature 0.006}} {
    list expr "$height - $curvature * (\$p - $at) ** 2"
}

test pa-short-2.1 {the vertex of the parabola through (2, -6), (4, 2) and (7, -1) is (5, 3)} {
    lmap value [::rumble::pa::parabola_vertex 2 -6 4 2 7 -1] {format %.9g $value}
} {5 3}

test pa-short-2.2 {three points on a line or bent upward give the middle one} {
    list [::rumble::pa::parabola_vertex 1 1 2 2 3 3] [::rumble::pa::parabola_vertex 1 2 2 1 3 2]
} {{2 2} {2 1}}

test pa-short-2.3 {a parabola through two points at one drive fails} -body {
    ::rumble::pa::parabola_vertex 1 1 1 2 3 3
} -returnCodes error -result {a parabola needs three drives apart, not 1, 1 and 3}

test pa-short-2.4 {a peak of the cb's vce at 5.4 dBm adds the grid point at its vertex and then the one on its side} {
    lrange [short_points -3.4 0.125 [hill 5.4 2.65]] 6 end
} {5 6}

test pa-short-2.9 {a peak at 5.2 dBm adds its vertex's grid point alone} {
    lrange [short_points -3.4 0.125 [hill 5.2 2.65]] 6 end
} {5}

test pa-short-2.5 {a peak at the top drive adds nothing} {
    short_points -3.4 0.125 {expr {1.5 + 0.05 * $p}}
} {-20 -4 -3 4 7 10}

test pa-short-2.6 {a lower peak is refined when its vertex lies 4.9 mV under the largest, and not at 5.1 mV} {
    # a peak at 5 dBm and a rise to the top drive, whose value sets the gap
    set near {expr {$p >= 10 ? 2.0949 + 0.0 : 2.09 - 0.006 * ($p - 5) ** 2}}
    set far {expr {$p >= 10 ? 2.0951 : 2.09 - 0.006 * ($p - 5) ** 2}}
    list [lrange [short_points -3.4 0.125 $near] 6 end] [lrange [short_points -3.4 0.125 $far] 6 end]
} {5 {}}

test pa-short-2.7 {the larger of two peaks is found whichever comes first in drive} {
    set low_first {expr {$p <= 5 ? 2.10 - 0.006 * ($p - 5) ** 2 : 2.09 - 0.006 * ($p - 8) ** 2}}
    set high_first {expr {$p <= 5 ? 2.09 - 0.006 * ($p - 5) ** 2 : 2.10 - 0.006 * ($p - 8) ** 2}}
    set found {}
    foreach vce [list $low_first $high_first] {
        set order [short_points -3.4 0.125 $vce]
        lappend found [::tcl::mathfunc::max {*}[lmap p $order {dict get [cell_figures $p -3.4 0.125 $vce] vce_cb_peak}]]
    }
    set found
} {2.1 2.1}

test pa-short-2.8 {a peak whose neighbours are the grid points beside it adds nothing} {
    ::rumble::pa::peak_next [dict create 4 {vce_cb_peak 2.0} 5 {vce_cb_peak 2.1} 6 {vce_cb_peak 2.05}]
} {}

set nodes {bias_ce bias_cb}

test pa-short-3.1 {with no point settled every sink starts at 0} {
    ::rumble::pa::predict_sinks {} 0 $nodes
} {bias_ce 0.0 bias_cb 0.0}

test pa-short-3.2 {between two settled points the sinks lie straight in drive power} {
    set sinks [::rumble::pa::predict_sinks {{0 {bias_ce 1e-6 bias_cb -2e-6}} {10 {bias_ce 10e-6 bias_cb 7e-6}}} 3 $nodes]
    set x [expr {10 ** 0.3}]
    list [near [dict get $sinks bias_ce] [expr {1e-6 + 9e-6 * ($x - 1) / 9}] 1e-15] \
        [near [dict get $sinks bias_cb] [expr {-2e-6 + 9e-6 * ($x - 1) / 9}] 1e-15]
} {ok ok}

test pa-short-3.3 {above the highest settled point the sinks go on from the two highest} {
    set sinks [::rumble::pa::predict_sinks {{10 {bias_ce 10e-6 bias_cb 0}} {0 {bias_ce 1e-6 bias_cb 0}}} \
        [expr {10 * log10(19)}] $nodes]
    near [dict get $sinks bias_ce] 19e-6 1e-15
} ok

test pa-short-3.4 {below the lowest settled point the sinks fall straight to none at no drive} {
    near [dict get [::rumble::pa::predict_sinks {{10 {bias_ce 10e-6 bias_cb 0}}} 0 $nodes] bias_ce] 1e-6 1e-15
} ok

test pa-short-3.5 {a settled point without a node's sink fails} -body {
    ::rumble::pa::predict_sinks {{0 {bias_ce 1e-6}} {10 {bias_ce 2e-6}}} 3 $nodes
} -returnCodes error -result {no settled sink for bias_cb}

test pa-short-4.1 {a first pass steps with the slope carried from the point before, later passes with their own} {
    set first [::rumble::pa::secant_slopes {a 1.0} {a 3.0} {} {a 0.5}]
    set later [::rumble::pa::secant_slopes {a 1.0} {a 3.0} {{a 0.0} {a 3.0}} {a 0.5}]
    list [::rumble::pa::step_sinks {a 1.0} {a 3.0} $first] [::rumble::pa::step_sinks {a 1.0} {a 3.0} $later] \
        [::rumble::pa::secant_slopes {a 1.0 b 1.0} {a 3.0 b 2.0} {} {a 0.5}]
} {{a 5.0} {a 3.0} {a 0.5 b 0.0}}

# run_point as the short form calls it, each point's figures from the test cell and its sinks what it was given
proc fake_run_point {root deck header balun flat cell units p f0 sinks start periods slopes} {
    lappend ::calls [list $p $periods $sinks $start $slopes]
    set figures [cell_figures $p -3.4]
    set settled [dict map {node value} $sinks {expr {1e-7 * 10 ** ($p / 10.0)}}]
    return [list $figures $settled start$p [dict create bias_ce 0.25]]
}

set test_units {{name xcb_p1 role cb c outn b bcb_p e mid_p1} {name xce_p1 role ce c mid_p1 b base_p e emit_p1}}

test pa-short-4.2 {the short form runs its points in order, each with predicted sinks, the last start and slopes} -setup {
    rename ::rumble::pa::run_point ::rumble::pa::run_point_kept
    rename fake_run_point ::rumble::pa::run_point
    set ::calls {}
} -body {
    set pairs [::rumble::pa::run_short root deck header balun flat cell $test_units 135e9]
    set third [lindex $::calls 2]
    list [lmap pair $pairs {lindex $pair 0}] [lmap call $::calls {lindex $call 0}] [lsort -unique [lmap call $::calls {lindex $call 1}]] \
        [lindex $::calls 0 2] [near [dict get [lindex $third 2] base_p] [expr {1e-7 * 10 ** (-0.3)}] 1e-15] \
        [lindex $third 3] [lindex $third 4]
} -cleanup {
    rename ::rumble::pa::run_point fake_run_point
    rename ::rumble::pa::run_point_kept ::rumble::pa::run_point
} -result {{-20 -4 -3 4 7 10} {-20 -4 -3 4 7 10} 40 {bias_ce 0.0 bias_cb 0.0 base_p 0.0} ok start-4 {bias_ce 0.25}}

test pa-short-4.3 {a short form that wants more than its count of points fails} -setup {
    rename ::rumble::pa::run_point ::rumble::pa::run_point_kept
    rename fake_run_point ::rumble::pa::run_point
    set kept $::rumble::pa::max_short_points
    set ::rumble::pa::max_short_points 5
} -body {
    ::rumble::pa::run_short root deck header balun flat cell $test_units 135e9
} -cleanup {
    set ::rumble::pa::max_short_points $kept
    rename ::rumble::pa::run_point fake_run_point
    rename ::rumble::pa::run_point_kept ::rumble::pa::run_point
} -returnCodes error -result {the short form wants a drive point more than its 5, at 10 dBm after -20, -4, -3, 4, 7 dBm}

# the comparison

set corners {tt slow_hot fast_cold sf_res_bcs fs_res_wcs}
set good_row {points {-20 -4 -3 4 7 10} cpu_s 150.0 vce_cb_peak_short 2.1 vce_cb_peak_full 2.1 vce_ce_peak_short 1.3
    vce_ce_peak_full 1.3 ic_unit_avg_ma_short 2.0 ic_unit_avg_ma_full 2.0 gain_db_short 8.5 gain_db_full 8.5
    psat_dbm_short 7.4 psat_dbm_full 7.4 p1db_dbm_short 4.0 p1db_dbm_full 4.0}

proc rows_with {changes} {
    lmap corner $::corners {
        set row [dict merge [dict create corner $corner] $::good_row]
        if {$corner eq "fast_cold"} {
            set row [dict merge $row $changes]
        }
        set row
    }
}

test pa-short-5.1 {the committed comparison holds the five corners, each figure within its tolerance and the cpu time in its budget} {
    ::rumble::pa::short_faults [::rumble::pa::read_short [file join $root benches pa_short.csv]]
} {}

test pa-short-5.2 {each figure just inside its tolerance passes and just past it fails, either side of the full sweep} {
    set result {}
    dict for {name tolerance} $::rumble::pa::short_tolerances {
        lassign $tolerance limit unit
        set full [dict get $good_row ${name}_full]
        set step [expr {$unit eq "%" ? $limit * $full : $limit}]
        set counts {}
        foreach factor {0.99 1.01 -0.99 -1.01} {
            lappend counts [llength [::rumble::pa::short_faults [rows_with [list ${name}_short [expr {$full + $factor * $step}]]]]]
        }
        lappend result $name $counts
    }
    set result
} {vce_cb_peak {0 1 0 1} vce_ce_peak {0 1 0 1} ic_unit_avg_ma {0 1 0 1} gain_db {0 1 0 1} psat_dbm {0 1 0 1} p1db_dbm {0 1 0 1}}

test pa-short-5.3 {a fault names the corner, the figure and both values} {
    ::rumble::pa::short_faults [rows_with {vce_cb_peak_short 2.094}]
} {{fast_cold: vce_cb_peak is 2.094 in the short form and 2.1 in the full sweep, 0.006 apart, past 0.005}}

test pa-short-5.4 {a corner's cpu time of 300 s is within the budget and 300.1 s is not} {
    list [llength [::rumble::pa::short_faults [rows_with {cpu_s 300.0}]]] [::rumble::pa::short_faults [rows_with {cpu_s 300.1}]]
} {0 {{fast_cold: the short form took 300.1 s of cpu time, past 300 s}}}

test pa-short-5.5 {a comparison that lacks a corner fails} {
    ::rumble::pa::short_faults [lrange [rows_with {}] 0 3]
} {{the comparison holds the corners tt, slow_hot, fast_cold, sf_res_bcs, not tt, slow_hot, fast_cold, sf_res_bcs, fs_res_wcs}}

proc short_file {name lines} {
    write_scratch $name [join [linsert $lines 0 "# generated by a test" [join [::rumble::pa::short_columns] ,]] \n]\n
}

set good_line "tt,-20 -4 -3 4 7 10,150.0,2.1,2.1,1.3,1.3,2.0,2.0,8.5,8.5,7.4,7.4,4.0,4.0"

test pa-short-5.6 {a written comparison reads back} {
    dict get [lindex [::rumble::pa::read_short [short_file good.csv [list $good_line]]] 0] points
} {-20 -4 -3 4 7 10}

test pa-short-5.7 {a missing comparison fails} -body {
    ::rumble::pa::read_short [file join $scratch nothere.csv]
} -returnCodes error -match glob -result {comparison of the short form */nothere.csv is missing}

test pa-short-5.8 {a garbled figure fails naming its line} -body {
    ::rumble::pa::read_short [short_file garbled.csv [list [string map {8.5,8.5 8.5,8.x5} $good_line]]]
} -returnCodes error -match glob -result {*garbled.csv line 3: gain_db_full = 8.x5 is not a number}

test pa-short-5.9 {garbled drive points fail} -body {
    ::rumble::pa::read_short [short_file points.csv [list [string map {{-3 4} {-3 four}} $good_line]]]
} -returnCodes error -match glob -result {*points.csv line 3: drive points * are not numbers}

test pa-short-5.10 {a cut line fails} -body {
    ::rumble::pa::read_short [short_file cut.csv [list [join [lrange [split $good_line ,] 0 9] ,]]]
} -returnCodes error -match glob -result {*cut.csv line 3: 10 fields, not 15}

test pa-short-5.11 {a comparison without its generator line fails} -body {
    ::rumble::pa::read_short [write_scratch nogen.csv "[join [::rumble::pa::short_columns] ,]\n$good_line\n"]
} -returnCodes error -match glob -result {*nogen.csv: the first line does not name its generator}

# a command.log of the bench at tt, with the lines given left out
proc signoff_log {name {without {}}} {
    set lines {}
    foreach figure $::rumble::pa::figure_names {
        lappend lines "$figure = 1.0"
    }
    lappend lines "# drive points -20 -4 -3 4 7 10 dBm" "# cpu time 151.2 s"
    set lines [lmap line $lines {expr {[string match $without $line] ? [continue] : $line}}]
    write_scratch $name/tt/command.log "[join $lines \n]\n"
    file join $::scratch $name
}

test pa-short-6.1 {signoff's figures come with the short form's drive points and cpu time} {
    set run [dict get [::rumble::pa::read_signoff [signoff_log full] tt] tt]
    list [dict get $run points] [dict get $run cpu_s] [dict get $run gain_db]
} {{-20 -4 -3 4 7 10} 151.2 1.0}

test pa-short-6.2 {a bench output without its drive points fails} -body {
    ::rumble::pa::read_signoff [signoff_log nopoints {# drive*}] tt
} -returnCodes error -match glob -result {*command.log: no line of the short form's drive points}

test pa-short-6.3 {a bench output without its cpu time fails} -body {
    ::rumble::pa::read_signoff [signoff_log nocpu {# cpu*}] tt
} -returnCodes error -match glob -result {*command.log: no cpu time of the short form}

file delete -force $scratch
cleanupTests
