package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1

set root [file dirname [file dirname [file normalize [info script]]]]
::rumble::paths::set_root $root
set scratch [file join [temporaryDirectory] startup_scratch]
file delete -force $scratch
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

# half of vt ln 8 at 27 C, the least ptat voltage of the working state
set least_27_v [expr {0.5 * [::rumble::size::thermal_voltage_v 27] * log(8)}]

# a sample's figures: 15 mA at its operating point in the working state, settled after the ramp
proc figures {{ramp_ma 15.0} args} {
    dict merge [dict create corner tt temp_c 27 seed 1 iop_ma 15.0 vptat_op_v 0.0536 iramp_late_ma $ramp_ma \
        iramp_ma $ramp_ma vptat_ramp_v 0.0536] [dict create {*}$args]
}

proc row {name deviation {fault ""}} {
    dict create name $name corner tt temp_c 27 seed [string range $name 1 end] iop_ma 15.0 \
        iramp_ma [expr {15.0 * (1 + $deviation / 100.0)}] deviation_pct $deviation fault $fault
}

# names and points
test startup-1.1 "a sample's name holds its corner, temperature and seed, and reads back" -body {
    set name [::rumble::startup::sample_name fast_cold -40 17]
    list $name [::rumble::startup::parse_sample $name] [::rumble::startup::parse_sample tt-125-s3]
} -result {fast_cold-m40-s17 {corner fast_cold temp_c -40 seed 17} {corner tt temp_c 125 seed 3}}

test startup-1.2 "a name that is not corner-temp-sSEED fails with the name" -body {
    ::rumble::startup::parse_sample fast_cold-m40-17
} -returnCodes error -result {start-up sample fast_cold-m40-17 is not corner-temp-sSEED}

test startup-1.3 "a temperature off the bias row fails" -body {
    ::rumble::startup::parse_sample tt-m20-s1
} -returnCodes error -result {start-up sample tt-m20-s1 is not at a point of the bias row}

test startup-1.4 "seed 0 fails" -body {
    ::rumble::startup::parse_sample tt-27-s0
} -returnCodes error -result {first seed: 0 is not a whole number of at least 1}

test startup-1.5 "the case holds 40 seeds at fast_cold and at tt and 27 C, make startup 40 at each of the 15 points" -body {
    set case [::rumble::startup::samples $::rumble::startup::case_points $::rumble::startup::count]
    list [llength $case] [lindex $case 0] [lindex $case 39] [lindex $case 40] [lindex $case end] \
        [llength [::rumble::startup::samples [::rumble::size::bias_points] 40]]
} -result {80 fast_cold-m40-s1 fast_cold-m40-s40 tt-27-s1 tt-27-s40 600}

test startup-1.6 "a point takes its corner's sections and supplies and the point's temperature" -body {
    set at [::rumble::startup::point_at fast_cold 27]
    lmap key {process res cap hbt vdd_v vcc_v temp_c} {dict get $at $key}
} -result {ff res_bcs cap_bcs hbt_bcs 1.32 2.75 27}

test startup-1.7 "the header holds the mismatch sections, the seed and the ramp; a skewed corner takes tt's diodes" -body {
    set lines [split [string trim [::rumble::startup::header_text [::rumble::startup::point_at sf_res_bcs -40] 9 models]] \n]
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines 6] [lrange $lines 8 end]
} -result {{.lib models/cornerMOSlv.lib mos_sf_mismatch} {.lib models/cornerRES.lib res_bcs_mismatch} {.lib models/cornerDIO.lib dio_tt} {{.option seed=9} {.temp -40} {.param vdd=1.2} {.param vcc=2.5} {.param ramp=100e-6}}}

test startup-1.8 "the ramp runs to 120 us at 10 ns steps from 0 V and reads the current at 110 and 120 us" -body {
    set text [::rumble::startup::ramp_control]
    list [regexp -line {^tran 10e-9 0.00012001 0 10e-9 uic$} $text] [regexp {at=110e-6} $text] [regexp {at=120e-6} $text]
} -result {1 1 1}

# the verdict of one sample
test startup-2.1 "a settled current 0.999 % over or under its operating point starts" -body {
    lmap ramp {15.14985 14.85015} {
        set verdict [::rumble::startup::verdict [figures $ramp]]
        list [format %.3f [dict get $verdict deviation_pct]] [dict get $verdict fault]
    }
} -result {{0.999 {}} {-0.999 {}}}

test startup-2.2 "a settled current 1.001 % over or under its operating point does not" -body {
    lmap ramp {15.15015 14.84985} {dict get [::rumble::startup::verdict [figures $ramp]] fault}
} -result {{settles at 15.150 mA, +1.00 % off its operating point 15.000 mA, na - nc 53.6 mV} {settles at 14.850 mA, -1.00 % off its operating point 15.000 mA, na - nc 53.6 mV}}

test startup-2.3 "a sample of the second state fails with its current and its ptat voltage" -body {
    dict get [::rumble::startup::verdict [figures 8.154 vptat_ramp_v 0.0021]] fault
} -result {settles at 8.154 mA, -45.64 % off its operating point 15.000 mA, na - nc 2.1 mV}

test startup-2.4 "an operating point just under half of vt ln 8 is not the working state, and just over it is" -body {
    list [dict get [::rumble::startup::verdict [figures 15.0 vptat_op_v [expr {$least_27_v - 1e-5}]]] fault] \
        [dict get [::rumble::startup::verdict [figures 15.0 vptat_op_v [expr {$least_27_v + 1e-5}]]] fault]
} -result {{its operating point is not the working state, na - nc 26.88 mV under 26.89 mV} {}}

test startup-2.5 "a current that moves 0.101 % between the two readings is not settled, 0.099 % is" -body {
    list [dict get [::rumble::startup::verdict [figures 15.0 iramp_late_ma [expr {15.0 / 1.00101}]]] fault] \
        [dict get [::rumble::startup::verdict [figures 15.0 iramp_late_ma [expr {15.0 / 1.00099}]]] fault]
} -result {{not settled after the ramp, 0.101 % between 110 and 120 us} {}}

test startup-2.6 "a missing figure fails" -body {
    ::rumble::startup::verdict [dict remove [figures] iramp_ma]
} -returnCodes error -result {start-up sample has no number iramp_ma}

test startup-2.7 "a garbled figure fails with the sample's name" -body {
    ::rumble::startup::verdict [figures 15.0 name tt-27-s1 iop_ma 15.0x]
} -returnCodes error -result {start-up sample tt-27-s1 has no number iop_ma}

test startup-2.8 "an operating point of no current fails" -body {
    ::rumble::startup::verdict [figures 15.0 iop_ma 0]
} -returnCodes error -result {operating point current 0 mA is not above 0}

# the worst and the failing samples
test startup-3.1 "the largest deviation in magnitude is found with it first or last" -body {
    list [dict get [::rumble::startup::worst [list [row s1 -2.0] [row s2 1.5]]] name] \
        [dict get [::rumble::startup::worst [list [row s1 1.5] [row s2 -2.0]]] name] \
        [dict get [::rumble::startup::worst [list [row s1 0.1] [row s2 2.0] [row s3 -0.2]]] name]
} -result {s1 s2 s2}

test startup-3.2 "no sample has no worst" -body {
    ::rumble::startup::worst {}
} -returnCodes error -result {worst: no sample}

test startup-3.3 "every failing sample is listed with its fault" -body {
    ::rumble::startup::faults [dict create s1 [row s1 0.2] s2 [row s2 -45 stuck] s3 [row s3 0.1] s4 [row s4 3 off]]
} -result {{s2: stuck} {s4: off}}

test startup-3.4 "the points' rows count the failing samples and their currents, in the bias row's order" -body {
    set rows [dict create tt-27-s1 [row s1 0.2] tt-27-s2 [row s2 -45 stuck]]
    dict set rows fast_cold-m40-s1 [dict merge [row s1 -0.3] [dict create corner fast_cold temp_c -40]]
    lmap row [::rumble::startup::point_rows $rows] {
        list [dict get $row corner] [dict get $row temp_c] [dict get $row samples] [dict get $row failing] \
            [dict get $row stuck_ma] [dict get $row worst_seed]
    }
} -result {{tt 27 2 1 8.25 2} {fast_cold -40 1 0 {} 1}}

# sample files and the committed table
test startup-4.1 "a sample file reads back with its corner" -body {
    set path [write_scratch s/sample.txt "corner = tt\ntemp_c = 27\nseed = 4\niop_ma = 14.331\nvptat_op_v = 0.05\niramp_late_ma = 8.154\niramp_ma = 8.154\nvptat_ramp_v = 0.002\n"]
    set figures [::rumble::startup::read_sample $path]
    list [dict get $figures corner] [dict get $figures seed] [dict get $figures iramp_ma]
} -result {tt 4 8.154}

test startup-4.2 "a missing sample file fails with its path" -body {
    ::rumble::startup::read_sample [file join $scratch none sample.txt]
} -returnCodes error -match glob -result {start-up sample */none/sample.txt is missing}

test startup-4.3 "a garbled figure in a sample file fails with its path" -body {
    ::rumble::startup::read_sample [write_scratch g/sample.txt "corner = tt\ntemp_c = 27\nseed = 4\niop_ma = 14.3x\nvptat_op_v = 0.05\niramp_late_ma = 8\niramp_ma = 8\nvptat_ramp_v = 0.002\n"]
} -returnCodes error -match glob -result {*/g/sample.txt: iop_ma = 14.3x is not a number}

test startup-4.4 "a sample file without its corner fails" -body {
    ::rumble::startup::read_sample [write_scratch c/sample.txt "temp_c = 27\nseed = 4\niop_ma = 14.3\nvptat_op_v = 0.05\niramp_late_ma = 8\niramp_ma = 8\nvptat_ramp_v = 0.002\n"]
} -returnCodes error -match glob -result {*/c/sample.txt: no corner}

test startup-4.5 "a table with a garbled current fails with its line" -body {
    ::rumble::startup::read_csv [write_scratch bad.csv "# generated by test\n[join [::rumble::startup::csv_columns] ,]\ntt,27,1,15.0,0.05,15.0,15.0x,0.05,0\n"]
} -returnCodes error -match glob -result {*bad.csv*iramp_ma*not a number*}

test startup-4.6 "a table of no sample fails" -body {
    ::rumble::startup::read_csv [write_scratch empty.csv "# generated by test\n[join [::rumble::startup::csv_columns] ,]\n"]
} -returnCodes error -match glob -result {*empty.csv holds no data row}

test startup-4.7 "the committed table of make startup holds 40 samples at each of the 15 points, and every one starts" -body {
    set rows [::rumble::startup::read_csv [file join $root benches startup.csv]]
    set points [lsort -unique [lmap row [dict values $rows] {list [dict get $row corner] [dict get $row temp_c]}]]
    list [dict size $rows] [llength $points] [::rumble::startup::faults $rows]
} -result {600 15 {}}

# the case: every sample of the top cell, loaded as at the top level, starts from the supply ramp
test startup-5.1 "40 mismatch samples at fast_cold and at tt and 27 C each settle within 1 % of their operating point" -body {
    set jobs [exec nproc]
    set runs [file join $scratch case]
    catch {exec [info nameofexecutable] [file join $root bin rumble-sizer] bench startup case $runs --jobs $jobs 2>@1} message
    set message
} -result {start-up case: every one of the 80 samples starts}

# the planted start-up of the former cell, which lets go at the sense's gate threshold
test startup-6.1 "startup_gate_sense: a sample at fast_cold that the planted start-up leaves in the second state fails" -body {
    set copy [file join $scratch startup_gate_sense]
    file mkdir $copy
    foreach folder {bin lib cells specs benches char} {
        file copy [file join $root $folder] $copy
    }
    exec patch -s -p1 -d $copy -i [file join $root tests faults startup_gate_sense.patch]
    set sizer [list env TCLLIBPATH=[file join $copy lib] [info nameofexecutable] [file join $copy bin rumble-sizer]]
    exec {*}$sizer netlist [file join $copy specs cascode135.tcl]
    set printed [exec {*}$sizer bench startup sample fast_cold-m40-s1 [file join $copy runs]]
    list [regexp -line {^xs3 ns na gnd sub sg13_lv_nmos } [::rumble::ngspice::read_file [file join $copy cells cascode135_bias.spice]]] \
        [regexp {^fast_cold-m40-s1: -4\d\.\d+ %, settles at \S+ mA, } $printed]
} -result {1 1}

file delete -force $scratch
cleanupTests
