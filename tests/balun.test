package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
set root [file dirname [file dirname [file normalize [info script]]]]
namespace import ::rumble::balun::*
namespace import ::math::complexnumbers::*

set scratch [file join [temporaryDirectory] balun_scratch]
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

proc near_complex {z expected tolerance} {
    set apart [expr {[mod [- $z $expected]] / [mod $expected]}]
    expr {$apart <= $tolerance ? "ok" : "$z, not $expected"}
}

set w135 [omega 135e9]
set y_t {0.003894687646050787 -0.0071247290374747}

# thesis equations
test balun-1.1 "eq 3.30 at Q 10 and k 0.55" -body {
    list [format %.4f [eta_max 10 10 0.55]] [format %.3f [loss_db [eta_max 10 10 0.55]]]
} -result {0.6965 1.571}

# by hand, w L_P = 84.823 ohm, (1/5.5 + 20/46.653)^2 = 0.37274, 20 / (20 + 8.4823 + 3.1617) = 0.63203
test balun-1.2 "eq 3.27 at 100 pH and 20 ohm, off the optimum, and at the optimum equal to eq 3.30" -body {
    set optimum [secondary_optimum 135e9 10 10 0.55 50]
    set l_p 100e-12
    set r_eq_p [expr {[dict get $optimum r_eq_ohm] * $l_p / [dict get $optimum l_s_h]}]
    list [near [eta_327 $w135 100e-12 10 10 0.55 20.0] 0.63203 5e-5] \
        [near [eta_327 $w135 $l_p 10 10 0.55 $r_eq_p] [eta_max 10 10 0.55] 1e-12]
} -result {ok ok}

test balun-1.3 "the secondary optimum, L_S 25.11 pH and C_L 42.18 fF" -body {
    set optimum [secondary_optimum 135e9 10 10 0.55 50]
    list [near [dict get $optimum l_s_h] 25.11e-12 [expr {1e-3 * 25.11e-12}]] \
        [near [dict get $optimum c_load_f] 42.18e-15 [expr {1e-3 * 42.18e-15}]] \
        [near [series_ohm $w135 50 [dict get $optimum c_load_f]] [expr {50 / (1 + [dict get $optimum a] ** 2)}] 1e-12]
} -result {ok ok ok}

test balun-1.4 "the centre tap's 5.79 pH and the target admittance" -body {
    list [format %.2f [expr {[tuning_h 135e9 240e-15] * 1e12}]] [target_y 128.38 7.1247e-3]
} -result [list 5.79 [list [expr {1.0 / 256.76}] -0.0071247]]

test balun-1.5 "an efficiency out of (0, 1] fails naming it" -body {
    loss_db 1.2
} -returnCodes error -result {efficiency 1.2 is not in (0, 1]}

# nodal solver
test balun-2.1 "an RC divider behind a Norton source of 50 V and 50 ohm" -body {
    set v [mna_solve {{i is 0 a 1.0} {r rs a 0 50.0} {r r1 a b 50.0} {c c1 b 0 10e-15}} 1e12]
    near_complex [dict get $v b] {25.0 -25.0} 1e-12
} -result ok

test balun-2.2 "two coupled inductors into a resistor against jwL1 + (wM)^2/(jwL2 + R)" -body {
    set w 8e11
    set l1 100e-12
    set l2 50e-12
    set m [expr {0.6 * sqrt($l1 * $l2)}]
    set v [mna_solve [list {i is 0 a 1.0} [list l l1 a 0 $l1] [list l l2 b 0 $l2] {k k1 l1 l2 0.6} {r r1 b 0 20.0}] $w]
    set expected [+ [list 0.0 [expr {$w * $l1}]] [/ [list [expr {($w * $m) ** 2}] 0.0] [list 20.0 [expr {$w * $l2}]]]]
    near_complex [dict get $v a] $expected 1e-12
} -result ok

test balun-2.3 "in series the dots add 2M, and with one inductor turned round subtract it" -body {
    set w 8e11
    set m [expr {0.5 * sqrt(100e-12 * 50e-12)}]
    set aiding [mna_solve {{i is 0 a 1.0} {l l1 a b 100e-12} {l l2 b 0 50e-12} {k k1 l1 l2 0.5}} $w]
    set opposing [mna_solve {{i is 0 a 1.0} {l l1 a b 100e-12} {l l2 0 b 50e-12} {k k1 l1 l2 0.5}} $w]
    list [near_complex [dict get $aiding a] [list 0.0 [expr {$w * (150e-12 + 2 * $m)}]] 1e-12] \
        [near_complex [dict get $opposing a] [list 0.0 [expr {$w * (150e-12 - 2 * $m)}]] 1e-12]
} -result {ok ok}

test balun-2.4 "the model's halves couple a differential current and cancel a common-mode one" -body {
    set core [core_elements [model_values 135e9 120e-12 25e-12 40e-15]]
    set loads {{r rl out 0 50.0} {r rpa p 0 100.0} {r rna n 0 100.0}}
    set common [mna_solve [concat $core $loads {{i icm 0 ct 1.0}}] $w135]
    set differential [mna_solve [concat $core $loads {{i idm n p 1.0}}] $w135]
    list [expr {[mod [dict get $common out]] < 1e-9 * [mod [dict get $common ct]]}] \
        [expr {[mod [dict get $differential out]] > 0.1}]
} -result {1 1}

test balun-2.5 "a bad element fails naming it, and a floating circuit names its frequency" -body {
    list [catch {mna_solve {{i is 0 a 1.0} {r r1 a 0 5x}} 1e9} one] $one \
        [catch {mna_solve {{i is 0 a 1.0} {l l1 a 0 1e-12} {l l2 a 0 1e-12} {k k1 l1 l2 1.0}} 1e9} two] $two \
        [catch {mna_solve {{i is 0 a 1.0} {l l1 a 0 1e-12} {k k1 l1 l9 0.5}} 1e9} three] $three \
        [catch {mna_solve {{i is 0 a 1.0} {q q1 a 0 1.0}} 1e9} four] $four \
        [catch {mna_solve {{i is b a 1.0} {r r1 a b 1.0}} [omega 1e9]} five] $five
} -result {1 {element r1: value 5x is not a number} 1 {element k1: coupling 1.0 is not under 1} 1 {coupling k1 names l9, which is no inductor} 1 {element q1: kind q is not r, c, l, k or i} 1 {the nodal matrix at 1e+09 Hz is singular}}

# sizing
test balun-3.1 "step 2 gives 128.9 pH and 3.8947 - j6.967 mS, step 3 presents Y_t with C_L over the pad's" -body {
    set sizing [size_model 135e9 $y_t]
    set second [dict get $sizing second]
    set third [dict get $sizing third]
    list [format %.1f [expr {[dict get $second l_p_h] * 1e12}]] [format %.4f [expr {[real [dict get $second y]] * 1e3}]] \
        [format %.3f [expr {[imag [dict get $second y]] * 1e3}]] [expr {[y_apart [dict get $third y] $y_t] < 1e-3}] \
        [expr {[dict get $third c_load_f] >= 25e-15}] [dict get $sizing chosen]
} -result {128.9 3.8947 -6.967 1 1 third}

# comparisons
test balun-4.1 "impedance 10 % apart passes, just past it fails" -body {
    list [lindex [z_within {109.999 0.0} {100.0 0.0} 10.0] 1] [lindex [z_within {110.001 0.0} {100.0 0.0} 10.0] 1] \
        [lindex [z_within {100.0 -9.999} {100.0 0.0} 10.0] 1] [lindex [z_within {100.0 10.001} {100.0 0.0} 10.0] 1]
} -result {1 0 1 0}

test balun-4.2 "loss 0.2 dB apart passes, just past it fails, in both senses" -body {
    list [lindex [db_within 1.7999 1.6 0.2] 1] [lindex [db_within 1.8001 1.6 0.2] 1] \
        [lindex [db_within 1.4001 1.6 0.2] 1] [lindex [db_within 1.3999 1.6 0.2] 1]
} -result {1 0 1 0}

proc figures {re im db} {
    dict create z_re_ohm $re z_im_ohm $im loss_db $db srf_ghz 162.0
}

test balun-4.3 "each row of the check takes its own limit" -body {
    set mna [figures 60.0 100.0 1.7]
    set core [figures 55.0 95.0 1.6]
    set good [check_rows [figures 60.5 100.0 1.71] $mna [figures 55.0 95.0 1.615] $core {60.0 100.0} 1.6]
    set past [check_rows [figures 61.4 100.0 1.7201] $mna [figures 55.0 95.0 1.6201] $core {49.0 100.0} 1.5199]
    list [lmap row $good {lindex $row 6}] [lmap row $past {lindex $row 6}]
} -result {{1 1 1 1 1 1 {}} {0 0 0 0 0 0 {}}}

# check output
set printed "z_re_ohm = 5.907277e+01\nz_im_ohm = 1.080655e+02\nloss_db = 1.708875e+00\nsrf_ghz = 1.621000e+02\n"

test balun-5.1 "the deck's print lines read back" -body {
    read_check $printed check.log
} -result {z_re_ohm 5.907277e+01 z_im_ohm 1.080655e+02 loss_db 1.708875e+00 srf_ghz 1.621000e+02}

test balun-5.2 "a missing or garbled check output fails naming the log" -body {
    list [catch {read_check [string map {"srf_ghz = 1.621000e+02\n" ""} $printed] check.log} one] $one \
        [catch {read_check [string map {1.708875e+00 1.7088x} $printed] check.log} two] $two \
        [catch {read_check "" check.log} three] $three
} -result {1 {check.log: no value printed for srf_ghz} 1 {check.log: loss_db = 1.7088x is not a number} 1 {check.log: no value printed for z_re_ohm}}

test balun-5.3 "a missing model fails naming it" -body {
    run_check [file join $scratch run] [file join $root benches balun_check.sp] [file join $scratch none.sp]
} -returnCodes error -match glob -result {balun model */none.sp is missing}

# model text
set notes {ropt_half_ohm 128.38 b_cell_s 0.0071247 l_s_from third}

test balun-6.1 "the generator line is first and every element line is a number that reads back" -body {
    set values [model_values 135e9 117.58e-12 25.106e-12 40.071e-15]
    set text [model_text $values $notes]
    set lines [split $text \n]
    set elements [lmap line $lines {
        if {[regexp {^[*.]} $line] || $line eq ""} continue
        set line
    }]
    list [expr {[lindex $lines 0] eq "* $::rumble::balun::generator"}] [llength $elements] \
        [lmap line $elements {string is double -strict [lindex $line end]}] \
        [expr {[parse_model $text model] eq [model_elements $values]}]
} -result {1 15 {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} 1}

test balun-6.2 "values in engineering form, read back unchanged" -body {
    set numbers {5.8788e-11 0.38891 2.4e-13 10.0 4.9866 3e-15 0}
    list [lmap x $numbers {spice_value $x}] [lmap x $numbers {expr {abs([spice_value $x] - $x) <= 1e-12 * abs($x)}}]
} -result {{58.788e-12 0.38891 240e-15 10 4.9866 3e-15 0} {1 1 1 1 1 1 1}}

test balun-6.3 "a garbled value, a stray line and a missing generator line fail naming the text" -body {
    set text [model_text [model_values 135e9 117.58e-12 25.106e-12 40.071e-15] $notes]
    list [catch {parse_model [string map {"cl out gnd 40.071e-15" "cl out gnd 40.071f"} $text] balun.sp} one] $one \
        [catch {parse_model [string map {".ends balun135" ".ends balun135\nrx a b 1"} $text] balun.sp} two] $two \
        [catch {parse_model [join [lrange [split $text \n] 1 end] \n] balun.sp} three] $three
} -result {1 {balun.sp line 26: cl's value 40.071f is not a number} 1 {balun.sp line 43: {rx a b 1} lies outside the subcircuit} 1 {balun.sp: the first line is not the generator line}}

# the committed model
test balun-7.1 "the committed model presents Y_t within 0.1 % and its page finds every check within" -body {
    set path [file join $root benches models balun.sp]
    set elements [parse_model [::rumble::ngspice::read_file $path] $path]
    set page [::rumble::ngspice::read_file [file join $root benches balun.md]]
    set within [regexp -all -line {^\| [^|]* \| .* \| (yes|no) \|$} $page]
    list [expr {[y_apart [dict get [presented $elements 135e9] y] $y_t] < 1e-3}] $within \
        [regexp -all -line {\| no \|$} $page]
} -result {1 6 0}

file delete -force $scratch
cleanupTests
