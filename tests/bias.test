package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
namespace import ::rumble::bias::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root studies bias_topology]
set scratch [file join [temporaryDirectory] bias_scratch]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc point {corner temp_c key value} {
    dict create corner $corner temp_c $temp_c $key $value
}

# design procs against hand values
test bias-1.1 "vbe 20 times under the reference current: 0.7897 - 0.025865 ln(100/4.2)" -body {
    near [vbe_at_v 0.7897 1e-4 4.2e-6 27] 0.70771 1e-5
} -result ok

test bias-1.2 "a current of 0 fails" -body {
    vbe_at_v 0.7897 1e-4 0 27
} -returnCodes error -match glob -result {*must be above 0*}

test bias-1.3 "five units a half make ten core units a reference unit" -body {
    mirror_ratio 5
} -result 10

test bias-1.4 "a unit count that is not whole fails" -body {
    mirror_ratio 2.5
} -returnCodes error -match glob -result {*2.5*not a whole number*}

test bias-1.5 "reference current 1.5094 mA times 1.0028" -body {
    near [reference_current_a 1.5094e-3 1.0028] 1.513626e-3 1e-9
} -result ok

test bias-1.6 "a trim of 2 is past the range, 1.999 is inside" -body {
    list [catch {reference_current_a 1.5e-3 2.0}] [catch {reference_current_a 1.5e-3 1.999}] [catch {reference_current_a 1.5e-3 0.5}]
} -result {1 0 1}

test bias-1.7 "branch current: 1.5094 mA over 4 x 30" -body {
    near [branch_current_a 1.5094e-3] 12.5783e-6 1e-10
} -result ok

test bias-1.8 "bandgap resistors: r0 = 0.025865 ln 8 / (0.33 x 12.578 uA), r1 = 0.7074 V / (0.67 x 12.578 uA)" -body {
    set ohms [banba_ohm 12.578e-6 0.7074 27]
    list [near [dict get $ohms r0_ohm] 12958 3] [near [dict get $ohms r1_ohm] 83942 10]
} -result {ok ok}

test bias-1.9 "beta multiplier: sqrt(2 / (350 uA/V2 x 5 x 12.578 uA)) x (1 - 1/2)" -body {
    near [betamult_ohm 12.578e-6] 4766.0 1.0
} -result ok

test bias-1.10 "vr resistor: 50 mV at 1.5094 mA is 33.13 ohm; a negative vr fails" -body {
    list [near [vr_ohm 0.05 1.5094e-3] 33.126 0.001] [catch {vr_ohm -0.01 1.5e-3}]
} -result {ok 1}

test bias-1.11 "the committed record's bias keys are the design procs' values, to the record's rounding of the unit current" -body {
    set record [::rumble::checks::read_record [file join $root cells cascode135.size.tcl]]
    set design [design $record bandgap [dict get $record bias_trim] \
        {*}[diode_reference [::rumble::char::read_table [file join $root char npn13G2.csv]]]]
    list [near [dict get $record bias_r0_ohm] [dict get $design r0_ohm] 2.0] \
        [near [dict get $record bias_r1_ohm] [dict get $design r1_ohm] 10.0] \
        [near [dict get $record bias_iref_ma] [expr {[dict get $design iref_a] * 1e3}] 2e-4] \
        [dict get $record bias_mirror_ratio] [near [dict get $record bias_vr_ohm] [dict get $design vr_ohm] 0.006]
} -result {ok ok ok 10 ok}

test bias-1.12 "an unknown candidate fails naming it" -body {
    design {iunit_ma 1.5 n_units_half 5 ce_feed_replica_ohm 4370 cb_vr_v 0.05} nokit 1.0 0.79 1e-4
} -returnCodes error -match glob -result {*nokit*one of bandgap, betamult*}

# centring and picks
test bias-2.1 "centre trim puts 15.094 mA midway between 13 and 17 mA" -body {
    list [near [centre_trim {13.0 17.0} 15.094 1.0] 1.006267 1e-6] [near [centre_trim {17.0 13.0} 15.094 1.0] 1.006267 1e-6]
} -result {ok ok}

test bias-2.2 "no current, or a current of 0, fails" -body {
    list [catch {centre_trim {} 15 1}] [catch {centre_trim {0 15} 15 1}]
} -result {1 1}

test bias-2.3 "worst pick over two points in both orders, the first on a tie" -body {
    set a [point tt 27 error_pct 3.0]
    set b [point slow_hot 125 error_pct -9.0]
    set c [point fast_cold -40 error_pct 3.0]
    list [worst_pick [list $a $b] error_pct] [worst_pick [list $b $a] error_pct] [lindex [worst_pick [list $a $c] error_pct] 0]
} -result {{{3.0 tt/27} {-9.0 slow_hot/125}} {{3.0 tt/27} {-9.0 slow_hot/125}} {3.0 tt/27}}

test bias-2.4 "the candidate of least worst error, in both orders" -body {
    set one [dict create bandgap {worst_pct 14.6} betamult {worst_pct 40.0}]
    set two [dict create betamult {worst_pct 40.0} bandgap {worst_pct 14.6}]
    list [choose $one] [choose $two]
} -result {bandgap bandgap}

# a row of fifteen: just past each limit
proc run_result {icore vcb late end} {
    set op [dict create corner tt temp_c 27 figures [dict create icore_ma $icore idd_ma 0.09 icc_ma [expr {$icore + 3.1}] \
        vcc_v 2.5 vcb_v $vcb vbe_ce_v 0.9 drop_v 0.3 vbe_cb_v 0.9 vbc_ce_v -0.05]]
    set off [dict create figures [dict create icore_ma 0.0]]
    set startup [dict create figures [dict create icore_late_ma $late icore_end_ma $end]]
    list $op $off $startup
}

test bias-3.1 "start-up 1.01 % short fails, 0.99 % passes" -body {
    list [dict get [point_row {*}[run_result 15.0 2.15 15.0 [expr {15.0 * 0.9899}]] 15.0 0.05] started] \
        [dict get [point_row {*}[run_result 15.0 2.15 15.0 [expr {15.0 * 0.9901}]] 15.0 0.05] started]
} -result {0 1}

test bias-3.2 "the cb base off its law by 20.1 mV is listed, by 19.9 mV not" -body {
    set rows [list [point_row {*}[run_result 15.0 2.1701 15.0 15.0] 15.0 0.05] \
        [point_row {*}[run_result 15.0 2.1699 15.0 15.0] 15.0 0.05]]
    lset rows 1 [dict replace [lindex $rows 1] corner slow_hot]
    dict get [summary $rows] off_law
} -result tt/27

test bias-3.3 "an error of 15.01 % is outside the target, 14.99 % is not" -body {
    set rows [list [point_row {*}[run_result 17.2515 2.15 17.2515 17.2515] 15.0 0.05] \
        [point_row {*}[run_result 12.7515 2.15 12.7515 12.7515] 15.0 0.05]]
    lset rows 1 [dict replace [lindex $rows 1] corner slow_hot]
    dict get [summary $rows] outside
} -result tt/27

# jobs and study files
test bias-4.1 "three decks, fifteen points, three modes" -body {
    llength [jobs]
} -result 135

test bias-4.2 "a job name parses, a wrong one fails naming it" -body {
    list [parse_job bandgap-slow_hot-m40-startup] [catch {parse_job bandgap-slow_hot-m41-op} message] $message
} -result {{deck bandgap corner slow_hot temp_c -40 mode startup} 1 {bias job bandgap-slow_hot-m41-op is not a point of the bias row}}

test bias-4.3 "a missing result fails naming it" -body {
    read_result [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt is missing}

test bias-4.4 "a garbled figure fails with its line" -body {
    read_result [write_scratch garbled.txt "job bandgap-tt-27-op\nfigure icore_ma 15.1x\n"]
} -returnCodes error -match glob -result {*garbled.txt line 2:*not a figure}

test bias-4.5 "a result reads back" -body {
    set result [read_result [write_scratch good.txt \
        "job bandgap-tt-27-op\nfigure icore_ma 15.1\nrating tt/27/op xp1 sg13_lv_pmos vgs -0.59\n"]]
    list [dict get $result figures] [dict get [lindex [dict get $result ratings] 0] value_v]
} -result {{icore_ma 15.1} -0.59}

test bias-4.6 "a trim table without a candidate fails naming it" -body {
    read_trims [write_scratch trims.csv "candidate,trim\nbandgap,1.0\n"]
} -returnCodes error -match glob -result {*has no trim for betamult}

test bias-4.7 "a garbled trim fails" -body {
    read_trims [write_scratch trims2.csv "candidate,trim\nbandgap,one\nbetamult,1.0\n"]
} -returnCodes error -match glob -result {*is not candidate,trim}

# the committed study
proc committed_rows {deck} {
    set rows {}
    set channel [open [file join $::study results.csv] r]
    set text [read $channel]
    close $channel
    set header {}
    foreach line [split [string trim $text] \n] {
        if {[string match #* $line]} {
            continue
        }
        set cells [::csv::split $line]
        if {[llength $header] == 0} {
            set header $cells
            continue
        }
        set row {}
        foreach name $header cell $cells {
            dict set row $name $cell
        }
        if {[dict get $row deck] eq $deck} {
            lappend rows $row
        }
    }
    return $rows
}

test bias-5.1 "the chosen bandgap holds the core current within 15 % at all fifteen points" -body {
    set rows [committed_rows bandgap]
    list [llength $rows] [summary_outside $rows]
} -setup {
    proc summary_outside {rows} {
        lmap row $rows {expr {abs([dict get $row error_pct]) > 15.0 ? "[dict get $row corner]/[dict get $row temp_c]" : [continue]}}
    }
} -result {15 {}}

test bias-5.2 "the chosen bandgap's nominal at tt and 27 C is within 5 %" -body {
    set row [lindex [committed_rows bandgap] 1]
    list [dict get $row corner] [dict get $row temp_c] [expr {abs([dict get $row error_pct]) <= 5.0}]
} -result {tt 27 1}

test bias-5.3 "the emitted top gives the hand deck's core current within 0.05 % at every point" -body {
    set gaps {}
    foreach hand [committed_rows bandgap] top [committed_rows top] {
        if {abs([dict get $top icore_ma] / [dict get $hand icore_ma] - 1.0) > 5e-4} {
            lappend gaps "[dict get $hand corner]/[dict get $hand temp_c]"
        }
    }
    set gaps
} -result {}

test bias-5.4 "every run of the chosen bandgap starts within 1 % of its operating point" -body {
    lmap row [committed_rows bandgap] {expr {[dict get $row startup_pct] > 1.0 ? "[dict get $row corner]/[dict get $row temp_c]" : [continue]}}
} -result {}

test bias-5.5 "the cb base of the chosen bandgap is within 20 mV of its clamped law at all fifteen points" -body {
    lmap row [committed_rows bandgap] {expr {abs([dict get $row law_dev_mv]) > 20.0 ? "[dict get $row corner]/[dict get $row temp_c]" : [continue]}}
} -result {}

test bias-5.6 "the bandgap's branch current at tt and 27 C is its equation's within 2 %" -body {
    set record [::rumble::checks::read_record [file join $root cells cascode135.size.tcl]]
    set kit [::rumble::kit::load]
    set values [dict create r0_ohm [dict get $record bias_r0_ohm] r1_ohm [dict get $record bias_r1_ohm]]
    set channel [open [file join $study summary.md] r]
    set text [read $channel]
    close $channel
    regexp {with vbe\(q1\) = ([0-9.]+) V from the run, ([0-9.]+) uA in ngspice} $text -> vna branch
    set hand [expr {1e6 * [hand_branch_a $kit $values $vna res_typ 27]}]
    expr {abs($branch / $hand - 1.0) <= 0.02}
} -result 1

test bias-5.7 "the spec's trim is the one the bandgap's runs used" -body {
    set spec [::rumble::spec::read_spec [file join $root specs cascode135.tcl]]
    expr {[dict get [read_trims [file join $study trims.csv]] bandgap] == [dict get $spec bias_trim]}
} -result 1

cleanupTests
file delete -force $scratch
