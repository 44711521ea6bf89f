package require math::complexnumbers

namespace eval ::rumble::predict {
    namespace export unit_ys grid_hz network parallel_z shunted series_rc unit_emitter half_y times devices sweeps_of mode_sweeps evaluate sweep_figures \
        predict format_prediction

    variable z0_ohm 50
    # cap_cmim area capacitance of the kit's corner sections against cap_typ
    variable cap_factors {cap_typ 1.0 cap_bcs 0.9 cap_wcs 1.1}
    # two grid frequencies are one point when this close, relative
    variable same_frequency 1e-4

    # doubles, because the tcllib division of two whole numbers is a whole number
    proc c {re {im 0.0}} {
        return [list [expr {double($re)}] [expr {double($im)}]]
    }

    # ops rows of one corner and role -> dict of the operating point and ys: {f_hz y11 ... y33} by frequency,
    # the device's three-port of base, collector and substrate against its emitter
    proc unit_ys {rows corner role} {
        set points {}
        set op {}
        foreach row $rows {
            if {[dict get $row corner] ne $corner || [dict get $row role] ne $role} {
                continue
            }
            if {[llength $op] == 0} {
                foreach key {ie_ma ic_ma vbe_v vce_v vcs_v ballast_ohm feed_ohm stab_ohm} {
                    dict set op $key [dict get $row $key]
                }
            }
            set ys {}
            foreach y {y11 y12 y13 y21 y22 y23 y31 y32 y33} {
                lappend ys [c [expr {[dict get $row ${y}_re_ms] * 1e-3}] [expr {[dict get $row ${y}_im_ms] * 1e-3}]]
            }
            lappend points [list [expr {[dict get $row f_ghz] * 1e9}] {*}$ys]
        }
        if {[llength $points] == 0} {
            return -code error "the operating-point table has no $role rows at corner $corner"
        }
        dict set op ys [lsort -real -index 0 $points]
        return $op
    }

    # the grid's frequencies; it must reach low and high and hold f0
    proc grid_hz {ys low_hz high_hz f0_hz} {
        variable same_frequency
        set freqs {}
        foreach point $ys {
            lappend freqs [lindex $point 0]
        }
        if {[lindex $freqs 0] > $low_hz * (1 + $same_frequency) || [lindex $freqs end] < $high_hz * (1 - $same_frequency)} {
            return -code error "the frequency grid runs from [format %.4g [expr {[lindex $freqs 0] / 1e9}]] to [format %.4g [expr {[lindex $freqs end] / 1e9}]] GHz and does not span [format %g [expr {$low_hz / 1e9}]]-[format %g [expr {$high_hz / 1e9}]] GHz"
        }
        if {![near_any $f0_hz $freqs]} {
            return -code error "the frequency grid does not hold f0, [format %g [expr {$f0_hz / 1e9}]] GHz"
        }
        for {set k 1} {$k < [llength $freqs]} {incr k} {
            if {[lindex $freqs $k] <= [lindex $freqs $k-1] * (1 + $same_frequency)} {
                return -code error "the frequency grid holds [format %.6g [expr {[lindex $freqs $k] / 1e9}]] GHz twice"
            }
        }
        return $freqs
    }

    proc near_any {f freqs} {
        variable same_frequency
        foreach g $freqs {
            if {abs($g - $f) <= $same_frequency * $f} {
                return 1
            }
        }
        return 0
    }

    # element values of one half at a corner, SI; resistors follow the drawn feed's corner ratio
    proc network {spec record ce corner} {
        variable cap_factors
        set at [::rumble::char::cell_corner $corner]
        set cap [dict get $cap_factors [dict get $at cap]]
        set res [expr {[dict get $ce feed_ohm] / [dict get $spec ce_feed_ohm]}]
        return [dict create \
            n [dict get $record n_units_half] \
            ballast_ohm [dict get $ce ballast_ohm] \
            ballast_bypass_f [expr {[dict get $record ballast_bypass_ff] * 1e-15 * $cap}] \
            bypass_ohm [expr {[dict get $record bypass_ohm] * $res}] \
            bypass_to [dict get $record bypass_to] \
            emitter_lead_h [expr {[dict get $spec emitter_lead_ph] * 1e-12}] \
            ground_lead_h [expr {[dict get $spec ground_lead_ph] * 1e-12}] \
            ce_feed_ohm [dict get $ce feed_ohm] \
            in_damp_ohm [expr {[dict get $record in_damp_ohm] * $res}] \
            in_damp_f [expr {[dict get $record in_damp_ff] * 1e-15 * $cap}] \
            out_damp_ohm [expr {[dict get $record out_damp_ohm] * $res}] \
            out_damp_f [expr {[dict get $record out_damp_ff] * 1e-15 * $cap}] \
            stab_ohm [dict get $ce stab_ohm] \
            stab_end_f [::rumble::kit::rppd_drawn_end_f [::rumble::kit::models] [dict get $record stab_ohm]] \
            cb_lead_h [expr {[dict get $spec cb_lead_ph] * 1e-12}] \
            tie_lead_h [expr {[dict get $spec tie_lead_ph] * 1e-12}] \
            tie_bypass_f [expr {[dict get $record tie_bypass_ff] * 1e-15 * $cap}] \
            cb_feed_ohm [dict get $spec cb_feed_ohm]]
    }

    proc parallel_z {a b} {
        return [::math::complexnumbers::/ [::math::complexnumbers::* $a $b] [::math::complexnumbers::+ $a $b]]
    }

    # an impedance with an admittance across it
    proc shunted {z y} {
        return [::math::complexnumbers::/ $z [::math::complexnumbers::+ [c 1.0] [::math::complexnumbers::* $z $y]]]
    }

    # admittance of a resistor in series with a capacitor; none where the capacitor is 0
    proc series_rc {r_ohm c_f w} {
        if {$c_f <= 0} {
            return [c 0.0]
        }
        return [::math::complexnumbers::/ [c 1.0] [c $r_ohm [expr {-1.0 / ($w * $c_f)}]]]
    }

    # impedance of one unit's emitter to ground: the ballast and its bypass. A bypass between the paired
    # emitters of the two halves is, in the differential mode, twice the capacitor to a virtual ground
    # through half its resistor, and it carries nothing in the common mode.
    proc unit_emitter {net w mode} {
        set ballast [c [dict get $net ballast_ohm]]
        set cap [dict get $net ballast_bypass_f]
        set r [dict get $net bypass_ohm]
        if {[dict get $net bypass_to] eq "pair"} {
            if {$mode eq "cm"} {
                return $ballast
            }
            set cap [expr {2.0 * $cap}]
            set r [expr {$r / 2.0}]
        }
        set y [::math::complexnumbers::+ [c [expr {1.0 / [dict get $net ballast_ohm]}]] [series_rc $r $cap $w]]
        return [::math::complexnumbers::/ [c 1.0] $y]
    }

    # Y of one half at one frequency from the devices' three-ports already scaled to n units, the cb's
    # with its base common; in the common mode the shared tie branch and ground return count twice.
    # Each device's substrate goes to ground, past the impedance in its common lead. The loop calls the
    # unchecked kernels of twoport, because its matrices come from the checked table.
    proc half_y {net yce ycb f_hz mode} {
        set w [expr {2 * $::rumble::size::pi * $f_hz}]
        set twice [expr {$mode eq "cm" ? 2.0 : 0.0}]

        # emitter: n ballasts, each with its bypass, then the lead and the shared return
        set ze [::math::complexnumbers::+ [::math::complexnumbers::/ [unit_emitter $net $w $mode] [c [dict get $net n]]] \
            [c 0.0 [expr {$w * ([dict get $net emitter_lead_h] + $twice * [dict get $net ground_lead_h])}]]]
        lassign [::rumble::twoport::fed_shorted3 $yce $ze "ce at $f_hz Hz"] y11 y12 y21 y22
        set shunt [::math::complexnumbers::+ [c [expr {1.0 / [dict get $net ce_feed_ohm]}]] \
            [series_rc [dict get $net in_damp_ohm] [dict get $net in_damp_f] $w]]
        set ce [list [::math::complexnumbers::+ $y11 $shunt] $y12 $y21 $y22]

        # cb base: the lead, then the stabilising resistor with its ends' capacitance, then the tie node,
        # which carries current in the common mode alone
        set end [series_rc 0.0 [dict get $net stab_end_f] $w]
        set far [c [dict get $net stab_ohm]]
        if {$mode eq "cm"} {
            set branch [c 0.0 [expr {$w * [dict get $net tie_lead_h] - 1.0 / ($w * [dict get $net tie_bypass_f])}]]
            set shared [::math::complexnumbers::* [c $twice] [parallel_z $branch [c [dict get $net cb_feed_ohm]]]]
            set far [::math::complexnumbers::+ $far [shunted $shared $end]]
        }
        set zb [::math::complexnumbers::+ [c 0.0 [expr {$w * [dict get $net cb_lead_h]}]] [shunted $far $end]]
        lassign [::rumble::twoport::joined $ce [::rumble::twoport::fed_shorted3 $ycb $zb "cb at $f_hz Hz"] "half at $f_hz Hz"] \
            y11 y12 y21 y22
        return [list $y11 $y12 $y21 [::math::complexnumbers::+ $y22 \
            [series_rc [dict get $net out_damp_ohm] [dict get $net out_damp_f] $w]]]
    }

    proc times {matrix n} {
        return [lmap element $matrix {list [expr {$n * [lindex $element 0]}] [expr {$n * [lindex $element 1]}]}]
    }

    # {f_hz ce cb} over the grid: the ce's three-port and the cb's with its base common, for n units
    proc devices {ce cb n} {
        variable same_frequency
        set result {}
        foreach yce [dict get $ce ys] ycb [dict get $cb ys] {
            set f [lindex $yce 0]
            if {abs([lindex $ycb 0] - $f) > $same_frequency * $f} {
                return -code error "the ce and cb grids differ at [format %.6g [expr {$f / 1e9}]] GHz"
            }
            lappend result [list $f [times [lrange $yce 1 end] $n] \
                [::rumble::twoport::exchange3 [times [lrange $ycb 1 end] $n] "cb at $f Hz"]]
        }
        return $result
    }

    # S of both modes over the grid: dict of mode -> {f_hz S} pairs
    proc sweeps_of {net devices} {
        variable z0_ohm
        set sweeps [dict create dm {} cm {}]
        foreach point $devices {
            lassign $point f ce cb
            foreach mode {dm cm} {
                dict lappend sweeps $mode [list $f [::rumble::twoport::s_of_y [half_y $net $ce $cb $f $mode] $z0_ohm "$mode at $f Hz"]]
            }
        }
        return $sweeps
    }

    proc mode_sweeps {net ce cb} {
        return [sweeps_of $net [devices $ce $cb [dict get $net n]]]
    }

    # figures of both modes for one network on prepared devices: the cost of one candidate in a search
    proc evaluate {net devices f0_hz} {
        set result {}
        dict for {mode sweep} [sweeps_of $net $devices] {
            dict set result $mode [sweep_figures $sweep $f0_hz]
        }
        return $result
    }

    # gmax, kind and K at f0, least mu and mu' with their frequencies, and mu over the grid
    proc sweep_figures {sweep f0_hz} {
        variable same_frequency
        set mus {}
        set mu_sources {}
        set at_f0 {}
        foreach point $sweep {
            lassign $point f s
            lassign $s s11 - - s22
            lappend mus [list $f [::rumble::twoport::mu_side $s $s11 $s22 "S at $f Hz" mu]]
            lappend mu_sources [list $f [::rumble::twoport::mu_side $s $s22 $s11 "S at $f Hz" mu']]
            if {abs($f - $f0_hz) <= $same_frequency * $f0_hz} {
                set at_f0 [::rumble::twoport::gmax $s]
            }
        }
        if {[llength $at_f0] == 0} {
            return -code error "no grid point at f0, [format %g [expr {$f0_hz / 1e9}]] GHz"
        }
        lassign [::rumble::twoport::least $mus] mu_f mu
        lassign [::rumble::twoport::least $mu_sources] mu_source_f mu_source
        return [dict create gmax_db [dict get $at_f0 db] kind [dict get $at_f0 kind] k_f0 [dict get $at_f0 k] \
            mu_min $mu mu_min_ghz [expr {$mu_f / 1e9}] mu_source_min $mu_source mu_source_min_ghz [expr {$mu_source_f / 1e9}] \
            mus $mus]
    }

    # dm and cm figures of the cell at one corner
    proc predict {spec record rows corner} {
        ::rumble::char::cell_corner $corner
        set ce [unit_ys $rows $corner ce]
        set cb [unit_ys $rows $corner cb]
        set iunit [dict get $record iunit_ma]
        foreach op [list $ce $cb] {
            if {![::rumble::char::within_pct [dict get $op ie_ma] $iunit 0.01]} {
                return -code error "the operating-point table was run at [dict get $op ie_ma] mA a unit, not the record's $iunit mA"
            }
        }
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        foreach op [list $ce $cb] {
            grid_hz [dict get $op ys] [expr {[dict get $spec band_low_ghz] * 1e9}] [expr {[dict get $spec band_high_ghz] * 1e9}] $f0
        }
        set net [network $spec $record $ce $corner]
        set result [evaluate $net [devices $ce $cb [dict get $net n]] $f0]
        return [dict merge [dict create corner $corner network $net] $result]
    }

    proc format_prediction {prediction f0_ghz} {
        set lines [list "| mode | Gmax at $f0_ghz GHz (dB) | kind | K at $f0_ghz GHz | least mu | at (GHz) | least mu' | at (GHz) |" \
            "|---|---|---|---|---|---|---|---|"]
        foreach mode {dm cm} {
            set m [dict get $prediction $mode]
            set k [dict get $m k_f0]
            lappend lines [format "| %s | %.2f | %s | %s | %.4f | %.1f | %.4f | %.1f |" $mode \
                [dict get $m gmax_db] [dict get $m kind] [expr {[string is double -strict $k] ? [format %.3f $k] : $k}] \
                [dict get $m mu_min] [dict get $m mu_min_ghz] [dict get $m mu_source_min] [dict get $m mu_source_min_ghz]]
        }
        return [join $lines \n]
    }
}
