package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1

# one unit's three-port of base, collector and substrate against its emitter at f_hz: a hybrid pi
# with delay, collector and base to substrate capacitance and a lossy substrate
proc unit_three_port {f_hz} {
    set w [expr {2 * 3.141592653589793 * $f_hz}]
    set gm 0.058
    set tau 0.3e-12
    set cpi 25e-15
    set cmu 2e-15
    set ccs 3e-15
    set cbs 1e-15
    set gsub 2e-4
    set gm_re [expr {$gm * cos($w * $tau)}]
    set gm_im [expr {-$gm * sin($w * $tau)}]
    list \
        [list 3e-4 [expr {$w * ($cpi + $cmu + $cbs)}]] [list 0.0 [expr {-$w * $cmu}]] [list -2e-5 [expr {-$w * $cbs}]] \
        [list $gm_re [expr {$gm_im - $w * $cmu}]] [list 1e-4 [expr {$w * ($cmu + $ccs)}]] [list -1e-5 [expr {-$w * $ccs}]] \
        [list -3e-5 [expr {-$w * $cbs}]] [list -1e-5 [expr {-1.1 * $w * $ccs}]] [list $gsub [expr {$w * ($ccs + $cbs)}]]
}

# the cb unit takes 10% less capacitance and delay, as at its higher collector voltage
proc devices_at {f_hz n} {
    set ce [::rumble::predict::times [unit_three_port $f_hz] $n]
    set cb [::rumble::twoport::exchange3 [::rumble::predict::times [unit_three_port [expr {0.9 * $f_hz}]] $n]]
    list [expr {double($f_hz)}] $ce $cb
}

set network [dict create n 5 ballast_ohm 195.0 ballast_bypass_f 700e-15 bypass_ohm 10.0 bypass_to ground \
    emitter_lead_h 1e-12 ground_lead_h 2e-12 ce_feed_ohm 1000.0 in_damp_ohm 50.0 in_damp_f 100e-15 \
    out_damp_ohm 80.0 out_damp_f 100e-15 in_line_ohm 5.0 in_line_f 30e-15 out_line_ohm 8.0 out_line_f 20e-15 \
    stab_ohm 10.9 stab_end_f 18.5e-15 cb_lead_h 5e-12 tie_lead_h 5e-12 tie_ohm 5.0 tie_bypass_f 200e-15 \
    cb_source_ohm 57.0 cb_source_f 50e-15 ce_feed_end_f 0.13e-15 bypass_end_f 1.9e-15 in_damp_end_f 0.5e-15 \
    out_damp_end_f 0.6e-15 in_line_end_f 1.1e-15 out_line_end_f 0.9e-15 ce_feed_head_ohm 70.0 bypass_head_ohm 1.7 \
    in_damp_head_ohm 9.0 out_damp_head_ohm 9.0 in_line_head_ohm 14.0 out_line_head_ohm 3.3]

set networks [dict create \
    ground $network \
    pair [dict replace $network bypass_to pair] \
    ground_no_line [dict replace $network in_line_ohm 0.0 out_line_ohm 0.0] \
    pair_no_line [dict replace $network bypass_to pair in_line_ohm 0.0 out_line_ohm 0.0]]

proc relative {value expected} {
    expr {abs($value - $expected) / max(abs($expected), 1e-300)}
}

proc complex_relative {value expected} {
    lassign $value re im
    lassign $expected expected_re expected_im
    expr {hypot($re - $expected_re, $im - $expected_im) / max(hypot($expected_re, $expected_im), 1e-300)}
}

# the tcllib form: S, mu, mu' and gmax of one half at one frequency
proc reference {net point mode} {
    lassign $point f ce cb
    set s [::rumble::twoport::s_of_y [::rumble::predict::half_y $net $ce $cb $f $mode] 50 "$mode at $f Hz"]
    lassign $s s11 - - s22
    dict create s $s mu [::rumble::twoport::mu_side $s $s11 $s22 S mu] \
        mu_source [::rumble::twoport::mu_side $s $s22 $s11 S mu'] gmax [::rumble::twoport::gmax $s]
}

# the largest relative gap between the two forms over the networks, the grid and both modes
proc largest_gap {networks freqs_hz} {
    set largest 0.0
    dict for {name net} $networks {
        foreach f $freqs_hz {
            set point [devices_at $f [dict get $net n]]
            lassign $point f ce cb
            foreach mode {dm cm} {
                set expected [reference $net $point $mode]
                set s [::rumble::predict::half_s_fast $net $ce $cb $f $mode]
                set figures [::rumble::predict::sweep_figures [list [list $f $s]] $f]
                set gaps [lmap element $s other [dict get $expected s] {complex_relative $element $other}]
                lappend gaps [relative [lindex [dict get $figures mus] 0 1] [dict get $expected mu]] \
                    [relative [dict get $figures mu_source_min] [dict get $expected mu_source]] \
                    [relative [dict get $figures gmax_db] [dict get $expected gmax db]] \
                    [relative [dict get $figures k_f0] [dict get $expected gmax k]]
                if {[dict get $figures kind] ne [dict get $expected gmax kind]} {
                    return "$name $mode at $f Hz: [dict get $figures kind], not [dict get $expected gmax kind]"
                }
                set largest [tcl::mathfunc::max $largest {*}$gaps]
            }
        }
    }
    return $largest
}

set grid_hz {1e9 40e9 200e9}

test predict_fast-1.1 "S, mu, mu', K and gmax of the fast form are the tcllib form's within 1e-9 at 1, 40 and 200 GHz, in both modes, bypass to ground or paired, with and without in-line elements" -body {
    set gap [largest_gap $networks $grid_hz]
    expr {[string is double -strict $gap] && $gap <= 1e-9 ? "ok" : $gap}
} -result ok

# 30 ohm and 100 pH in series
test predict_fast-1.4 "with a cb source table the fast form is the tcllib form's within 1e-9 at 1, 40 and 200 GHz in every network" -body {
    set table [::rumble::predict::source_table_from_z [lmap f $grid_hz {list $f 30.0 [expr {2 * 3.141592653589793 * $f * 100e-12}]}]]
    set tabled [dict map {name net} $networks {dict replace $net cb_source_table $table}]
    set gap [largest_gap $tabled $grid_hz]
    expr {[string is double -strict $gap] && $gap <= 1e-9 ? "ok" : $gap}
} -result ok

test predict_fast-1.5 "fast_network carries the cb source table last, filed by whole hertz, and nothing there without one" -body {
    set table {{40e9 0.02 -0.01} {1e9 0.03 0.001}}
    list [llength [::rumble::predict::fast_network $network]] [lindex [::rumble::predict::fast_network $network] end] \
        [lindex [::rumble::predict::fast_network [dict replace $network cb_source_table $table]] end]
} -result {37 {} {1000000000 {1000000000.0 0.03 0.001} 40000000000 {40000000000.0 0.02 -0.01}}}

test predict_fast-1.2 "the three-ports are coupled to the substrate: the same half with the ce's substrate row and column cleared differs by over 1%" -body {
    set point [devices_at 40e9 5]
    lassign $point f ce cb
    set cleared [lreplace $ce 2 2 {0.0 0.0}]
    set cleared [lreplace $cleared 5 7 {0.0 0.0} {0.0 0.0} {0.0 0.0}]
    set s [::rumble::predict::half_s_fast $network $ce $cb $f dm]
    set other [::rumble::predict::half_s_fast $network $cleared $cb $f dm]
    expr {[complex_relative [lindex $other 1] [lindex $s 1]] > 0.01}
} -result 1

test predict_fast-1.3 "every element counts: zeroing any one of them changes the half in dm or cm, or fails" -body {
    lassign [devices_at 40e9 5] f ce cb
    set unchanged {}
    foreach key [dict keys $network] {
        if {$key in {n bypass_to}} {
            continue
        }
        set changed 0
        foreach mode {dm cm} {
            set s [::rumble::predict::half_s_fast $network $ce $cb $f $mode]
            if {[catch {::rumble::predict::half_s_fast [dict replace $network $key 0.0] $ce $cb $f $mode} other]
                || [tcl::mathfunc::max {*}[lmap element $other expected $s {complex_relative $element $expected}]] > 1e-9} {
                set changed 1
            }
        }
        if {!$changed} {
            lappend unchanged $key
        }
    }
    set unchanged
} -result {}

test predict_fast-2.1 "sweeps_of gives the tcllib loop's S over a three-point grid in both modes" -body {
    set devices [lmap f $grid_hz {devices_at $f 5}]
    set sweeps [::rumble::predict::sweeps_of $network $devices]
    set largest 0.0
    foreach mode {dm cm} {
        foreach point [dict get $sweeps $mode] device $devices {
            lassign $point f s
            set expected [dict get [reference $network $device $mode] s]
            foreach element $s other $expected {
                set largest [expr {max($largest, [complex_relative $element $other])}]
            }
        }
    }
    list [dict keys $sweeps] [llength [dict get $sweeps dm]] [expr {$largest <= 1e-9}]
} -result {{dm cm} 3 1}

test predict_fast-2.2 "evaluate names the least mu over the grid and gmax at f0, 40 GHz, as the tcllib figures do" -body {
    set devices [lmap f $grid_hz {devices_at $f 5}]
    set figures [::rumble::predict::evaluate $network $devices 40e9]
    set expected [reference $network [lindex $devices 1] cm]
    set least [tcl::mathfunc::min {*}[lmap device $devices {dict get [reference $network $device cm] mu}]]
    list [dict keys $figures] [expr {[relative [dict get $figures cm gmax_db] [dict get $expected gmax db]] <= 1e-9}] \
        [expr {[relative [dict get $figures cm mu_min] $least] <= 1e-9}] [llength [dict get $figures cm mus]]
} -result {{dm cm} 1 1 3}

# a ce three-port with nothing but 0.02 S from substrate to emitter meets 50 ohm of bare ballast
# in cm, so 1 + z times the sum of Y is exactly 0
test predict_fast-3.1 "a ce fed to 1 + z sum Y = 0 fails naming the frequency, as the tcllib form does" -body {
    set net [dict replace $network n 1 ballast_ohm 50.0 bypass_to pair emitter_lead_h 0.0 ground_lead_h 0.0]
    set ce [lreplace [lrepeat 9 {0.0 0.0}] 8 8 {-0.02 0.0}]
    lassign [devices_at 40e9 1] f - cb
    list [catch {::rumble::predict::half_s_fast $net $ce $cb $f cm} fast] $fast \
        [catch {::rumble::predict::half_y $net $ce $cb $f cm} tcllib] $tcllib
} -result {1 {ce at 40000000000.0 Hz with feedback {50.0 0.0}: 1 + z times the sum of Y is 0} 1 {ce at 40000000000.0 Hz with feedback {50.0 0.0}: 1 + z times the sum of Y is 0}}

test predict_fast-3.2 "a tie bypass of 0 F fails in cm naming the frequency, where the tcllib form gives a bare domain error" -body {
    set net [dict replace $network tie_bypass_f 0.0]
    lassign [devices_at 200e9 5] f ce cb
    list [catch {::rumble::predict::half_s_fast $net $ce $cb $f cm} message] $message \
        [catch {::rumble::predict::half_s_fast $net $ce $cb $f dm}]
} -result {1 {cm half at 200000000000.0 Hz: tie_bypass_f is 0} 0}

test predict_fast-3.3 "a ballast of 0 ohm fails naming the frequency" -body {
    ::rumble::predict::sweeps_of [dict replace $network ballast_ohm 0] [list [devices_at 1e9 5]]
} -returnCodes error -result {dm half at 1000000000.0 Hz: ballast_ohm is 0}

test predict_fast-3.4 "a network without tie_ohm fails naming the key" -body {
    lassign [devices_at 1e9 5] f ce cb
    ::rumble::predict::half_s_fast [dict remove $network tie_ohm] $ce $cb $f dm
} -returnCodes error -result {key "tie_ohm" not known in dictionary}

test predict_fast-3.5 "a network whose stab_ohm is x fails naming it" -body {
    lassign [devices_at 1e9 5] f ce cb
    ::rumble::predict::half_s_fast [dict replace $network stab_ohm x] $ce $cb $f dm
} -returnCodes error -result {the network's stab_ohm x is not a number}

# y = -1/z0 on the diagonal and nothing across makes I + z0 Y zero
test predict_fast-3.6 "S of a half with I + z0 Y singular fails naming the mode and frequency" -body {
    set net [dict create n 1 ballast_ohm 1.0 ballast_bypass_f 0.0 bypass_ohm 0.0 bypass_to ground emitter_lead_h 0.0 \
        ground_lead_h 0.0 ce_feed_ohm -50.0 in_damp_ohm 0.0 in_damp_f 0.0 out_damp_ohm 0.0 out_damp_f 0.0 \
        in_line_ohm 0.0 in_line_f 0.0 out_line_ohm 0.0 out_line_f 0.0 stab_ohm 0.0 stab_end_f 0.0 cb_lead_h 0.0 \
        tie_lead_h 0.0 tie_ohm 0.0 tie_bypass_f 1.0 cb_source_ohm 1.0 cb_source_f 0.0 ce_feed_end_f 0.0 bypass_end_f 0.0 \
        in_damp_end_f 0.0 out_damp_end_f 0.0 in_line_end_f 0.0 out_line_end_f 0.0 ce_feed_head_ohm 0.0 bypass_head_ohm 0.0 \
        in_damp_head_ohm 0.0 out_damp_head_ohm 0.0 in_line_head_ohm 0.0 out_line_head_ohm 0.0]
    set zeros [lrepeat 9 {0.0 0.0}]
    set cb [lreplace $zeros 0 0 {1.0 0.0}]
    set cb [lreplace $cb 4 4 {-0.02 0.0}]
    set expected [catch {::rumble::twoport::s_of_y [::rumble::predict::half_y $net $zeros $cb 1e9 dm] 50 "dm at 1e9 Hz"} tcllib]
    list [catch {::rumble::predict::half_s_fast $net $zeros $cb 1e9 dm} fast] [string match "dm at 1e9 Hz: I + z0 Y is singular (determinant *" $fast] \
        $expected [string match "dm at 1e9 Hz: I + z0 Y is singular (determinant *" $tcllib]
} -result {1 1 1 1}

# hand-made S: s11 = s22 = 0 and s12 = 0 leave mu without a denominator
test predict_fast-4.1 "a point whose mu has a denominator of 0 fails naming its frequency" -body {
    ::rumble::predict::sweep_figures {{135e9 {{0.0 0.0} {0.0 0.0} {2.0 0.0} {0.0 0.0}}}} 135e9
} -returnCodes error -result {S at 135e9 Hz: the denominator of mu is 0}

test predict_fast-4.2 "a unilateral point at f0 gives MAG and K inf as gmax does: 4 / ((1 - 0.25)(1 - 0.16)) = 6.3492, 8.0272 dB" -body {
    set s {{0.5 0.0} {0.0 0.0} {2.0 0.0} {0.0 0.4}}
    set figures [::rumble::predict::sweep_figures [list [list 135e9 $s]] 135e9]
    set expected [::rumble::twoport::gmax $s]
    list [expr {[relative [dict get $figures gmax_db] [dict get $expected db]] <= 1e-12}] \
        [format %.4f [dict get $figures gmax_db]] [dict get $figures kind] [dict get $figures k_f0]
} -result {1 8.0272 MAG inf}

test predict_fast-4.3 "a unilateral point at f0 with |s11| 1.2 has no MAG and fails naming its frequency" -body {
    ::rumble::predict::sweep_figures {{135e9 {{1.2 0.0} {0.0 0.0} {2.0 0.0} {0.0 0.4}}}} 135e9
} -returnCodes error -result {S at 135e9 Hz: unilateral with |s11| 1.2 and |s22| 0.4, not both under 1, so it has no MAG}

test predict_fast-4.4 "s21 = 0 at f0 fails naming its frequency" -body {
    ::rumble::predict::sweep_figures {{135e9 {{0.5 0.0} {0.1 0.0} {0.0 0.0} {0.5 0.0}}}} 135e9
} -returnCodes error -result {S at 135e9 Hz: s21 is 0, so there is no gain}

test predict_fast-4.5 "an MSG point at f0: K 0.575 and 20 of gain, 13.0103 dB, as gmax gives" -body {
    set s {{0.0 0.0} {0.0 0.1} {-2.0 0.0} {0.9 0.0}}
    set figures [::rumble::predict::sweep_figures [list [list 135e9 $s]] 135e9]
    set expected [::rumble::twoport::gmax $s]
    list [dict get $figures kind] [expr {[relative [dict get $figures k_f0] [dict get $expected k]] <= 1e-12}] \
        [format %.4f [dict get $figures gmax_db]]
} -result {MSG 1 13.0103}

test predict_fast-5.1 "the plain exchange of n times a three-port is tcllib's exchange3 of it within 1e-12" -body {
    set y [unit_three_port 40e9]
    set fast [::rumble::predict::exchanged $y 5]
    set slow [::rumble::twoport::exchange3 [::rumble::predict::times $y 5]]
    set gaps [lmap a $fast b $slow {complex_relative $a $b}]
    expr {[tcl::mathfunc::max 0.0 {*}$gaps] <= 1e-12}
} -result 1

test predict_fast-5.2 "the speed study takes the median of five blocks, whatever their order; an even count fails" -body {
    list [::rumble::checks::median {9.2 14.3 18.9 7.7 12.0}] [::rumble::checks::median {18.9 12.0 7.7 14.3 9.2}] \
        [catch {::rumble::checks::median {1 2}} message] $message
} -result {12.0 12.0 1 {median: 2 values, not an odd count}}

cleanupTests
