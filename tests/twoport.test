package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
namespace import ::rumble::twoport::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# a matrix of real elements from {m11 m12 m21 m22}
proc reals {values} {
    lmap value $values {list $value 0.0}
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

# a pi of 0.01 S shunt, 50 ohm series and 0.01 S shunt
set pi_network [reals {0.03 -0.02 -0.02 0.03}]
# non-symmetric and complex, like a transistor
set y_device {{0.02 0.01} {-0.001 -0.002} {0.08 -0.03} {0.005 0.004}}

# matrix algebra
test twoport-1.1 "the identity times a matrix is the matrix" -body {
    matrix_near [multiply [identity] $y_device] $y_device 0
} -result ok

test twoport-1.2 "{j 0; 0 1} times {1 2; 3 4} is {j 2j; 3 4}" -body {
    matrix_near [multiply {{0 1} {0 0} {0 0} {1 0}} [reals {1 2 3 4}]] {{0 1} {0 2} {3 0} {4 0}} 1e-15
} -result ok

test twoport-1.3 "{1 2; 3 4} times {5 6; 7 8} is {5+14 6+16; 15+28 18+32} = {19 22; 43 50}" -body {
    matrix_near [multiply [reals {1 2 3 4}] [reals {5 6 7 8}]] [reals {19 22 43 50}] 1e-15
} -result ok

test twoport-1.4 "the determinant of {1+j 2; 3 4} is 4(1+j) - 6 = -2+4j" -body {
    determinant {{1 1} {2 0} {3 0} {4 0}}
} -result {-2 4}

test twoport-1.5 "the inverse of {1 2; 3 4} is {4 -2; -3 1}/(-2) = {-2 1; 1.5 -0.5}" -body {
    matrix_near [inverse [reals {1 2 3 4}]] [reals {-2 1 1.5 -0.5}] 1e-15
} -result ok

test twoport-1.6 "the inverse of {j 0; 0 2} is {-j 0; 0 0.5}" -body {
    matrix_near [inverse {{0 1} {0 0} {0 0} {2 0}}] {{0 -1} {0 0} {0 0} {0.5 0}} 1e-15
} -result ok

test twoport-1.7 "{1 2; 3 4} scaled by j is {j 2j; 3j 4j}, and added to itself {2 4; 6 8}" -body {
    list [matrix_near [scale [reals {1 2 3 4}] {0 1}] {{0 1} {0 2} {0 3} {0 4}} 1e-15] \
        [matrix_near [add [reals {1 2 3 4}] [reals {1 2 3 4}]] [reals {2 4 6 8}] 1e-15]
} -result {ok ok}

test twoport-1.8 "a matrix times its inverse is the identity" -body {
    matrix_near [multiply $y_device [inverse $y_device]] [identity] 1e-12
} -result ok

# conversions
test twoport-2.1 "a series 50 ohm at z0 50: S11 = 50/(50 + 100) = 1/3, S21 = 100/150 = 2/3" -body {
    matrix_near [y_to_s [reals {0.02 -0.02 -0.02 0.02}] 50] [reals [list [expr {1/3.0}] [expr {2/3.0}] [expr {2/3.0}] [expr {1/3.0}]]] 1e-15
} -result ok

test twoport-2.2 "a 50 ohm load at port 1 and port 2 open, z0 50: S11 = (1 - 0.02 50)/(1 + 0.02 50) = 0, S22 = 1" -body {
    matrix_near [y_to_s [reals {0.02 0 0 0}] 50] [reals {0 0 0 1}] 1e-15
} -result ok

test twoport-2.3 "S = 0 at z0 50 is a 50 ohm load at each port: Y = {0.02 0; 0 0.02}" -body {
    matrix_near [s_to_y [reals {0 0 0 0}] 50] [reals {0.02 0 0 0.02}] 1e-15
} -result ok

test twoport-2.4 "Y to S and back for a non-symmetric Y, at z0 50 and 25" -body {
    list [matrix_near [s_to_y [y_to_s $y_device 50] 50] $y_device 1e-12] \
        [matrix_near [s_to_y [y_to_s $y_device 25] 25] $y_device 1e-12]
} -result {ok ok}

test twoport-2.5 "the pi has det Y = 0.0009 - 0.0004 = 0.0005 and Z = {0.03 0.02; 0.02 0.03}/0.0005 = {60 40; 40 60}" -body {
    matrix_near [y_to_z $pi_network] [reals {60 40 40 60}] 1e-12
} -result ok

test twoport-2.6 "Y to Z and back for a non-symmetric Y" -body {
    matrix_near [z_to_y [y_to_z $y_device]] $y_device 1e-15
} -result ok

test twoport-2.7 "the pi's ABCD: A = 0.03/0.02 = 1.5, B = 1/0.02 = 50, C = 0.0005/0.02 = 0.025, D = 1.5" -body {
    matrix_near [y_to_abcd $pi_network] [reals {1.5 50 0.025 1.5}] 1e-12
} -result ok

test twoport-2.8 "Y to ABCD and back for a non-symmetric Y" -body {
    matrix_near [abcd_to_y [y_to_abcd $y_device]] $y_device 1e-15
} -result ok

test twoport-2.9 "whole numbers divide as reals: {3 -2; -2 3} has A = 3/2 = 1.5, C = (9 - 4)/2 = 2.5" -body {
    matrix_near [y_to_abcd {{3 0} {-2 0} {-2 0} {3 0}}] [reals {1.5 0.5 2.5 1.5}] 1e-15
} -result ok

test twoport-2.10 "ABCD {1 50; 0.025 1} to Y: y11 = 1/50, y12 = (1.25 - 1)/50 = 0.005, y21 = -1/50, y22 = 1/50" -body {
    matrix_near [abcd_to_y [reals {1 50 0.025 1}]] [reals {0.02 0.005 -0.02 0.02}] 1e-15
} -result ok

# connections
test twoport-3.1 "two pis in parallel: Y = {0.06 -0.04; -0.04 0.06}" -body {
    matrix_near [parallel $pi_network $pi_network] [reals {0.06 -0.04 -0.04 0.06}] 1e-15
} -result ok

test twoport-3.2 "two pis in series: Z = {120 80; 80 120}, det 14400 - 6400 = 8000, Y = {120 -80; -80 120}/8000" -body {
    matrix_near [series $pi_network $pi_network] [reals {0.015 -0.01 -0.01 0.015}] 1e-15
} -result ok

test twoport-3.3 "shunt 0.01 S, series 50 ohm into series 50 ohm, shunt 0.01 S: ABCD {2 100; 0.03 2}, a pi of 0.01 S, 100 ohm, 0.01 S" -body {
    matrix_near [cascade [reals {0.03 -0.02 -0.02 0.02}] [reals {0.02 -0.02 -0.02 0.03}]] [reals {0.02 -0.01 -0.01 0.02}] 1e-15
} -result ok

test twoport-3.4 "the other order, series 50, shunt 0.02 S, series 50: ABCD {2 150; 0.02 2}, Y = {2 -1; -1 2}/150" -body {
    matrix_near [cascade [reals {0.02 -0.02 -0.02 0.03}] [reals {0.03 -0.02 -0.02 0.02}]] \
        [reals [list [expr {2 / 150.0}] [expr {-1 / 150.0}] [expr {-1 / 150.0}] [expr {2 / 150.0}]]] 1e-15
} -result ok

test twoport-3.5 "the pi into itself: ABCD {1.5 50; 0.025 1.5} squared is {3.5 150; 0.075 3.5}, Y = {3.5 -1; -1 3.5}/150" -body {
    matrix_near [cascade $pi_network $pi_network] \
        [reals [list [expr {3.5 / 150}] [expr {-1 / 150.0}] [expr {-1 / 150.0}] [expr {3.5 / 150}]]] 1e-15
} -result ok

test twoport-3.6 "cascade is the product of the ABCD matrices for non-symmetric two-ports" -body {
    set expected [abcd_to_y [multiply [y_to_abcd $y_device] [y_to_abcd $pi_network]]]
    matrix_near [cascade $y_device $pi_network] $expected 1e-15
} -result ok

test twoport-3.7 "the pi over 10 ohm: Z = {70 50; 50 70}, det 4900 - 2500 = 2400, Y = {70 -50; -50 70}/2400" -body {
    matrix_near [series_feedback $pi_network {10 0}] \
        [reals [list [expr {70 / 2400.0}] [expr {-50 / 2400.0}] [expr {-50 / 2400.0}] [expr {70 / 2400.0}]]] 1e-15
} -result ok

test twoport-3.8 "feedback j5 ohm is Z + {j5 j5; j5 j5} for a non-symmetric Y" -body {
    set z [add [y_to_z $y_device] {{0 5} {0 5} {0 5} {0 5}}]
    matrix_near [series_feedback $y_device {0 5}] [z_to_y $z] 1e-15
} -result ok

test twoport-3.9 "j10 mS at the input adds to y11 alone: {0.03+j0.01 -0.02; -0.02 0.03}" -body {
    shunt_input $pi_network {0 0.01}
} -result {{0.03 0.01} {-0.02 0.0} {-0.02 0.0} {0.03 0.0}}

# common base
test twoport-4.1 "g 1 mS and gm 40 mS: Yee = g + gm = 41 mS, Yec = 0, Yce = -gm = -40 mS, Ycc = 0" -body {
    matrix_near [common_base [reals {0.001 0 0.04 0}]] [reals {0.041 0 -0.04 0}] 1e-15
} -result ok

test twoport-4.2 "the pi as b-e 0.01 S, b-c 0.02 S, c-e 0.01 S: Yee = 0.02, Yec = Yce = -(-0.02 + 0.03) = -0.01, Ycc = 0.03" -body {
    matrix_near [common_base $pi_network] [reals {0.02 -0.01 -0.01 0.03}] 1e-15
} -result ok

test twoport-4.3 "exchanging base and emitter twice gives the matrix back" -body {
    matrix_near [common_base [common_base $y_device]] $y_device 1e-15
} -result ok

# figures from S
set s_msg [reals {0.5 0.2 4 0.5}]
set s_mag [reals {0.5 0.1 2 0.5}]

test twoport-5.1 "delta of {0.5 0.2; 4 0.5} is 0.25 - 0.8 = -0.55" -body {
    near [lindex [delta $s_msg] 0] -0.55 1e-15
} -result ok

test twoport-5.2 "K of {0.5 0.2; 4 0.5} is (1 - 0.25 - 0.25 + 0.3025)/(2 0.8) = 0.5015625" -body {
    near [k_factor $s_msg] 0.5015625 1e-15
} -result ok

test twoport-5.3 "a matched 6 dB pad, s21 = s12 = 0.5: K = (1 + 0.0625)/(2 0.25) = 2.125" -body {
    near [k_factor [reals {0 0.5 0.5 0}]] 2.125 1e-15
} -result ok

test twoport-5.4 "mu_load of {0.5 0.2; 4 0.5}: 0.75/(|0.5 + 0.55 0.5| + 0.8) = 0.75/1.575 = 0.476190" -body {
    near [mu_load $s_msg] [expr {0.75 / 1.575}] 1e-15
} -result ok

# with s11 = 0, delta = -s12 s21 and mu_load = 1/(|s22| + |s12 s21|), with |s12 s21| = 0.2 here
proc s_for_mu_load {mu} {
    set s22_mod [expr {1.0 / $mu - 0.2}]
    list {0 0} {0 0.1} {-2 0} [list [expr {0.6 * $s22_mod}] [expr {0.8 * $s22_mod}]]
}

test twoport-5.5 "mu_load just above 1: |s22| = 1/1.001 - 0.2 = 0.799001 gives 1.001" -body {
    set mu [mu_load [s_for_mu_load 1.001]]
    list [expr {$mu > 1}] [near $mu 1.001 1e-9]
} -result {1 ok}

test twoport-5.6 "mu_load just below 1: |s22| = 1/0.999 - 0.2 = 0.801001 gives 0.999" -body {
    set mu [mu_load [s_for_mu_load 0.999]]
    list [expr {$mu < 1}] [near $mu 0.999 1e-9]
} -result {1 ok}

# the mirror: s22 = 0 and mu_source = 1/(|s11| + |s12 s21|)
proc s_for_mu_source {mu} {
    set s11_mod [expr {1.0 / $mu - 0.2}]
    list [list [expr {-0.8 * $s11_mod}] [expr {0.6 * $s11_mod}]] {0 0.1} {-2 0} {0 0}
}

test twoport-5.7 "mu_source just above 1: |s11| = 1/1.001 - 0.2 gives 1.001" -body {
    set mu [mu_source [s_for_mu_source 1.001]]
    list [expr {$mu > 1}] [near $mu 1.001 1e-9]
} -result {1 ok}

test twoport-5.8 "mu_source just below 1: |s11| = 1/0.999 - 0.2 gives 0.999" -body {
    set mu [mu_source [s_for_mu_source 0.999]]
    list [expr {$mu < 1}] [near $mu 0.999 1e-9]
} -result {1 ok}

# gmax
test twoport-6.1 "unilateral {0.5 0; 4 -0.4}: 16/((1 - 0.25)(1 - 0.16)) = 25.397, 14.048 dB, MAG" -body {
    set g [gmax [reals {0.5 0 4 -0.4}]]
    list [near [dict get $g db] [expr {10 * log10(16 / 0.63)}] 1e-12] [near [dict get $g db] 14.048 5e-4] \
        [dict get $g kind] [dict get $g k]
} -result {ok ok MAG inf}

test twoport-6.2 "K = 0.5016 < 1: MSG = 4/0.2 = 20, 13.010 dB" -body {
    set g [gmax $s_msg]
    list [near [dict get $g db] 13.0103 1e-4] [dict get $g kind] [near [dict get $g k] 0.5015625 1e-15]
} -result {ok MSG ok}

test twoport-6.3 "delta 0.05, K = (0.5 + 0.0025)/0.4 = 1.25625: MAG = 20 (1.25625 - sqrt(0.578164)) = 9.9176, 9.9641 dB" -body {
    set g [gmax $s_mag]
    list [near [dict get $g db] 9.9641 1e-4] [dict get $g kind] [near [dict get $g k] 1.25625 1e-15]
} -result {ok MAG ok}

test twoport-6.4 "{0 1; 2 0}: K = (1 + 4)/4 = 1.25 but |delta| = 2, so MSG = 2, 3.0103 dB" -body {
    set g [gmax [reals {0 1 2 0}]]
    list [near [dict get $g db] 3.0103 1e-4] [dict get $g kind]
} -result {ok MSG}

# least
test twoport-7.1 "the least first" -body {
    least {{130 1.5} {135 2.0} {140 3.0}}
} -result {130 1.5}

test twoport-7.2 "the least last" -body {
    least {{130 3.0} {135 2.0} {140 1.5}}
} -result {140 1.5}

test twoport-7.3 "two equal least values: the first wins" -body {
    least {{130 3.0} {135 1.0} {140 1.0}}
} -result {135 1.0}

test twoport-7.4 "no pairs fails" -body {
    least {}
} -returnCodes error -result {least: no pairs}

test twoport-7.5 "a value that is not a number fails, naming it and its x" -body {
    least {{130 3.0} {135 high}}
} -returnCodes error -result {least: value high at x 135 is not a number}

# bad matrices
test twoport-8.1 "{1 2; 2 4} has determinant 4 - 4 = 0" -body {
    inverse [reals {1 2 2 4}] "Y at 135 GHz"
} -returnCodes error -match glob -result {Y at 135 GHz is singular (determinant *}

test twoport-8.2 "an element that is not a number" -body {
    y_to_s {{1 0} {0 0} {a 0} {1 0}} 50 "Y at 135 GHz"
} -returnCodes error -match glob -result {Y at 135 GHz: element 3 {a 0} is not a complex number*}

test twoport-8.3 "three elements" -body {
    y_to_s {{1 0} {0 0} {1 0}} 50 "Y at 135 GHz"
} -returnCodes error -match glob -result {Y at 135 GHz: 3 elements, not 4*}

test twoport-8.4 "an element of one part" -body {
    check_matrix {{1 0} {0} {0 0} {1 0}} "Y at 135 GHz"
} -returnCodes error -match glob -result {Y at 135 GHz: element 2 0 is not a complex number*}

test twoport-8.5 "Inf and NaN are not finite" -body {
    list [catch {check_matrix {{1 0} {Inf 0} {0 0} {1 0}} Z} inf_message] $inf_message \
        [catch {check_matrix {{1 0} {0 0} {0 NaN} {1 0}} Z} nan_message] $nan_message
} -result {1 {Z: element 2 {Inf 0} has a part that is not finite} 1 {Z: element 3 {0 NaN} has a part that is not finite}}

test twoport-8.6 "the second matrix of a pair is named" -body {
    cascade $pi_network {{1 0} {0 0} {0 0}} {first second}
} -returnCodes error -match glob -result {second: 3 elements, not 4*}

test twoport-8.7 "y21 = 0 has no ABCD" -body {
    y_to_abcd [reals {1 1 0 1}] "Y at 135 GHz"
} -returnCodes error -match glob -result {Y at 135 GHz: y21 is 0*}

test twoport-8.8 "B = 0 has no Y" -body {
    abcd_to_y [reals {1 0 1 1}] "ABCD at 135 GHz"
} -returnCodes error -match glob -result {ABCD at 135 GHz: B is 0*}

test twoport-8.9 "z0 of 0 ohm fails" -body {
    y_to_s $pi_network 0
} -returnCodes error -match glob -result {Y: z0 0 is not a positive number*}

test twoport-8.10 "an open two-port has no Z" -body {
    y_to_z [reals {0 0 0 0}] "Y at 135 GHz"
} -returnCodes error -match glob -result {Y at 135 GHz is singular*}

test twoport-8.11 "S = -I, a short at each port, has no Y: I + S = 0" -body {
    s_to_y [reals {-1 0 0 -1}] 50 "S at 135 GHz"
} -returnCodes error -match glob -result {S at 135 GHz: I + S is singular*}

test twoport-8.12 "Y = -0.02 I at z0 50 has no S: I + z0 Y = 0" -body {
    y_to_s [reals {-0.02 0 0 -0.02}] 50
} -returnCodes error -match glob -result {Y: I + z0 Y is singular*}

# figures that do not exist
test twoport-9.1 "K with s12 = 0 fails" -body {
    k_factor [reals {0.5 0 4 -0.4}] "S at 135 GHz"
} -returnCodes error -match glob -result {S at 135 GHz: |s12 s21| is 0*}

test twoport-9.2 "gmax with s21 = 0 fails" -body {
    gmax [reals {0.5 0.1 0 0.5}] "S at 135 GHz"
} -returnCodes error -match glob -result {S at 135 GHz: s21 is 0*}

test twoport-9.3 "unilateral with |s11| = 1 fails" -body {
    gmax [reals {1 0 4 -0.4}] "S at 135 GHz"
} -returnCodes error -match glob -result {S at 135 GHz: unilateral with |s11| 1.0 and |s22| 0.4*}

test twoport-9.4 "unilateral with |s22| = 1.2 fails" -body {
    gmax {{0 0} {0 0} {4 0} {0 1.2}} "S at 135 GHz"
} -returnCodes error -match glob -result {S at 135 GHz: unilateral with *|s22| 1.2*}

test twoport-9.5 "mu_load with s12 s21 = 0 and s22 = 0 has a denominator of 0" -body {
    mu_load [reals {0.5 0 0 0}] "S at 135 GHz"
} -returnCodes error -match glob -result {S at 135 GHz: the denominator of mu_load is 0*}

# three-ports
proc matrix3_near {m expected tolerance} {
    foreach element $m other $expected index {1 2 3 4 5 6 7 8 9} {
        foreach part $element part_expected $other {
            if {abs($part - $part_expected) > $tolerance} {
                return "element $index: $element, not $other"
            }
        }
    }
    return ok
}

# a device whose substrate port is tied to the emitter alone, through y33
proc decoupled {y y33} {
    lassign $y y11 y12 y21 y22
    list $y11 $y12 {0 0} $y21 $y22 {0 0} {0 0} {0 0} $y33
}

# non-symmetric and complex, every element set
set y_three {{0.02 0.01} {-0.001 -0.002} {0.0005 0.003} {0.08 -0.03} {0.005 0.004} {-0.0004 0.002}
    {0.001 -0.002} {-0.0003 0.0015} {0.004 0.006}}

test twoport-10.1 "the inverse of {2 0 0; 0 4 0; 0 0 j5} is {0.5 0 0; 0 0.25 0; 0 0 -j0.2}" -body {
    matrix3_near [inverse3 {{2 0} {0 0} {0 0} {0 0} {4 0} {0 0} {0 0} {0 0} {0 5}}] \
        {{0.5 0} {0 0} {0 0} {0 0} {0.25 0} {0 0} {0 0} {0 0} {0 -0.2}} 1e-15
} -result ok

test twoport-10.2 "{1 2 3; 0 1 4; 5 6 0} has determinant 1(0 - 24) - 2(0 - 20) + 3(0 - 5) = 1, so its inverse is its cofactors' transpose {-24 18 5; 20 -15 -4; -5 4 1}" -body {
    matrix3_near [inverse3 [reals {1 2 3 0 1 4 5 6 0}]] [reals {-24 18 5 20 -15 -4 -5 4 1}] 1e-12
} -result ok

test twoport-10.3 "the inverse of the inverse is the matrix" -body {
    matrix3_near [inverse3 [inverse3 $y_three]] $y_three 1e-15
} -result ok

test twoport-10.4 "{1 2 3; 4 5 6; 7 8 9} is singular: row 3 = 2 row 2 - row 1" -body {
    inverse3 [reals {1 2 3 4 5 6 7 8 9}] "Y3 at 135 GHz"
} -returnCodes error -match glob -result {Y3 at 135 GHz is singular (determinant *}

test twoport-10.5 "eight elements fail naming the matrix" -body {
    inverse3 [lrange $y_three 0 7] "Y3 at 135 GHz"
} -returnCodes error -result {Y3 at 135 GHz: 8 elements, not 9}

test twoport-10.6 "an element that is not a number fails naming the matrix and the element" -body {
    inverse3 [lreplace $y_three 4 4 {x 0}] "Y3 at 135 GHz"
} -returnCodes error -result {Y3 at 135 GHz: element 5 {x 0} is not a complex number {re im}}

# g1, g2, g3 from ports 1..3 to the common node, which goes to ground through R;
# with port 3 shorted y11 = g1 - g1^2/G, y12 = y21 = -g1 g2/G, y22 = g2 - g2^2/G, G = g1 + g2 + g3 + 1/R
test twoport-11.1 "g1 0.01, g2 0.02, g3 0.03 S over 10 ohm: G = 0.16, y11 = 0.01 - 0.000625, y12 = -0.0002/0.16, y22 = 0.02 - 0.0025" -body {
    set y [series_feedback3 [reals {0.01 0 0 0 0.02 0 0 0 0.03}] {10 0}]
    matrix_near [shorted3 $y] [reals {0.009375 -0.00125 -0.00125 0.0175}] 1e-15
} -result ok

test twoport-11.2 "no feedback gives the matrix back" -body {
    matrix3_near [series_feedback3 $y_three {0 0}] $y_three 1e-15
} -result ok

test twoport-11.3 "feedback j5 ohm is Z + j5 in all nine elements" -body {
    set z [lmap element [inverse3 $y_three] {::math::complexnumbers::+ $element {0 5}}]
    matrix3_near [series_feedback3 $y_three {0 5}] [inverse3 $z] 1e-15
} -result ok

test twoport-11.4 "the shorted rank-one form gives the same two-port, for g1 g2 g3 over 10 ohm and for j5 ohm under a complex Y" -body {
    list [matrix_near [feedback_shorted3 [reals {0.01 0 0 0 0.02 0 0 0 0.03}] {10 0}] [reals {0.009375 -0.00125 -0.00125 0.0175}] 1e-15] \
        [matrix_near [feedback_shorted3 $y_three {0 5}] [shorted3 [series_feedback3 $y_three {0 5}]] 1e-15]
} -result {ok ok}

test twoport-11.5 "a feedback impedance that is not a number fails" -body {
    series_feedback3 $y_three {ten 0} "Y3 at 135 GHz"
} -returnCodes error -match glob -result {Y3 at 135 GHz: feedback impedance {ten 0} is not a complex number*}

# with the base made common, the substrate's admittance to the emitter lies across the new emitter port
test twoport-12.1 "substrate decoupled but for y33 to the emitter: the base-common two-port is common_base with y33 added to yee" -body {
    set y33 {0.001 0.002}
    matrix_near [shorted3 [exchange3 [decoupled $y_device $y33]]] [shunt_input [common_base $y_device] $y33] 1e-15
} -result ok

test twoport-12.2 "the b-e 0.01 S, b-c 0.02 S, c-e 0.01 S pi with 0.005 S substrate to emitter: yee = 0.02 + 0.005, yec = yce = -0.01, ycc = 0.03" -body {
    matrix_near [shorted3 [exchange3 [decoupled $pi_network {0.005 0}]]] [reals {0.025 -0.01 -0.01 0.03}] 1e-15
} -result ok

test twoport-12.3 "exchanging terminals 0 and 1 twice gives the matrix back" -body {
    matrix3_near [exchange3 [exchange3 $y_three]] $y_three 1e-15
} -result ok

test twoport-12.4 "the exchanged matrix keeps the collector and substrate elements: y22 y23 y32 y33" -body {
    lmap index {4 5 7 8} {expr {[lindex [exchange3 $y_three] $index] eq [lindex $y_three $index]}}
} -result {1 1 1 1}

# a symmetric four-port, ports in the order input a, output a, input b, output b: each half is sa and the
# coupling from one half to the other is sx, so the differential mode is sa - sx and the common mode sa + sx
set sa {{0.2 0.1} {0.05 0.0} {2.0 -1.0} {0.3 -0.2}}
set sx {{0.1 0.0} {0.0 0.02} {0.4 0.0} {-0.1 0.0}}
proc four_port {sa sx} {
    lassign $sa a11 a12 a21 a22
    lassign $sx x11 x12 x21 x22
    list $a11 $a12 $x11 $x12  $a21 $a22 $x21 $x22  $x11 $x12 $a11 $a12  $x21 $x22 $a21 $a22
}

test twoport-13.1 "mixed mode of a symmetric four-port: dd = sa - sx, cc = sa + sx by hand" -body {
    lassign [mixed_mode [four_port $sa $sx]] dd cc
    list [matrix_near $dd {{0.1 0.1} {0.05 -0.02} {1.6 -1.0} {0.4 -0.2}} 1e-12] \
        [matrix_near $cc {{0.3 0.1} {0.05 0.02} {2.4 -1.0} {0.2 -0.2}} 1e-12]
} -result {ok ok}

test twoport-13.2 "two uncoupled halves give the half's own S in both modes" -body {
    lassign [mixed_mode [four_port $sa [reals {0 0 0 0}]]] dd cc
    list [matrix_near $dd $sa 1e-12] [matrix_near $cc $sa 1e-12]
} -result {ok ok}

test twoport-13.3 "a four-port with 15 elements fails" -body {
    mixed_mode [lrange [four_port $sa $sx] 1 end] S4
} -returnCodes error -result {S4: 15 elements, not 16}

test twoport-13.4 "a garbled element fails with its index" -body {
    mixed_mode [lreplace [four_port $sa $sx] 5 5 {0.3 x}] S4
} -returnCodes error -result {S4: element 6 {0.3 x} is not a complex number {re im}}

cleanupTests
