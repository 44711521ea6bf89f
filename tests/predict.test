package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::predict::* ::rumble::twoport::cascade ::rumble::twoport::common_base \
    ::rumble::twoport::shunt_input ::rumble::twoport::exchange3

set root [file dirname [file dirname [file normalize [info script]]]]
set spec_path [file join $root specs cascode135.tcl]
set spec [::rumble::spec::read_spec $spec_path]
set record [::rumble::checks::read_record [file join $root cells cascode135.size.tcl]]
set ops_path [file join $root char cascode135.ops.csv]
set rows [::rumble::char::read_ops_table $ops_path]
set scratch [makeDirectory predict_scratch]
set sizer [list [info nameofexecutable] [file join $root bin rumble-sizer]]
set kit [::rumble::kit::load]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

proc matrix_near {m expected tolerance} {
    foreach element $m other $expected index {1 2 3 4} {
        foreach part $element part_expected $other {
            if {abs($part - $part_expected) > $tolerance} {
                return "element $index: $element, not $other"
            }
        }
    }
    return ok
}

# grid points {f_hz} from GHz; grid_hz reads the frequency alone
proc points {freqs_ghz} {
    lmap f $freqs_ghz {list [expr {$f * 1e9}]}
}

# the table's grid: 10 a decade from 1 to 199.5 GHz, then 200 and 135 GHz, in order
proc table_grid_ghz {} {
    set freqs {}
    for {set k 0} {$k <= 23} {incr k} {
        lappend freqs [format %.6g [expr {10 ** ($k / 10.0)}]]
    }
    lsort -real [concat $freqs 200 135]
}

# grid 1 to 200 GHz, f0 135 GHz
proc grid_of {freqs_ghz} {
    grid_hz [points $freqs_ghz] 1e9 200e9 135e9
}

test predict-1.1 "the table's grid from 1 to 200 GHz holding 135 GHz passes: 24 points at 10 a decade, 135 and 200" -body {
    set freqs [grid_of [table_grid_ghz]]
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs end] [expr {[lsearch -exact -real $freqs 135e9] >= 0}]
} -result {26 1000000000.0 200000000000.0 1}

test predict-1.2 "a grid that starts at 1.26 GHz fails" -body {
    grid_of [lrange [table_grid_ghz] 1 end]
} -returnCodes error -result {the frequency grid runs from 1.259 to 200 GHz and does not span 1-200 GHz}

test predict-1.3 "a grid that ends at 199.5 GHz fails" -body {
    grid_of [lrange [table_grid_ghz] 0 end-1]
} -returnCodes error -result {the frequency grid runs from 1 to 199.5 GHz and does not span 1-200 GHz}

test predict-1.4 "a grid without f0 fails" -body {
    grid_of [lsearch -all -inline -not [table_grid_ghz] 135]
} -returnCodes error -result {the frequency grid does not hold f0, 135 GHz}

test predict-1.5 "a grid that holds 10 GHz twice fails" -body {
    grid_of [lsort -real [concat [table_grid_ghz] 10]]
} -returnCodes error -result {the frequency grid holds 10 GHz twice}

# with s11 = 0, delta = -s12 s21 = 0.2j and mu = 1/(|s22| + |s12 s21|) = 1/(|s22| + 0.2)
proc s_with {s22} {
    list {0.0 0.0} {0.0 0.1} {-2.0 0.0} [list $s22 0.0]
}

proc hand_sweep {pairs} {
    lmap {f s22} $pairs {list [expr {$f * 1e9}] [s_with $s22]}
}

test predict-2.1 "mu 1/1.25 = 0.8, 1/0.8 = 1.25, 1/1.0 = 1.0: least at the first point, 130 GHz; at f0 K = (1 - 0.36 + 0.04)/0.4 = 1.7, MAG = 20 (1.7 - sqrt(1.89)) = 6.5045, 8.1321 dB" -body {
    set figures [sweep_figures [hand_sweep {130 1.05 135 0.6 140 0.8}] 135e9]
    list [near [dict get $figures mu_min] 0.8 1e-12] [dict get $figures mu_min_ghz] \
        [near [dict get $figures gmax_db] 8.1321 1e-4] [dict get $figures kind] [near [dict get $figures k_f0] 1.7 1e-12] \
        [llength [dict get $figures mus]]
} -result {ok 130.0 ok MAG ok 3}

test predict-2.2 "mu 1.0, 1/1.1 = 0.909, 0.8: least at the last point, 140 GHz; at f0 K = (1 - 0.81 + 0.04)/0.4 = 0.575, MSG = 2/0.1 = 20, 13.0103 dB" -body {
    set figures [sweep_figures [hand_sweep {130 0.8 135 0.9 140 1.05}] 135e9]
    list [near [dict get $figures mu_min] 0.8 1e-12] [dict get $figures mu_min_ghz] \
        [near [dict get $figures gmax_db] 13.0103 1e-4] [dict get $figures kind] [near [dict get $figures k_f0] 0.575 1e-12]
} -result {ok 140.0 ok MSG ok}

test predict-2.3 "a sweep without a point at f0 fails" -body {
    sweep_figures [hand_sweep {130 0.8 140 1.05}] 135e9
} -returnCodes error -result {no grid point at f0, 135 GHz}

# devices whose substrate port is tied to the emitter alone, through y33
proc decoupled {y y33} {
    lassign $y y11 y12 y21 y22
    list $y11 $y12 {0.0 0.0} $y21 $y22 {0.0 0.0} {0.0 0.0} {0.0 0.0} $y33
}

set ce_two {{0.02 0.01} {-0.001 -0.002} {0.08 -0.03} {0.005 0.004}}
set cb_two {{0.03 0.02} {-0.002 -0.003} {0.1 -0.05} {0.006 0.005}}
set ce_y33 {0.001 0.002}
set cb_y33 {0.002 0.001}

# nothing between the devices and ground but 1e-12 ohm, no lead, and feeds of 1e15 ohm
set bare [dict create n 3 ballast_ohm 1e-12 ballast_bypass_f 1e-13 bypass_ohm 0 bypass_to ground emitter_lead_h 0 \
    ground_lead_h 0 ce_feed_ohm 1e15 in_damp_ohm 0 in_damp_f 0 out_damp_ohm 0 out_damp_f 0 \
    stab_ohm 1e-12 stab_end_f 0 cb_lead_h 0 tie_lead_h 0 tie_bypass_f 1e3 tie_ohm 0 cb_source_ohm 25 cb_source_f 0 \
    in_line_ohm 0 in_line_f 0 out_line_ohm 0 out_line_f 0 ce_feed_end_f 0 bypass_end_f 0 in_damp_end_f 0 out_damp_end_f 0 \
    in_line_end_f 0 out_line_end_f 0 ce_feed_head_ohm 0 bypass_head_ohm 0 in_damp_head_ohm 0 out_damp_head_ohm 0 \
    in_line_head_ohm 0 out_line_head_ohm 0]

# half_y takes the three-ports scaled to n units, the cb's with its base common
proc half_of {net mode} {
    set n [dict get $net n]
    half_y $net [times [decoupled $::ce_two $::ce_y33] $n] \
        [exchange3 [times [decoupled $::cb_two $::cb_y33] $n]] 135e9 $mode
}

# the cb's substrate sits on the node between the devices, since its base is grounded
test predict-3.1 "dm of a bare half is the ce times 3 into the common-base cb times 3, with the cb's 3 y33 on the node between" -body {
    set cb [shunt_input [common_base [times $cb_two 3]] [lindex [times [list $cb_y33] 3] 0]]
    set expected [cascade [times $ce_two 3] $cb]
    set plain [cascade [times $ce_two 3] [common_base [times $cb_two 3]]]
    list [matrix_near [half_of $bare dm] $expected 1e-12] [expr {[matrix_near [half_of $bare dm] $plain 1e-6] ne "ok"}]
} -result {ok 1}

test predict-3.2 "cm equals dm with no tie or ground lead and the tie shorted by 1000 F" -body {
    matrix_near [half_of $bare cm] [half_of $bare dm] 1e-12
} -result ok

test predict-3.3 "the ground return carries both halves in cm: 2 pH of it there is the emitter lead 1 + 2 x 2 = 5 pH in dm" -body {
    set grounded [dict replace $bare emitter_lead_h 1e-12 ground_lead_h 2e-12]
    set cm [half_of $grounded cm]
    list [matrix_near $cm [half_of [dict replace $bare emitter_lead_h 5e-12] dm] 1e-12] \
        [expr {[matrix_near $cm [half_of $grounded dm] 1e-6] ne "ok"}]
} -result {ok 1}

test predict-3.5 "a paired bypass of 1 pF and 10 ohm across 100 ohm at 10 GHz: 100 || (5 - j7.958) = 5.306 - j7.177 ohm in dm, 100 ohm in cm" -body {
    set net {ballast_ohm 100.0 ballast_bypass_f 1e-12 bypass_ohm 10.0 bypass_to pair bypass_end_f 0 bypass_head_ohm 0}
    set w [expr {2 * 3.141592653589793 * 10e9}]
    list [matrix_near [list [unit_emitter $net $w dm]] {{5.3058 -7.1767}} 1e-4] [unit_emitter $net $w cm]
} -result {ok {100.0 0.0}}

test predict-3.6 "the same bypass to ground: 100 || (10 - j15.915) = 10.955 - j12.884 ohm in both modes" -body {
    set net {ballast_ohm 100.0 ballast_bypass_f 1e-12 bypass_ohm 10.0 bypass_to ground bypass_end_f 0 bypass_head_ohm 0}
    set w [expr {2 * 3.141592653589793 * 10e9}]
    list [matrix_near [list [unit_emitter $net $w dm]] {{10.9550 -12.8836}} 1e-4] \
        [matrix_near [list [unit_emitter $net $w cm]] [list [unit_emitter $net $w dm]] 1e-12]
} -result {ok ok}

test predict-3.7 "a damping network of 0 F is none; 50 ohm and 1 pF at 10 GHz take 1/(50 - j15.915) = 0.018160 + j0.005780 S" -body {
    set w [expr {2 * 3.141592653589793 * 10e9}]
    list [series_rc 50 0 $w] [matrix_near [list [series_rc 50 1e-12 $w]] {{0.018160 0.005780}} 1e-6]
} -result {{0.0 0.0} ok}

test predict-3.8 "an output damping network adds its admittance to y22 alone" -body {
    set damped [dict replace $bare out_damp_ohm 50 out_damp_f 1e-12]
    set w [expr {2 * 3.141592653589793 * 135e9}]
    lassign [half_of $bare dm] a b c d
    matrix_near [half_of $damped dm] [list $a $b $c [::math::complexnumbers::+ $d [series_rc 50 1e-12 $w]]] 1e-12
} -result ok

test predict-3.4 "the caps of the network follow the corner: cap_wcs at slow_hot is 1.1 x 200 fF of tie bypass and 1.1 x 700 fF of ballast bypass" -body {
    set ce [unit_ys $rows slow_hot ce]
    set net [network $spec [dict replace $record tie_bypass_ff 200 ballast_bypass_ff 700 out_damp_ff 280] $ce slow_hot]
    list [dict get $net n] [near [dict get $net tie_bypass_f] 220e-15 1e-20] [near [dict get $net ballast_bypass_f] 770e-15 1e-20] \
        [near [dict get $net out_damp_f] 308e-15 1e-20]
} -result {5 ok ok ok}

test predict-4.1 "the committed cell at tt with the spec's leads: dm Gmax 15.41 dB (MAG), least mu 1.0694 at 1 GHz" -body {
    set dm [dict get [predict $spec $record $rows tt] dm]
    list [near [dict get $dm gmax_db] 15.41 0.01] [dict get $dm kind] [near [dict get $dm mu_min] 1.0694 0.0001] \
        [format %.1f [dict get $dm mu_min_ghz]]
} -result {ok MAG ok 1.0}

test predict-4.2 "rumble-sizer predict prints the same dm row" -body {
    set printed [exec {*}$sizer predict $spec_path]
    list [string match "specs/cascode135.tcl at tt\n*" $printed] [string match "*\n| dm | 15.41 | MAG | * | 1.0694 | 1.0 |*" $printed]
} -result {1 1}

test predict-4.3 "an unknown corner fails naming it" -body {
    predict $spec $record $rows nowhere
} -returnCodes error -result {unknown corner nowhere (one of tt, slow_hot, fast_cold, sf_res_bcs, fs_res_wcs)}

test predict-4.4 "a record at 1.6 mA a unit against the table's 1.5094 mA fails" -body {
    predict $spec [dict replace $record iunit_ma 1.6] $rows tt
} -returnCodes error -result {the operating-point table was run at 1.5094 mA a unit, not the record's 1.6 mA}

# a copy of the project whose ops table the tests change
set project [file join $scratch project]
foreach folder {specs cells char} {
    file mkdir [file join $project $folder]
}
file copy [file join $root bin] [file join $root lib] $project
file copy $spec_path [file join $project specs]
file copy [file join $root cells cascode135.size.tcl] [file join $project cells]
set project_table [file join $project char cascode135.ops.csv]
set table_lines [split [string trim [::rumble::ngspice::read_file $ops_path]] \n]

# exit code, whether the message matches and whether a figure was printed
proc predict_copy {pattern args} {
    set code [catch {exec [info nameofexecutable] [file join $::project bin rumble-sizer] predict \
        [file join $::project specs cascode135.tcl] {*}$args 2>@1} output options]
    if {$code != 0 && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code [string match $pattern $output] [string match "*| dm |*" $output]
}

# line 3 is the first data row
proc with_row {fields} {
    write_lines $::project_table [lreplace $::table_lines 2 2 [join $fields ,]]
}

proc first_row {} {
    split [lindex $::table_lines 2] ,
}

test predict-5.1 "the copy with the committed table prints the figures" -body {
    write_lines $project_table $table_lines
    predict_copy "*| dm | 15.41 | MAG |*"
} -result {0 1 1}

test predict-5.2 "a missing ops table fails naming it" -body {
    file delete $project_table
    predict_copy "rumble-sizer: operating-point table *cascode135.ops.csv is missing"
} -result {1 1 0}

test predict-5.3 "a field x fails naming its line and column" -body {
    with_row [lreplace [first_row] 12 12 x]
    predict_copy "rumble-sizer: *cascode135.ops.csv line 3: y11_re_ms = x is not a number"
} -result {1 1 0}

test predict-5.4 "a line of 29 fields fails" -body {
    with_row [lrange [first_row] 0 end-1]
    predict_copy "rumble-sizer: *cascode135.ops.csv line 3: 29 fields, not 30"
} -result {1 1 0}

test predict-5.5 "a header without vcs_v fails" -body {
    write_lines $project_table [lreplace $table_lines 1 1 [join [lsearch -all -inline -not [split [lindex $table_lines 1] ,] vcs_v] ,]]
    predict_copy "rumble-sizer: *cascode135.ops.csv: column vcs_v is missing"
} -result {1 1 0}

test predict-5.6 "a table without its generator line fails" -body {
    write_lines $project_table [lrange $table_lines 1 end]
    predict_copy "rumble-sizer: *cascode135.ops.csv: the first line does not name its generator"
} -result {1 1 0}

# the row's corner is the table's fault, not the command line's, so the message names the table and the line
test predict-5.7 "a row at an unknown corner fails naming the table, the line and the corner" -body {
    with_row [lreplace [first_row] 0 0 nowhere]
    predict_copy "rumble-sizer: *cascode135.ops.csv line 3: *unknown corner nowhere*"
} -result {1 1 0}

test predict-5.8 "a role other than ce or cb fails" -body {
    with_row [lreplace [first_row] 2 2 cc]
    predict_copy "rumble-sizer: *cascode135.ops.csv line 3: role cc is not ce or cb"
} -result {1 1 0}

test predict-5.9 "predict without a spec fails" -body {
    list [catch {exec {*}$sizer predict 2>@1} message] [string match "rumble-sizer: predict needs a spec file\nusage:*" $message]
} -result {1 1}

test predict-5.10 "--corner without its value fails naming the option" -body {
    list [catch {exec {*}$sizer predict $spec_path --corner 2>@1} message] \
        [string match "rumble-sizer: predict: Option \"corner\" requires an argument\nusage:*" $message] \
        [string match "*| dm |*" $message]
} -result {1 1 0}

test predict-5.13 "an unknown option fails naming it" -body {
    list [catch {exec {*}$sizer predict $spec_path --colour tt 2>@1} message] \
        [string match "rumble-sizer: predict: Illegal option \"-colour\"\nusage:*" $message]
} -result {1 1}

test predict-5.11 "an extra argument fails naming it" -body {
    list [catch {exec {*}$sizer predict $spec_path extra 2>@1} message] [string match "rumble-sizer: predict does not take extra\n*" $message]
} -result {1 1}

test predict-5.12 "--corner nowhere fails naming it" -body {
    list [catch {exec {*}$sizer predict $spec_path --corner nowhere 2>@1} message] [string match "rumble-sizer: unknown corner nowhere *" $message]
} -result {1 1}

test predict-6.1 "rppd of 100 ohm at 2 um: (100 - 70/2) x (2 + 0.012)/260 = 65 x 2.012/260 = 0.50300 um" -body {
    near [::rumble::kit::rppd_body_um $kit 100 2] 0.503 1e-12
} -result ok

test predict-6.2 "rppd widths: 10.91 ohm needs 3 x 70/10.91 = 19.25 um, so 19.5 um; 1000 ohm needs 0.21 um, so the least 0.5 um" -body {
    lmap r {10.91 1000} {dict get [::rumble::kit::rppd_geometry $kit $r] w_um}
} -result {19.5 0.5}

test predict-6.3 "30 ohm is below the ends' 70/2 = 35 ohm at 2 um" -body {
    ::rumble::kit::rppd_body_um $kit 30 2
} -returnCodes error -result {rppd of 30 ohm cannot be drawn 2 um wide: its ends alone are 35.00 ohm}

test predict-6.4 "cap_cmim of 583.7 fF: 1.5 s^2 + 0.16 s = 583.7 gives s = 19.673 um, 19.675 um on the grid" -body {
    set side [dict get [::rumble::kit::cmim_geometry $kit 583.7e-15] w_um]
    list $side [near [expr {1.5 * 19.673 ** 2 + 0.16 * 19.673}] 583.7 0.05]
} -result {19.675 ok}

test predict-6.13 "each end of a 210 x 0.5385 um rppd: 90 aF/um2 x 0.5 x 1.3985 x 210 + 25 aF/um x 211.3985 = 18.50 fF" -body {
    list [near [::rumble::kit::rppd_end_f $kit 210 0.5385 1] 18.500e-15 1e-17] \
        [near [::rumble::kit::rppd_drawn_end_f $kit 1.0] [::rumble::kit::rppd_end_f $kit 210.0 0.54 1] 1e-30]
} -result {ok ok}

test predict-6.14 "10 ohm with j0.01 S across it is 10/(1 + j0.1) = 9.901 - j0.990 ohm; 50 ohm and 50 ohm in parallel are 25 ohm" -body {
    list [matrix_near [list [shunted {10.0 0.0} {0.0 0.01}]] {{9.90099 -0.990099}} 1e-5] [parallel_z {50.0 0.0} {50.0 0.0}]
} -result {ok {25.0 0.0}}

test predict-6.15 "in dm the stabilising resistor's ends put 18.5 fF across it: with no capacitance the cb base is the bare resistor" -body {
    set net [dict replace $bare stab_ohm 1.0 stab_end_f 18.5e-15]
    expr {[matrix_near [half_of $net dm] [half_of [dict replace $net stab_end_f 0] dm] 1e-9] ne "ok"}
} -result 1

test predict-3.9 "100 ohm with 100 fF across it at 10 GHz: 100/(1 + j0.62832) = 71.6957 - j45.0477 ohm; none where the resistor is 0" -body {
    set w [expr {2 * 3.141592653589793 * 10e9}]
    list [matrix_near [list [inline_z 100 100e-15 $w]] {{71.6957 -45.0477}} 1e-4] [inline_z 0 100e-15 $w]
} -result {ok {0.0 0.0}}

# a real two-port with 10 ohm in series: d = 1 + 10 y11
test predict-3.10 "10 ohm in series with port 1: y11 0.02/1.2, y22 0.01 + 10 x 0.001 x 0.05/1.2; the same as adding 10 ohm to z11" -body {
    set y {{0.02 0.0} {-0.001 0.0} {0.05 0.0} {0.01 0.0}}
    set z [::rumble::twoport::y_to_z $y]
    lset z 0 [list [expr {[lindex $z 0 0] + 10.0}] [lindex $z 0 1]]
    list [matrix_near [series_input $y {10.0 0.0}] {{0.0166667 0} {-0.000833333 0} {0.0416667 0} {0.0104167 0}} 1e-7] \
        [matrix_near [series_input $y {10.0 0.0}] [::rumble::twoport::z_to_y $z] 1e-12]
} -result {ok ok}

test predict-3.11 "10 ohm in series with port 2 is the same as adding it to z22" -body {
    set y {{0.02 0.003} {-0.001 0.0} {0.05 -0.01} {0.01 0.002}}
    set z [::rumble::twoport::y_to_z $y]
    lset z 3 [list [expr {[lindex $z 3 0] + 10.0}] [lindex $z 3 1]]
    matrix_near [series_output $y {10.0 0.0}] [::rumble::twoport::z_to_y $z] 1e-12
} -result ok

test predict-3.12 "the tie resistor and the bias source leave dm alone and move cm" -body {
    set tied [dict replace $bare tie_bypass_f 200e-15 ground_lead_h 1e-12 stab_ohm 1.0]
    set changed [dict replace $tied tie_ohm 5.0 cb_source_ohm 57.0 cb_source_f 50e-15]
    list [matrix_near [half_of $changed dm] [half_of $tied dm] 1e-15] [expr {[matrix_near [half_of $changed cm] [half_of $tied cm] 1e-9] ne "ok"}] \
        [expr {[matrix_near [half_of [dict replace $tied tie_ohm 5.0] cm] [half_of $tied cm] 1e-9] ne "ok"}] \
        [expr {[matrix_near [half_of [dict replace $tied cb_source_f 50e-15] cm] [half_of $tied cm] 1e-9] ne "ok"}]
} -result {ok 1 1 1}

# branch 5 + j(0.3142 - 79.5775) ohm, source 1/(0.017544 + j0.0031416) = 55.229 - j9.890 ohm, their
# parallel 31.454 - j26.945 ohm, counted twice
test predict-3.16 "the tie node at 10 GHz: 5 pH, 5 ohm and 200 fF beside 57 ohm with 50 fF is 2 x (31.454 - j26.945) ohm" -body {
    set w [expr {2 * 3.141592653589793 * 10e9}]
    matrix_near [list [tie_z {tie_ohm 5.0 tie_lead_h 5e-12 tie_bypass_f 200e-15 cb_source_ohm 57.0 cb_source_f 50e-15} $w]] \
        {{62.908 -53.890}} 2e-3
} -result ok

test predict-3.13 "in-line elements at both ports move both modes" -body {
    set inline [dict replace $bare in_line_ohm 100.0 in_line_f 100e-15 out_line_ohm 20.0 out_line_f 500e-15]
    list [expr {[matrix_near [half_of $inline dm] [half_of $bare dm] 1e-9] ne "ok"}] \
        [expr {[matrix_near [half_of $inline cm] [half_of $bare cm] 1e-9] ne "ok"}]
} -result {1 1}

# the sheet goes 1.49 times in rsil and 1.12 times in rppd at slow_hot, but the ends of the drawn resistor
# do not follow the sheet's corner: 18 of rsil's 230 ohm and 70 of rppd's, whose ends fall with temperature
# rsil of 625 ohm is 0.5 um wide in three bars, each end 0.5 x (3 x 14.545 + 2 turns + head) um of area
# and its edge; the feed's 874 ohm rppd is one bar, 0.5 x 1.445 um
test predict-3.18 "every resistor brings its drawn ends' capacitance, and an absent one none" -body {
    set ce [unit_ys $rows slow_hot ce]
    set net [network $spec [dict replace $record out_damp_ohm 625 out_damp_kind rsil ce_feed_ohm 874 ce_feed_kind rppd \
        in_damp_ohm 0 in_damp_ff 0 out_line_ohm 0 out_line_ff 0 in_line_ohm 83 in_line_ff 1061] $ce slow_hot]
    list [near [dict get $net out_damp_end_f] [::rumble::kit::resistor_drawn_end_f $kit rsil 625] 1e-24] \
        [near [dict get $net ce_feed_end_f] [::rumble::kit::resistor_drawn_end_f $kit rppd 874] 1e-24] \
        [dict get $net in_damp_end_f] [dict get $net out_line_end_f] [expr {[dict get $net in_line_end_f] > 0}]
} -result {ok ok 0.0 0.0 1}

# 10 fF at each end of a 100 ohm, 100 fF damping branch with heads of 0 ohm, at 100 GHz: j w Ce + 1/(R + 1/(j w (C + Ce)))
test predict-3.19 "a damping branch whose ends have no head resistance: its ends' capacitance at the node and beside the capacitor" -body {
    set w [expr {2 * 3.141592653589793 * 100e9}]
    set x [expr {1.0 / ($w * 110e-15)}]
    set expected [list [expr {100.0 / (1e4 + $x * $x)}] [expr {$x / (1e4 + $x * $x) + $w * 10e-15}]]
    matrix_near [list [::rumble::predict::damping_y 100.0 100e-15 10e-15 0.0 $w]] [list $expected] 1e-12
} -result ok

# rsil of 1721 ohm at res_typ and 27 C, grounded at its far end, at 135 GHz: 0.8149 mS + j 5.078 mS in ngspice 45 with
# the kit's model, against 0.5811 mS with the ends' 6.06 fF at the terminals and 0.8186 mS with them behind the 9 ohm heads
test predict-3.20 "an end's capacitance behind its head: the conductance of a grounded rsil of 1721 ohm at 135 GHz within 1 % of ngspice" -body {
    set w [expr {2 * 3.141592653589793 * 135e9}]
    set r [::rumble::kit::corner_ohm $kit rsil 1721 res_typ 27]
    set end [::rumble::predict::series_rc [::rumble::kit::resistor_head_ohm $kit rsil 1721 27] [::rumble::kit::resistor_drawn_end_f $kit rsil 1721] $w]
    set g [expr {1.0 / $r + [lindex $end 0]}]
    expr {abs($g - 0.8149e-3) / 0.8149e-3 < 0.01 ? "ok" : $g}
} -result ok

test predict-3.14 "each resistor takes its kind's value at the corner: 230 ohm drawn in rsil is 1.48 times at slow_hot, in rppd 1.06 times" -body {
    set ce [unit_ys $rows slow_hot ce]
    set rsil [network $spec [dict replace $record out_damp_ohm 230 out_damp_kind rsil] $ce slow_hot]
    set rppd [network $spec [dict replace $record out_damp_ohm 230 out_damp_kind rppd] $ce slow_hot]
    list [format %.2f [expr {[dict get $rsil out_damp_ohm] / 230.0}]] [format %.2f [expr {[dict get $rppd out_damp_ohm] / 230.0}]] \
        [near [dict get $rsil out_damp_ohm] [::rumble::kit::corner_ohm $kit rsil 230 res_wcs 125] 1e-9]
} -result {1.48 1.06 ok}

# the kit's formula against the ops deck's own ngspice measure of the drawn feed and stabilising resistor
test predict-3.15 "the network's feed and stabilising resistor lie within 0.1 % of the table's measured ones at every corner" -body {
    set misses {}
    foreach corner [dict keys $::rumble::char::cell_corners] {
        set ce [unit_ys $rows $corner ce]
        set net [network $spec $record $ce $corner]
        foreach key {ce_feed_ohm stab_ohm} column {feed_ohm stab_ohm} {
            if {![::rumble::char::within_pct [dict get $net $key] [dict get $ce $column] 0.1]} {
                lappend misses "$corner $key [dict get $net $key] against [dict get $ce $column]"
            }
        }
    }
    set misses
} -result {}

# ngspice at 15 dB and mu -0.9 at 15.8489 GHz in both modes, and a drop of 0.2 dB for the added lead;
# the predictor off by the gaps in one mode
proc compared {mode gmax_gap mu_gap drop_gap {mu_ghz 15.8489}} {
    set simulated [dict create dm [mode_figures 15.0 -0.9 15.8489] cm [mode_figures 15.0 -0.9 15.8489]]
    set predicted $simulated
    dict set predicted $mode [mode_figures [expr {15.0 + $gmax_gap}] [expr {-0.9 + $mu_gap}] $mu_ghz]
    set simulated_lead $simulated
    dict set simulated_lead dm gmax_db 14.8
    set predicted_lead $predicted
    dict set predicted_lead dm gmax_db [expr {[dict get $predicted dm gmax_db] - 0.2 - $drop_gap}]
    dict get [::rumble::checks::compare_cell $predicted $simulated $predicted_lead $simulated_lead] within
}

test predict-6.5 "gmax 0.501 dB above or below fails, 0.499 dB passes, in either mode" -body {
    lmap mode {dm cm} {lmap gap {0.501 -0.501 0.499 -0.499} {compared $mode $gap 0 0}}
} -result {{0 0 1 1} {0 0 1 1}}

test predict-6.6 "mu 0.0301 above or below fails, 0.0299 passes, in either mode" -body {
    lmap mode {dm cm} {lmap gap {0.0301 -0.0301 0.0299 -0.0299} {compared $mode 0 $gap 0}}
} -result {{0 0 1 1} {0 0 1 1}}

test predict-6.7 "a lead drop 0.201 dB more or less than ngspice's fails, 0.199 dB passes" -body {
    lmap gap {0.201 -0.201 0.199 -0.199} {compared dm 0 0 $gap}
} -result {0 0 1 1}

test predict-6.8 "least mu two grid steps from ngspice's fails, one passes, above and below, in either mode" -body {
    lmap mode {dm cm} {lmap f {25.1189 10 19.9526 12.5893} {compared $mode 0 0 0 $f}}
} -result {{0 0 1 1} {0 0 1 1}}

test predict-6.9 "the figures name the gaps: 0.6 dB high in dm" -body {
    set simulated [dict create dm [mode_figures 15.0 -0.9 15.8489] cm [mode_figures 15.0 -0.9 15.8489]]
    set predicted [dict replace $simulated dm [mode_figures 15.6 -0.9 15.8489]]
    set figures [::rumble::checks::compare_cell $predicted $simulated $predicted $simulated]
    lmap key {dm_gmax_pred_db dm_gmax_sim_db dm_mu_grid_steps dm_within cm_within lead_drop_within within} {dict get $figures $key}
} -result {15.60 15.00 0 0 1 1 0}

test predict-6.10 "a frequency off the grid has no grid steps" -body {
    ::rumble::checks::grid_steps [dict get [mode_figures 15.0 -0.9 15.8489] mus] 13 15.8489
} -returnCodes error -result {grid_steps: 13 GHz is not on the grid}

set band_header {frequency dd11 dd11 dd12 dd12 dd21 dd21 dd22 dd22 cc11 cc11 cc12 cc12 cc21 cc21 cc22 cc22}

test predict-6.11 "band.dat is read into dm and cm sweeps, sorted by frequency" -body {
    set path [write_lines [file join $scratch band.dat] [list $band_header \
        "140e9 [lrepeat 16 0.5]" "135e9 1 2 3 4 5 6 7 8 -1 -2 -3 -4 -5 -6 -7 -8"]]
    lassign [::rumble::checks::read_band $path] dm cm
    list [llength $dm] [lindex $dm 0] [lindex $cm 0]
} -result {2 {135e9 {{1 2} {3 4} {5 6} {7 8}}} {135e9 {{-1 -2} {-3 -4} {-5 -6} {-7 -8}}}}

test predict-6.12 "a band.dat line of 16 fields fails naming its line" -body {
    set path [write_lines [file join $scratch short_band.dat] [list $band_header "135e9 [lrepeat 15 0.5]"]]
    ::rumble::checks::read_band $path
} -returnCodes error -match glob -result {*short_band.dat line 2: 16 fields, not 17*}

# figures of a committed .out file in studies/predict_check
proc check_values {name names} {
    set text [::rumble::ngspice::read_file [file join $::root studies predict_check $name]]
    if {![string match "# generated by bin/rumble-sizer study *" $text]} {
        error "$name does not name its generator"
    }
    return [::rumble::ngspice::read_values $text $names $name]
}

# gaps past the tolerances of the issue: 0.5 dB of gmax, 0.03 of mu, one grid step, 0.2 dB of the lead's drop
test predict-7.1 "the committed check meets every tolerance at tt and slow_hot, recomputed from its figures" -body {
    set names {}
    foreach corner {tt slow_hot} {
        foreach mode {dm cm} {
            foreach figure {gmax_pred_db gmax_sim_db mu_min_pred mu_min_sim mu_grid_steps} {
                lappend names ${corner}_${mode}_$figure
            }
        }
        lappend names ${corner}_lead_drop_pred_db ${corner}_lead_drop_sim_db
    }
    set values [check_values predict_check.out $names]
    set misses {}
    foreach corner {tt slow_hot} {
        foreach mode {dm cm} {
            set key ${corner}_$mode
            if {abs([dict get $values ${key}_gmax_pred_db] - [dict get $values ${key}_gmax_sim_db]) > 0.5} {
                lappend misses "$key gmax"
            }
            if {abs([dict get $values ${key}_mu_min_pred] - [dict get $values ${key}_mu_min_sim]) > 0.03} {
                lappend misses "$key mu"
            }
            if {[dict get $values ${key}_mu_grid_steps] > 1} {
                lappend misses "$key mu frequency"
            }
        }
        if {abs([dict get $values ${corner}_lead_drop_pred_db] - [dict get $values ${corner}_lead_drop_sim_db]) > 0.2} {
            lappend misses "$corner lead drop"
        }
    }
    set misses
} -result {}

test predict-7.4 "the committed check at the spec's own leads meets the tolerances in both modes at tt and slow_hot" -body {
    set values [check_values predict_check.out {tt_spec_leads_within slow_hot_spec_leads_within spec_leads_within}]
    dict values $values
} -result {1 1 1}

# the record's 7.5468 mA through 0.13 ohm of rsil drops 0.98 mV, through 0.14 ohm 1.06 mV; 195.5 ohm draws
# 0.26 % over the table's 195.07 ohm
test predict-8.1 "a table run for another output drop than the record's fails just past 1 mV, and one for another ballast past 0.1 %" -body {
    set ce [unit_ys $rows tt ce]
    set cb [unit_ys $rows tt cb]
    list [catch {::rumble::predict::table_fits $spec [dict replace $record out_line_ohm 0.13 out_line_kind rsil] $ce $cb tt}] \
        [catch {::rumble::predict::table_fits $spec [dict replace $record out_line_ohm 0.14 out_line_kind rsil] $ce $cb tt} m1] \
        [string match "the operating-point table's output drop at tt is 0.0000 V, not the record's 0.0011 V: run make ops" $m1] \
        [catch {::rumble::predict::table_fits $spec $record $ce $cb tt}] \
        [catch {predict $spec [dict replace $record ballast_ohm 195.5] $rows tt} m2] \
        [string match "the operating-point table's ballast at tt is 195.0695 ohm, not the * ohm that the record's 195.5 ohm draws there: run make ops" $m2]
} -result {0 1 1 0 1 1}

test predict-7.2 "the committed check's predictions are those of the committed record and table at the design range's longest leads" -body {
    set values [check_values predict_check.out {tt_dm_gmax_pred_db tt_cm_mu_min_pred slow_hot_dm_gmax_pred_db slow_hot_cm_mu_min_pred}]
    set design [::rumble::stabilise::design_spec $spec]
    set tt [predict $design $record $rows tt]
    set hot [predict $design $record $rows slow_hot]
    list [format %.2f [dict get $tt dm gmax_db]] [format %.4f [dict get $tt cm mu_min]] \
        [format %.2f [dict get $hot dm gmax_db]] [format %.4f [dict get $hot cm mu_min]]
} -result [list {*}[dict values [check_values predict_check.out {tt_dm_gmax_pred_db tt_cm_mu_min_pred slow_hot_dm_gmax_pred_db slow_hot_cm_mu_min_pred}]]]

test predict-7.3 "a prediction costs under a tenth of a ngspice run of the half circuit in every timed block" -body {
    set values [check_values predict_speed.out {ratio ratio_least predict_ms ngspice_half_ms}]
    expr {[dict get $values ratio_least] >= 10 ? "ok" : "[dict get $values predict_ms] ms against [dict get $values ngspice_half_ms] ms, ratio [dict get $values ratio], [dict get $values ratio_least] in the least block"}
} -result ok

test predict-8.1 "the ops include at slow_hot and -40 C: hbt_wcs, res_wcs, vcc 2.25 V, the law's terms, the drawn ballast, the starting guess and the drawn resistors" -body {
    ::rumble::char::ops_include_text slow_hot -40 0.0015094 {vr 0.05 vclamp 2.1 vout_drop 0} 1.35e+11 {2.0 1.24} \
        {{xfeed nfeed 0 0 rppd w=0.500u l=1.695u b=0}} -0.8
} -result ".lib cornerHBT.lib hbt_wcs\n.lib cornerRES.lib res_wcs\n.temp -40\n.param ie=0.0015094 vcc=2.25 vr=0.050000 vclamp=2.100000 vout_drop=0.000000 ball_w=2.0000e-6 ball_l=1.2400e-6\n.csparam fzero=1.35e+11\n.nodeset v(e1)=-0.8 v(e2)=-0.8 v(e3)=-0.8 v(e4)=-0.8 v(e5)=-0.8 v(e6)=-0.8\nxfeed nfeed 0 0 rppd w=0.500u l=1.695u b=0\n"

test predict-8.2 "ops rows: ce and cb rows of one grid point, y in mS, the ce's operating point first" -body {
    set op [dict create ce_ic_ma 1.5 ce_vbe_v 0.9 ce_vce_v 0.8 ce_vcs_v 0.95 cb_ic_ma 1.49 cb_vbe_v 0.89 \
        cb_vce_v 1.54 cb_vcs_v 2.5 ballast_ohm 99.6 feed_ohm 1000 stab_ohm 10.9]
    set grid [list [list 135e9 {*}[lrepeat 18 0.001] {*}[lrepeat 18 0.002]]]
    set rows [::rumble::char::ops_rows tt 1.5094 $op $grid]
    list [llength $rows] [lrange [lindex $rows 0] 0 11] [lindex $rows 0 12] [lrange [lindex $rows 1] 2 4] [lindex $rows 1 end]
} -result {2 {tt 27 ce 1.5094 1.5 0.900000 0.800000 0.950000 99.6000 1000.0000 10.9000 135} 1 {cb 1.5094 1.49} 2}

test predict-8.3 "an ops deck that never converges fails naming each of the four starting guesses" -body {
    set deck [write_lines [file join $scratch broken_ops.sp] {{broken ops deck} {.include ops.inc} {xq1 c b e s nomodel} \
        {.control} {op} {.endc} {.end}}]
    list [catch {::rumble::char::run_ops tt [file join $scratch broken_runs] $deck 1.5094 {vr 0.05 vclamp 2.35 vout_drop 0} 1.35e11 \
        {2.0 1.24} {}} message] \
        [string match "the operating points at tt and 27 C did not converge cleanly from any starting guess\n*" $message] \
        [regexp -all -line {^from -0\.(85|8|9|75) V: } $message]
} -result {1 1 4}

# the committed cell at tt on the table's grid, with the spec's bias source of 57 ohm and 50 fF; the
# table is read again, since a test above sets rows
set ops_rows [::rumble::char::read_ops_table $ops_path]
set source_ce [unit_ys $ops_rows tt ce]
set source_cb [unit_ys $ops_rows tt cb]
set source_net [dict replace [network $spec $record $source_ce tt] cb_source_ohm 57.0 cb_source_f 50e-15]
set source_devices [devices $source_ce $source_cb [dict get $source_net n]]

# figures of one mode in the tcllib form: half_y and s_of_y at each point
proc tcllib_figures {net devices mode} {
    set sweep [lmap point $devices {
        lassign $point f ce cb
        list $f [::rumble::twoport::s_of_y [half_y $net $ce $cb $f $mode] 50 "$mode at $f Hz"]
    }]
    sweep_figures $sweep 135e9
}

proc fast_figures {net devices mode} {
    dict get [evaluate $net $devices 135e9] $mode
}

# rows {f_hz g_s b_s} of r_ohm with c_f across at each frequency of the devices
proc rc_rows {r_ohm c_f devices} {
    lmap point $devices {
        set f [lindex $point 0]
        list $f [expr {1.0 / $r_ohm}] [expr {2 * $::rumble::size::pi * $f * $c_f}]
    }
}

# rows {f_hz z_re_ohm z_im_ohm} of r_ohm in series with l_h at each frequency of the devices
proc rl_rows {r_ohm l_h devices} {
    lmap point $devices {
        set f [lindex $point 0]
        list $f $r_ohm [expr {2 * $::rumble::size::pi * $f * $l_h}]
    }
}

# the largest relative gap between two sets of figures, mu over the grid included; a kind or a
# frequency of another sort fails
proc figures_gap {figures expected} {
    foreach key {kind mu_min_ghz mu_source_min_ghz} {
        if {[dict get $figures $key] != [dict get $expected $key]} {
            return "$key [dict get $figures $key], not [dict get $expected $key]"
        }
    }
    set gaps {}
    foreach key {gmax_db k_f0 mu_min mu_source_min} {
        lappend gaps [expr {abs([dict get $figures $key] - [dict get $expected $key]) / abs([dict get $expected $key])}]
    }
    if {[llength [dict get $figures mus]] != [llength [dict get $expected mus]]} {
        return "[llength [dict get $figures mus]] points of mu, not [llength [dict get $expected mus]]"
    }
    foreach point [dict get $figures mus] other [dict get $expected mus] {
        lappend gaps [expr {abs([lindex $point 1] - [lindex $other 1]) / abs([lindex $other 1])}]
    }
    tcl::mathfunc::max {*}$gaps
}

proc within {gap tolerance} {
    expr {[string is double -strict $gap] && $gap <= $tolerance ? "ok" : $gap}
}

test predict-9.1 "a cb source table of 57 ohm with 50 fF across at every grid frequency gives the cm figures of the network without one within 1e-12, in the tcllib form and the fast kernel" -body {
    set tabled [dict replace $source_net cb_source_table [rc_rows 57.0 50e-15 $source_devices]]
    list [llength [dict get $tabled cb_source_table]] \
        [within [figures_gap [tcllib_figures $tabled $source_devices cm] [tcllib_figures $source_net $source_devices cm]] 1e-12] \
        [within [figures_gap [fast_figures $tabled $source_devices cm] [fast_figures $source_net $source_devices cm]] 1e-12] \
        [within [figures_gap [fast_figures $tabled $source_devices dm] [fast_figures $source_net $source_devices dm]] 0]
} -result {26 ok ok ok}

test predict-9.2 "an empty cb source table is none" -body {
    within [figures_gap [fast_figures [dict replace $source_net cb_source_table {}] $source_devices cm] \
        [fast_figures $source_net $source_devices cm]] 0
} -result ok

# 30 ohm and 100 pH in series are 0.0018 - j0.0075 S at 200 GHz, where 57 ohm with 50 fF are 0.0175 + j0.0628 S
test predict-9.3 "a cb source of 30 ohm and 100 pH moves cm's least mu by over 0.05 and leaves dm alone; the tcllib form and the fast kernel agree within 1e-9" -body {
    set tabled [dict replace $source_net cb_source_table [source_table_from_z [rl_rows 30.0 100e-12 $source_devices]]]
    set fast [fast_figures $tabled $source_devices cm]
    list [expr {abs([dict get $fast mu_min] - [dict get [fast_figures $source_net $source_devices cm] mu_min]) > 0.05}] \
        [within [figures_gap $fast [tcllib_figures $tabled $source_devices cm]] 1e-9] \
        [within [figures_gap [fast_figures $tabled $source_devices dm] [fast_figures $source_net $source_devices dm]] 0]
} -result {1 ok ok}

test predict-9.4 "a cb source table without the grid's 135 GHz fails naming it, in the tcllib form and the fast kernel; dm there needs no row" -body {
    set rows_without [lsearch -all -inline -not -exact -real -index 0 [rc_rows 57.0 50e-15 $source_devices] 135e9]
    set tabled [dict replace $source_net cb_source_table $rows_without]
    lassign [lindex $source_devices [lsearch -exact -real -index 0 $source_devices 135e9]] f ce cb
    list [llength $rows_without] [catch {fast_figures $tabled $source_devices cm} fast] $fast \
        [catch {tcllib_figures $tabled $source_devices cm} tcllib] $tcllib \
        [catch {half_s_fast $tabled $ce $cb $f dm}] [catch {half_y $tabled $ce $cb $f dm}]
} -result {25 1 {the cb source table has no row at 135 GHz} 1 {the cb source table has no row at 135 GHz} 0 0}

# same_frequency is 1e-4: 13.5 MHz at 135 GHz
test predict-9.5 "a table row 1.35 MHz off 135 GHz stands for it, one 27 MHz off does not" -body {
    set rows_near [lmap row [rc_rows 57.0 50e-15 $source_devices] {
        expr {[lindex $row 0] == 135e9 ? [lreplace $row 0 0 135.00135e9] : $row}
    }]
    set rows_far [lmap row $rows_near {expr {[lindex $row 0] == 135.00135e9 ? [lreplace $row 0 0 135.027e9] : $row}}]
    list [within [figures_gap [fast_figures [dict replace $source_net cb_source_table $rows_near] $source_devices cm] \
            [fast_figures $source_net $source_devices cm]] 1e-12] \
        [catch {fast_figures [dict replace $source_net cb_source_table $rows_far] $source_devices cm} message] $message
} -result {ok 1 {the cb source table has no row at 135 GHz}}

test predict-9.6 "a cb source table holding a frequency twice, a row of no admittance or a row of two numbers fails naming it" -body {
    set table [rc_rows 57.0 50e-15 $source_devices]
    list [catch {fast_figures [dict replace $source_net cb_source_table [linsert $table 0 {135.001e9 0.02 0.0}]] $source_devices cm} m1] $m1 \
        [catch {fast_figures [dict replace $source_net cb_source_table [linsert $table 0 {210e9 0.0 0.0}]] $source_devices cm} m2] $m2 \
        [catch {tcllib_figures [dict replace $source_net cb_source_table [linsert $table 0 {210e9 0.02}]] $source_devices cm} m3] $m3
} -result {1 {the cb source table holds 135.001 GHz twice} 1 {the cb source table's admittance at 210 GHz is 0} 1 {the cb source table's row {210e9 0.02} is not three numbers {f_hz g_s b_s} at a positive frequency}}

# 1/(30 + j40) = (30 - j40)/2500
test predict-9.7 "source_table_from_z: 30 + j40 ohm is 0.012 - j0.016 S" -body {
    lassign [lindex [source_table_from_z {{135e9 30 40}}] 0] f g b
    list $f [near $g 0.012 1e-15] [near $b -0.016 1e-15]
} -result {135000000000.0 ok ok}

test predict-9.8 "source_table_from_z fails at a zero impedance naming its frequency, and at a row of two numbers" -body {
    list [catch {source_table_from_z {{1e9 57.0 -0.4} {135e9 0.0 0.0}}} m1] $m1 \
        [catch {source_table_from_z {{1e9 57.0}}} m2] $m2
} -result {1 {the cb source's impedance at 135 GHz is 0} 1 {the cb source's impedance row {1e9 57.0} is not three numbers {f_hz z_re_ohm z_im_ohm}}}

set source_header corner,f_ghz,z_re_ohm,z_im_ohm

test predict-9.9 "read_source_table: a corner's rows by frequency, in Hz and ohm, after the generator's line or without it" -body {
    set lines [list $source_header tt,135,41.5,-12.25 slow_hot,1,60,-0.4 tt,1,57.0,-0.5]
    set generated [read_source_table [write_lines [file join $scratch source.csv] \
        [linsert $lines 0 "# generated by bin/rumble-sizer study bias"]]]
    set bare [read_source_table [write_lines [file join $scratch source_bare.csv] $lines]]
    list [dict keys $generated] [dict get $generated tt] [dict get $generated slow_hot] [expr {$bare eq $generated}]
} -result {{tt slow_hot} {{1000000000.0 57.0 -0.5} {135000000000.0 41.5 -12.25}} {{1000000000.0 60.0 -0.4}} 1}

test predict-9.10 "read_source_table fails at a non-numeric cell naming the file, the line and the cell" -body {
    read_source_table [write_lines [file join $scratch garbled_source.csv] \
        [list "# generated by bin/rumble-sizer study bias" $source_header tt,1,57.0,-0.5 tt,135,4l.5,-12.25]]
} -returnCodes error -match glob -result {*garbled_source.csv line 4: z_re_ohm = 4l.5 is not a number}

test predict-9.11 "read_source_table fails at a missing column naming the file and the header's line" -body {
    read_source_table [write_lines [file join $scratch columnless_source.csv] \
        [list "# generated by bin/rumble-sizer study bias" corner,f_ghz,z_re_ohm tt,1,57.0]]
} -returnCodes error -match glob -result {*columnless_source.csv line 2: column z_im_ohm is missing}

test predict-9.12 "read_source_table fails at a missing file, a short line and a table without rows, naming the file" -body {
    list [catch {read_source_table [file join $scratch absent_source.csv]} m1] [string match {cb source table *absent_source.csv is missing} $m1] \
        [catch {read_source_table [write_lines [file join $scratch short_source.csv] [list $source_header tt,1,57.0]]} m2] \
        [string match {*short_source.csv line 2: 3 fields, not 4} $m2] \
        [catch {read_source_table [write_lines [file join $scratch empty_source.csv] [list $source_header]]} m3] \
        [string match {*empty_source.csv holds no data row} $m3]
} -result {1 1 1 1 1 1}

test predict-9.13 "a table read from the csv and turned into admittance feeds the predictor" -body {
    set lines [list $source_header {*}[lmap point $source_devices {
        format tt,%.6g,57.0,0.0 [expr {[lindex $point 0] / 1e9}]
    }]]
    set impedance [dict get [read_source_table [write_lines [file join $scratch grid_source.csv] $lines]] tt]
    set tabled [dict replace $source_net cb_source_ohm 57.0 cb_source_f 0.0 \
        cb_source_table [source_table_from_z $impedance]]
    within [figures_gap [fast_figures $tabled $source_devices cm] \
        [fast_figures [dict replace $source_net cb_source_f 0.0] $source_devices cm]] 1e-9
} -result ok

cleanupTests
