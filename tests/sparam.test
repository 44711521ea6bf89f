package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
namespace import ::rumble::twoport::*

set root [file dirname [file dirname [file normalize [info script]]]]
set spec_path [file join $root specs cascode135.tcl]
set scratch [file join [temporaryDirectory] sparam_scratch]
file mkdir $scratch

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# a symmetric four-port from a half sa and the coupling sx between the halves, ports in the bench's order
proc four_port {sa sx} {
    lassign $sa a11 a12 a21 a22
    lassign $sx x11 x12 x21 x22
    list $a11 $a12 $x11 $x12  $a21 $a22 $x21 $x22  $x11 $x12 $a11 $a12  $x21 $x22 $a21 $a22
}

proc difference {a b} {
    lmap x $a y $b {::math::complexnumbers::- $x $y}
}

proc total {a b} {
    lmap x $a y $b {::math::complexnumbers::+ $x $y}
}

# a stable half and three couplings, so that each mode's mu has its least at another frequency
set half {{0.3 -0.2} {0.02 0.01} {2.5 -1.5} {0.4 -0.3}}
set couplings [dict create 1e9 {{0.05 0.0} {0.0 0.0} {0.1 0.0} {0.2 0.0}} 135e9 {{0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}} \
    50e9 {{-0.05 0.0} {0.0 0.0} {0.0 0.0} {-0.3 0.0}} 200e9 {{0.0 0.05} {0.0 0.0} {0.0 0.0} {0.1 0.1}}]
proc sweep_of {frequencies} {
    lmap f $frequencies {list $f [four_port $::half [dict get $::couplings $f]]}
}
set points [sweep_of {1e9 50e9 135e9 200e9}]

# mu of a mode at each frequency, by the two-port procs on the halves' sum or difference
proc mode_mus {sign} {
    lmap f {1e9 50e9 135e9 200e9} {
        set sx [dict get $::couplings $f]
        list $f [mu_load [expr {$sign < 0 ? [difference $::half $sx] : [total $::half $sx]}]]
    }
}

# the bench's figures from a sweep
test sparam-1.1 "Gmax and K at f0 are the differential mode's, from twoport's gmax on the halves' difference" -body {
    set figures [::rumble::sparam::case_figures $points 135e9 1e9 200e9]
    set expected [gmax $half]
    list [near [dict get $figures gmax_db] [dict get $expected db] 1e-12] [near [dict get $figures k_dm] [dict get $expected k] 1e-12] \
        [dict get $figures kind]
} -result {ok ok MAG}

test sparam-1.2 "each mode's least mu and its frequency come from its own matrices" -body {
    set figures [::rumble::sparam::case_figures $points 135e9 1e9 200e9]
    lassign [least [mode_mus -1]] dm_f dm
    lassign [least [mode_mus 1]] cm_f cm
    list [near [dict get $figures mu_dm_min] $dm 1e-12] [dict get $figures mu_dm_min_ghz] [expr {$dm_f / 1e9}] \
        [near [dict get $figures mu_cm_min] $cm 1e-12] [dict get $figures mu_cm_min_ghz] [expr {$cm_f / 1e9}]
} -result {ok 50.0 50.0 ok 1.0 1.0}

test sparam-1.3 "the two modes' least mu fall at different frequencies in the hand case" -body {
    set figures [::rumble::sparam::case_figures $points 135e9 1e9 200e9]
    expr {[dict get $figures mu_dm_min_ghz] != [dict get $figures mu_cm_min_ghz]}
} -result 1

test sparam-1.4 "a sweep that stops short of 200 GHz fails" -body {
    ::rumble::sparam::case_figures [lrange $points 0 2] 135e9 1e9 200e9
} -returnCodes error -result {the sweep runs from 1 to 135 GHz, not over 1 to 200 GHz}

test sparam-1.5 "a sweep with no point at f0 fails" -body {
    ::rumble::sparam::case_figures [sweep_of {1e9 50e9 200e9}] 135e9 1e9 200e9
} -returnCodes error -result {no point at f0, 135 GHz}

test sparam-1.6 "a garbled S-parameter fails with its frequency" -body {
    ::rumble::sparam::case_figures [lreplace $points 1 1 [list 50e9 [lreplace [lindex $points 1 1] 3 3 {nan 0}]]] 135e9 1e9 200e9
} -returnCodes error -result {S at 5e+10 Hz: element 4 {nan 0} has a part that is not finite}

# the least over the lead cases
set case_a {gmax_db 8.0 kind MAG k_dm 3.0 mu_dm_min 1.05 mu_dm_min_ghz 40.0 mu_cm_min 1.10 mu_cm_min_ghz 1.0}
set case_b {gmax_db 7.5 kind MSG k_dm 0.9 mu_dm_min 1.07 mu_dm_min_ghz 30.0 mu_cm_min 1.02 mu_cm_min_ghz 150.0}
proc picks {least} {
    lmap key {gmax_db kind k_dm gmax_db_case mu_dm_min mu_dm_min_ghz mu_dm_min_case mu_cm_min mu_cm_min_ghz mu_cm_min_case} {
        dict get $least $key
    }
}

test sparam-2.1 "each figure is the least over the cases, each from its own case, with a first" -body {
    picks [::rumble::sparam::least_of_cases [list [list a $case_a] [list b $case_b]]]
} -result {7.5 MSG 0.9 b 1.05 40.0 a 1.02 150.0 b}

test sparam-2.2 "the same with b first" -body {
    picks [::rumble::sparam::least_of_cases [list [list b $case_b] [list a $case_a]]]
} -result {7.5 MSG 0.9 b 1.05 40.0 a 1.02 150.0 b}

test sparam-2.3 "no case fails" -body {
    ::rumble::sparam::least_of_cases {}
} -returnCodes error -result {no lead case}

test sparam-2.4 "a figure that is not a number fails with its case" -body {
    ::rumble::sparam::least_of_cases [list [list a [dict replace $case_a mu_cm_min nan]]]
} -returnCodes error -result {case a: mu_cm_min nan is not a number}

# reading ngspice's output
test sparam-3.1 "the band file's header names every S-parameter of the four ports twice" -body {
    set header [::rumble::sparam::band_header]
    list [llength $header] [lrange $header 0 4] [lindex $header end]
} -result {33 {frequency s_1_1 s_1_1 s_1_2 s_1_2} s_4_4}

test sparam-3.2 "a band file is read into sorted four-ports" -body {
    set row1 [concat 2e9 [lrepeat 32 0.1]]
    set row2 [concat 1e9 [lrepeat 31 0.2] 0.3]
    set path [write_scratch band.dat "[join [::rumble::sparam::band_header]]\n[join $row1]\n[join $row2]\n"]
    set points [::rumble::sparam::read_band $path]
    list [lindex $points 0 0] [llength [lindex $points 0 1]] [lindex $points 0 1 end]
} -result {1e9 16 {0.2 0.3}}

test sparam-3.3 "a missing band file fails" -body {
    ::rumble::sparam::read_band [file join $scratch none.dat]
} -returnCodes error -match glob -result {ngspice output */none.dat is missing}

test sparam-3.4 "a band file with a column short fails" -body {
    set path [write_scratch short.dat "[join [lrange [::rumble::sparam::band_header] 0 end-2]]\n[join [lrepeat 31 0.1]]\n"]
    ::rumble::sparam::read_band $path
} -returnCodes error -match glob -result {*short.dat: column s_4_4 is missing from the header*}

test sparam-3.5 "a bench log without a figure fails with its name" -body {
    ::rumble::sparam::read_corner [write_scratch command.log "gmax_db = 7.7\nk_dm = 5\n"]
} -returnCodes error -match glob -result {*command.log: no value printed for mu_dm_min}

test sparam-3.6 "a garbled figure in a bench log fails" -body {
    set names {gmax_db k_dm mu_dm_min mu_dm_min_ghz mu_cm_min mu_cm_min_ghz gmax_noleads_db ic_ma icc_ma vcb_v}
    ::rumble::sparam::read_corner [write_scratch garbled.log [join [lmap name $names {expr {$name eq "k_dm" ? "k_dm = 5x" : "$name = 1"}}] \n]]
} -returnCodes error -match glob -result {*garbled.log: k_dm = 5x is not a number}

# the lead table against the spec's budget
test sparam-4.1 "the committed lead table holds the budget's cases, as the headline takes them" -body {
    set spec [::rumble::spec::read_spec $spec_path]
    set budget [::rumble::stabilise::lead_range $spec budget]
    set found {}
    foreach item [::rumble::leads::cases [::rumble::leads::read_table [file join $root benches leads.csv]]] {
        set values {}
        foreach lead [lindex $item 1] {
            dict set values [dict get $lead lead] [dict get $lead l_ph]
        }
        lappend found [list [dict get $values cb_p] [dict get $values cb_n] [dict get $values emitter_p] [dict get $values emitter_n] \
            [dict get $values riser_p] [dict get $values riser_n] [dict get $values tie] [dict get $values ground]]
    }
    set expected {}
    foreach case [::rumble::stabilise::lead_cases $budget] {
        lassign $case cb emitter
        lappend expected [list $cb $cb $emitter $emitter $emitter $emitter [dict get $budget tie] [dict get $budget ground]]
    }
    expr {[lsort $found] eq [lsort $expected] ? "ok" : "$found, not $expected"}
} -result ok

test sparam-4.2 "the budget states inductance alone, as the predictor takes it" -body {
    lsort -unique [lmap lead [::rumble::leads::read_table [file join $root benches leads.csv]] {dict get $lead r_ohm}]
} -result 0

# the bench against the headline at the same point and lead cases
set corner_rows [::rumble::sparam::read_csv [file join $root benches sparam.csv] [::rumble::sparam::corner_columns]]
proc committed_run {} {
    set run {}
    foreach row $::corner_rows {
        dict set run [dict get $row corner] $row
    }
    return $run
}
proc comparison_at {corner} {
    set spec [::rumble::spec::read_spec $::spec_path]
    set record [::rumble::checks::read_record [file join $::root cells cascode135.size.tcl]]
    set rows [::rumble::char::read_ops_table [file join $::root char cascode135.ops.csv]]
    ::rumble::kit::load
    set leads [::rumble::stabilise::lead_range $spec budget]
    set predictions [dict create $corner [::rumble::stabilise::least_prediction $spec $record $rows $corner $leads]]
    set run [dict create $corner [dict get [committed_run] $corner]]
    lmap row [::rumble::sparam::compare $run $predictions] {
        lassign $row - figure bench predicted gap tolerance within
        expr {$within ? "$figure ok" : "$figure [format %.4f $bench] against [format %.4f $predicted]"}
    }
}

foreach {number corner} {5.1 tt 5.2 slow_hot 5.3 fast_cold} {
    test sparam-$number "the bench at $corner within 0.5 dB and 0.03 of mu of the prediction, both modes" -body {
        comparison_at $corner
    } -result {{gmax_db ok} {mu_dm_min ok} {mu_cm_min ok}}
}

test sparam-5.4 "a gap just past the tolerance is outside it, in either sense" -body {
    set predictions [dict create tt [dict create dm [dict create gmax_db 10.0 mu_min 1.05] cm [dict create mu_min 1.05]]]
    set run [dict create tt [dict create gmax_db 10.5001 mu_dm_min 1.0199 mu_cm_min 1.0801]]
    lmap row [::rumble::sparam::compare $run $predictions] {lindex $row 6}
} -result {0 0 0}

test sparam-5.5 "the same just inside" -body {
    set predictions [dict create tt [dict create dm [dict create gmax_db 10.0 mu_min 1.05] cm [dict create mu_min 1.05]]]
    set run [dict create tt [dict create gmax_db 9.5001 mu_dm_min 1.0201 mu_cm_min 1.0799]]
    lmap row [::rumble::sparam::compare $run $predictions] {lindex $row 6}
} -result {1 1 1}

test sparam-5.6 "the committed report names its generator and every corner" -body {
    list [llength $corner_rows] [lmap row $corner_rows {dict get $row corner}]
} -result {5 {tt slow_hot fast_cold sf_res_bcs fs_res_wcs}}

test sparam-5.7 "a generated table without its generator line fails" -body {
    ::rumble::sparam::read_csv [write_scratch plain.csv "corner,gmax_db\ntt,1\n"] {corner gmax_db}
} -returnCodes error -match glob -result {*plain.csv: the first line does not name its generator}

test sparam-5.8 "a generated table with a figure that is not a number fails with its line" -body {
    ::rumble::sparam::read_csv [write_scratch garbled.csv "# generated by hand for a test\ncorner,gmax_db\ntt,7.7\nslow_hot,7.7dB\n"] {corner gmax_db}
} -returnCodes error -match glob -result {*garbled.csv line 4: gmax_db = 7.7dB is not a number}

# the sweep of the cb base resistor
set stab_rows [::rumble::sparam::read_csv [file join $root benches sparam_stab.csv] [::rumble::sparam::stab_columns]]

test sparam-6.1 "the sweep's chosen 0.5 ohm gives the bench's own figures at every corner" -body {
    set run [committed_run]
    lmap row [lsearch -all -inline -index 1 $stab_rows 0.5] {
        set corner [dict get $row corner]
        expr {[dict get $row gmax_db] == [dict get $run $corner gmax_db] && [dict get $row mu_dm_min] == [dict get $run $corner mu_dm_min]}
    }
} -result {1 1 1 1 1}

test sparam-6.2 "the sweep holds 0, 0.5, 5 and 20 ohm at the five corners" -body {
    list [lsort -unique -real [lmap row $stab_rows {dict get $row stab_ohm}]] [llength $stab_rows]
} -result {{0 0.5 5 20} 20}

# the bench under signoff
test sparam-7.1 "the bench fails when signoff has not set its netlist" -body {
    list [catch {exec env -u SIGNOFF_NETLIST [info nameofexecutable] [file join $root benches sparam.tcl] 2>@1} message] $message
} -match glob -result {1 {sparam bench: SIGNOFF_NETLIST is not set*}}

test sparam-7.2 "a netlist that lacks a lead's net fails before any run" -body {
    set netlist [write_scratch cells.spice ".subckt cascode135 a b\nr1 a b 1\n.ends\n"]
    set code [catch {exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$netlist SIGNOFF_DIR=$scratch \
        [info nameofexecutable] [file join $root benches sparam.tcl] 2>@1} message]
    list $code $message
} -match glob -result {1 {sparam bench: lead ground: net gnd is not in the netlist*}}

test sparam-7.3 "the printed figures are name = number lines, with the cases in comment lines" -body {
    set least [::rumble::sparam::least_of_cases [list [list a $case_a]]]
    set lines [::rumble::sparam::figure_lines $least {gmax_db 8.25} {ic_ma 15 icc_ma 18 vcb_v 2.1}]
    list [lrange $lines 0 1] [lindex $lines 6] [string match "# *" [lindex $lines end]]
} -result {{{gmax_db = 8.000} {k_dm = 3.0000}} {gmax_noleads_db = 8.250} 1}

file delete -force $scratch
cleanupTests
