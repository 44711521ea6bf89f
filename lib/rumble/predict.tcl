package require math::complexnumbers
package require csv

namespace eval ::rumble::predict {
    namespace export unit_ys grid_hz network parallel_z shunted series_rc tie_z inline_z series_input series_output unit_emitter half_y times \
        devices sweeps_of mode_sweeps evaluate sweep_figures \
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
            foreach {re im} {y11_re_ms y11_im_ms y12_re_ms y12_im_ms y13_re_ms y13_im_ms y21_re_ms y21_im_ms y22_re_ms y22_im_ms
                y23_re_ms y23_im_ms y31_re_ms y31_im_ms y32_re_ms y32_im_ms y33_re_ms y33_im_ms} {
                lappend ys [list [expr {double([dict get $row $re]) * 1e-3}] [expr {double([dict get $row $im]) * 1e-3}]]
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

    # element values of one half at a corner, SI. Each resistor is drawn in its kind for its value and takes
    # that kind's value at the corner's resistor section and temperature; the ballast is the table's.
    proc network {spec record ce corner} {
        variable cap_factors
        set at [::rumble::char::cell_corner $corner]
        set cap [dict get $cap_factors [dict get $at cap]]
        set kit [::rumble::kit::models]
        set ohms {}
        set ends {}
        set heads {}
        foreach key {ce_feed stab bypass tie in_damp out_damp in_line out_line} {
            set r [dict get $record ${key}_ohm]
            dict set ohms $key [expr {$r > 0 ? [::rumble::kit::corner_ohm $kit [dict get $record ${key}_kind] $r \
                [dict get $at res] [dict get $at temp_c]] : 0.0}]
            # a paired bypass is drawn as half its resistor in each half
            set drawn [expr {$key eq "bypass" && [dict get $record bypass_to] eq "pair" ? $r / 2.0 : $r}]
            dict set ends $key [expr {$r > 0 ? [::rumble::kit::resistor_drawn_end_f $kit [dict get $record ${key}_kind] $drawn] : 0.0}]
            dict set heads $key [expr {$r > 0 ? [::rumble::kit::resistor_head_ohm $kit [dict get $record ${key}_kind] $drawn \
                [dict get $at temp_c]] : 0.0}]
        }
        return [dict create \
            n [dict get $record n_units_half] \
            ballast_ohm [dict get $ce ballast_ohm] \
            ballast_bypass_f [expr {[dict get $record ballast_bypass_ff] * 1e-15 * $cap}] \
            bypass_ohm [dict get $ohms bypass] \
            bypass_to [dict get $record bypass_to] \
            emitter_lead_h [expr {[dict get $spec emitter_lead_ph] * 1e-12}] \
            ground_lead_h [expr {[dict get $spec ground_lead_ph] * 1e-12}] \
            ce_feed_ohm [dict get $ohms ce_feed] \
            in_damp_ohm [dict get $ohms in_damp] \
            in_damp_f [expr {[dict get $record in_damp_ff] * 1e-15 * $cap}] \
            out_damp_ohm [dict get $ohms out_damp] \
            out_damp_f [expr {[dict get $record out_damp_ff] * 1e-15 * $cap}] \
            in_line_ohm [dict get $ohms in_line] \
            in_line_f [expr {[dict get $record in_line_ff] * 1e-15 * $cap}] \
            out_line_ohm [dict get $ohms out_line] \
            out_line_f [expr {[dict get $record out_line_ff] * 1e-15 * $cap}] \
            stab_ohm [dict get $ohms stab] \
            stab_end_f [dict get $ends stab] \
            ce_feed_end_f [dict get $ends ce_feed] \
            bypass_end_f [dict get $ends bypass] \
            in_damp_end_f [dict get $ends in_damp] \
            out_damp_end_f [dict get $ends out_damp] \
            in_line_end_f [dict get $ends in_line] \
            out_line_end_f [dict get $ends out_line] \
            ce_feed_head_ohm [dict get $heads ce_feed] \
            bypass_head_ohm [dict get $heads bypass] \
            in_damp_head_ohm [dict get $heads in_damp] \
            out_damp_head_ohm [dict get $heads out_damp] \
            in_line_head_ohm [dict get $heads in_line] \
            out_line_head_ohm [dict get $heads out_line] \
            cb_lead_h [expr {[dict get $spec cb_lead_ph] * 1e-12}] \
            tie_lead_h [expr {[dict get $spec tie_lead_ph] * 1e-12}] \
            tie_ohm [dict get $ohms tie] \
            tie_bypass_f [expr {[dict get $record tie_bypass_ff] * 1e-15 * $cap}] \
            cb_source_ohm [dict get $spec cb_source_ohm] \
            cb_source_f [expr {[dict get $spec cb_source_ff] * 1e-15}]]
    }

    proc parallel_z {a b} {
        return [::math::complexnumbers::/ [::math::complexnumbers::* $a $b] [::math::complexnumbers::+ $a $b]]
    }

    # an impedance with an admittance across it
    proc shunted {z y} {
        return [::math::complexnumbers::/ $z [::math::complexnumbers::+ [c 1.0] [::math::complexnumbers::* $z $y]]]
    }

    # impedance of an in-line resistor with its capacitor across it; 0 where there is no resistor
    proc inline_z {r_ohm c_f w} {
        if {$r_ohm <= 0} {
            return [c 0.0]
        }
        return [::math::complexnumbers::/ [c $r_ohm] [c 1.0 [expr {$w * $r_ohm * $c_f}]]]
    }

    # what one half sees of the shared tie node in the common mode: twice the bypass branch (lead, resistor
    # and capacitor) in parallel with the bias source
    proc tie_z {net w} {
        set branch [c [dict get $net tie_ohm] [expr {$w * [dict get $net tie_lead_h] - 1.0 / ($w * [dict get $net tie_bypass_f])}]]
        set source [::math::complexnumbers::/ [c 1.0] [source_y $net $w]]
        return [::math::complexnumbers::* [c 2.0] [parallel_z $branch $source]]
    }

    # admittance of the cb bias source: its table's row at the frequency of w where the network has a
    # table, else its resistance with its capacitance across
    proc source_y {net w} {
        if {[dict exists $net cb_source_table] && [llength [dict get $net cb_source_table]] > 0} {
            set f_hz [expr {$w / (2 * $::rumble::size::pi)}]
            return [c {*}[table_admittance [source_lookup [dict get $net cb_source_table]] $f_hz]]
        }
        return [c [expr {1.0 / [dict get $net cb_source_ohm]}] [expr {$w * [dict get $net cb_source_f]}]]
    }

    # an impedance z in series with port 1 of a two-port Y
    proc series_input {y z} {
        lassign $y y11 y12 y21 y22
        set d [::math::complexnumbers::+ [c 1.0] [::math::complexnumbers::* $z $y11]]
        return [list [::math::complexnumbers::/ $y11 $d] [::math::complexnumbers::/ $y12 $d] [::math::complexnumbers::/ $y21 $d] \
            [::math::complexnumbers::- $y22 [::math::complexnumbers::/ [::math::complexnumbers::* $z [::math::complexnumbers::* $y12 $y21]] $d]]]
    }

    # an impedance z in series with port 2 of a two-port Y
    proc series_output {y z} {
        lassign $y y11 y12 y21 y22
        set d [::math::complexnumbers::+ [c 1.0] [::math::complexnumbers::* $z $y22]]
        return [list [::math::complexnumbers::- $y11 [::math::complexnumbers::/ [::math::complexnumbers::* $z [::math::complexnumbers::* $y12 $y21]] $d]] \
            [::math::complexnumbers::/ $y12 $d] [::math::complexnumbers::/ $y21 $d] [::math::complexnumbers::/ $y22 $d]]
    }

    # admittance of a resistor in series with a capacitor; none where the capacitor is 0
    proc series_rc {r_ohm c_f w} {
        if {$c_f <= 0} {
            return [c 0.0]
        }
        return [::math::complexnumbers::/ [c 1.0] [c $r_ohm [expr {-1.0 / ($w * $c_f)}]]]
    }

    # admittance of a resistor in series with a capacitor to ground, with each of the resistor's ends: its
    # capacitance to the substrate behind its head's resistance, the near end across the branch and the far
    # end beside the capacitor
    proc damping_y {r_ohm c_f end_f head_ohm w} {
        if {$c_f <= 0} {
            return [c 0.0]
        }
        set end [series_rc $head_ohm $end_f $w]
        set far [::math::complexnumbers::+ [c 0.0 [expr {$w * $c_f}]] $end]
        return [::math::complexnumbers::+ $end \
            [::math::complexnumbers::/ [c 1.0] [::math::complexnumbers::+ [c $r_ohm] [::math::complexnumbers::/ [c 1.0] $far]]]]
    }

    # impedance of one unit's emitter to ground: the ballast and its bypass, whose current the emitter lead
    # then carries. A bypass between the paired emitters of the two halves is, in the differential mode, twice
    # the capacitor to a virtual ground through half its resistor, and it carries nothing in the common mode.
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
        set y [::math::complexnumbers::+ [c [expr {1.0 / [dict get $net ballast_ohm]}]] \
            [damping_y $r $cap [dict get $net bypass_end_f] [dict get $net bypass_head_ohm] $w]]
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
            [series_rc [dict get $net ce_feed_head_ohm] [dict get $net ce_feed_end_f] $w]]
        set shunt [::math::complexnumbers::+ $shunt [damping_y [dict get $net in_damp_ohm] [dict get $net in_damp_f] \
            [dict get $net in_damp_end_f] [dict get $net in_damp_head_ohm] $w]]
        set ce [list [::math::complexnumbers::+ $y11 $shunt] $y12 $y21 $y22]

        # cb base: the lead, then the stabilising resistor with its ends' capacitance, then the tie node,
        # which carries current in the common mode alone through its bypass branch and the bias source
        set end [series_rc 0.0 [dict get $net stab_end_f] $w]
        set far [c [dict get $net stab_ohm]]
        if {$mode eq "cm"} {
            set far [::math::complexnumbers::+ $far [shunted [tie_z $net $w] $end]]
        }
        set zb [::math::complexnumbers::+ [c 0.0 [expr {$w * [dict get $net cb_lead_h]}]] [shunted $far $end]]
        lassign [::rumble::twoport::joined $ce [::rumble::twoport::fed_shorted3 $ycb $zb "cb at $f_hz Hz"] "half at $f_hz Hz"] \
            y11 y12 y21 y22
        set half [list $y11 $y12 $y21 [::math::complexnumbers::+ $y22 \
            [damping_y [dict get $net out_damp_ohm] [dict get $net out_damp_f] [dict get $net out_damp_end_f] \
                [dict get $net out_damp_head_ohm] $w]]]

        # in-line elements between each port and its device, each resistor's ends across both sides
        if {[dict get $net out_line_ohm] > 0} {
            set end [series_rc [dict get $net out_line_head_ohm] [dict get $net out_line_end_f] $w]
            set half [shunt_port [series_output [shunt_port $half 2 $end] \
                [inline_z [dict get $net out_line_ohm] [dict get $net out_line_f] $w]] 2 $end]
        }
        if {[dict get $net in_line_ohm] > 0} {
            set end [series_rc [dict get $net in_line_head_ohm] [dict get $net in_line_end_f] $w]
            set half [shunt_port [series_input [shunt_port $half 1 $end] \
                [inline_z [dict get $net in_line_ohm] [dict get $net in_line_f] $w]] 1 $end]
        }
        return $half
    }

    # an admittance y across port 1 or 2 of a two-port Y
    proc shunt_port {matrix port y} {
        set k [expr {$port == 1 ? 0 : 3}]
        return [lreplace $matrix $k $k [::math::complexnumbers::+ [lindex $matrix $k] $y]]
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
            lappend result [list $f [times [lrange $yce 1 end] $n] [exchanged [lrange $ycb 1 end] $n]]
        }
        return $result
    }

    # S of both modes over the grid: dict of mode -> {f_hz S} pairs
    proc sweeps_of {net devices} {
        set values [fast_network $net]
        set sweeps [dict create dm {} cm {}]
        foreach point $devices {
            lassign $point f ce cb
            lassign [half_s $values $ce $cb $f {dm cm}] dm cm
            dict lappend sweeps dm [list $f $dm]
            dict lappend sweeps cm [list $f $cm]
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
            lassign $s p11 p12 p21 p22
            lassign $p11 s11r s11i
            lassign $p12 s12r s12i
            lassign $p21 s21r s21i
            lassign $p22 s22r s22i

            # mu of each side: (1 - |near|^2) / (|far - delta conj(near)| + |s12 s21|)
            set ur [expr {$s12r * $s21r - $s12i * $s21i}]
            set ui [expr {$s12r * $s21i + $s12i * $s21r}]
            set loop [expr {hypot($ur, $ui)}]
            set delta_re [expr {$s11r * $s22r - $s11i * $s22i - $ur}]
            set delta_im [expr {$s11r * $s22i + $s11i * $s22r - $ui}]
            set load [expr {hypot($s22r - ($delta_re * $s11r + $delta_im * $s11i), $s22i - ($delta_im * $s11r - $delta_re * $s11i)) + $loop}]
            if {$load == 0} {
                return -code error "S at $f Hz: the denominator of mu is 0"
            }
            set source [expr {hypot($s11r - ($delta_re * $s22r + $delta_im * $s22i), $s11i - ($delta_im * $s22r - $delta_re * $s22i)) + $loop}]
            if {$source == 0} {
                return -code error "S at $f Hz: the denominator of mu' is 0"
            }
            lappend mus [list $f [expr {(1.0 - hypot($s11r, $s11i) ** 2) / $load}]]
            lappend mu_sources [list $f [expr {(1.0 - hypot($s22r, $s22i) ** 2) / $source}]]
            if {abs($f - $f0_hz) <= $same_frequency * $f0_hz} {
                set at_f0 [::rumble::twoport::gmax $s "S at $f Hz"]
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

    # a table run for another ballast or another output drop than the record's fails: the ballast within
    # 0.1 % of the record's drawn at the corner, the drop within 1 mV of the record's current through its
    # output in-line resistor
    proc table_fits {spec record ce cb corner} {
        set kit [::rumble::kit::models]
        set at [::rumble::char::cell_corner $corner]
        lassign [::rumble::size::ballast_geometry $kit [dict get $record ballast_ohm]] w l
        set ballast [::rumble::kit::resistor_ohm $kit rppd $w $l 1 [dict get $at res] [dict get $at temp_c]]
        if {![::rumble::char::within_pct [dict get $ce ballast_ohm] $ballast 0.1]} {
            return -code error "the operating-point table's ballast at $corner is [dict get $ce ballast_ohm] ohm, not the\
                [format %.4f $ballast] ohm that the record's [dict get $record ballast_ohm] ohm draws there: run make ops"
        }
        set drop [dict get [::rumble::size::ops_bias $kit $spec $record $corner [dict get $at temp_c]] vout_drop]
        set found [dict get [::rumble::char::table_bias $ce $cb [dict get $at vcc_v]] out_drop_v]
        if {abs($found - $drop) > 1e-3} {
            return -code error "the operating-point table's output drop at $corner is [format %.4f $found] V, not the record's\
                [format %.4f $drop] V: run make ops"
        }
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
        table_fits $spec $record $ce $cb $corner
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

namespace eval ::rumble::predict {
    namespace export half_s_fast

    # the network keys half_s_fast reads, in the order it takes them
    variable fast_keys {n ballast_ohm ballast_bypass_f bypass_ohm emitter_lead_h ground_lead_h ce_feed_ohm \
        in_damp_ohm in_damp_f out_damp_ohm out_damp_f in_line_ohm in_line_f out_line_ohm out_line_f \
        stab_ohm stab_end_f cb_lead_h tie_lead_h tie_ohm tie_bypass_f cb_source_ohm cb_source_f \
        ce_feed_end_f bypass_end_f in_damp_end_f out_damp_end_f in_line_end_f out_line_end_f \
        ce_feed_head_ohm bypass_head_ohm in_damp_head_ohm out_damp_head_ohm in_line_head_ohm out_line_head_ohm}

    # the network as half_s_fast takes it: the values of fast_keys as doubles, then 1 for a paired bypass,
    # then the bias source's table as source_lookup files it, empty without one
    proc fast_network {net} {
        variable fast_keys
        set values {}
        foreach key $fast_keys {
            set value [dict get $net $key]
            if {![string is double -strict $value]} {
                return -code error "the network's $key [list $value] is not a number"
            }
            lappend values [expr {double($value)}]
        }
        lappend values [expr {[dict get $net bypass_to] eq "pair"}]

        set table {}
        if {[dict exists $net cb_source_table]} {
            set table [dict get $net cb_source_table]
        }
        lappend values [source_lookup $table]
        return $values
    }

    proc zero {where what} {
        return -code error "$where: $what is 0"
    }

    # a three-port's two-port elements, the row sums c1 and c2 of ports 1 and 2, the column sums r1 and r2 and
    # the total, as the rank-one update of fed_shorted3 takes them, each as real and imaginary parts
    proc three_port_sums {y} {
        lassign $y p11 p12 p13 p21 p22 p23 p31 p32 p33
        lassign $p11 a0 a1
        lassign $p12 b0 b1
        lassign $p13 c0 c1
        lassign $p21 d0 d1
        lassign $p22 e0 e1
        lassign $p23 f0 f1
        lassign $p31 g0 g1
        lassign $p32 h0 h1
        lassign $p33 i0 i1
        set row1r [expr {$a0 + $b0 + $c0}]
        set row1i [expr {$a1 + $b1 + $c1}]
        set row2r [expr {$d0 + $e0 + $f0}]
        set row2i [expr {$d1 + $e1 + $f1}]
        return [list $a0 $a1 $b0 $b1 $d0 $d1 $e0 $e1 $row1r $row1i $row2r $row2i \
            [expr {$a0 + $d0 + $g0}] [expr {$a1 + $d1 + $g1}] [expr {$b0 + $e0 + $h0}] [expr {$b1 + $e1 + $h1}] \
            [expr {$row1r + $row2r + $g0 + $h0 + $i0}] [expr {$row1i + $row2i + $g1 + $h1 + $i1}]]
    }

    # series_rc as {re im}: a resistor in series with a capacitor, none where the capacitor is 0
    proc rc_admittance {r_ohm c_f w} {
        if {$c_f <= 0} {
            return {0.0 0.0}
        }
        set x [expr {-1.0 / ($w * $c_f)}]
        set d [expr {$r_ohm * $r_ohm + $x * $x}]
        return [list [expr {$r_ohm / $d}] [expr {-$x / $d}]]
    }

    # damping_y as {re im}
    proc damping_admittance {r_ohm c_f w end_f head_ohm} {
        if {$c_f <= 0} {
            return {0.0 0.0}
        }
        lassign [rc_admittance $head_ohm $end_f $w] er ei
        set fi [expr {$ei + $w * $c_f}]
        set d [expr {$er * $er + $fi * $fi}]
        set zr [expr {$r_ohm + $er / $d}]
        set zi [expr {-$fi / $d}]
        set d [expr {$zr * $zr + $zi * $zi}]
        return [list [expr {$zr / $d + $er}] [expr {-$zi / $d + $ei}]]
    }

    # ::rumble::twoport::fed_shorted3 on the sums of three_port_sums with z = z_re + j z_im, as the two-port's
    # eight parts: Y'ij = Yij - ci rj z/(1 + z total)
    proc fed_update {sums z_re z_im name} {
        lassign $sums y11r y11i y12r y12i y21r y21i y22r y22i c1r c1i c2r c2i r1r r1i r2r r2i tr ti
        set dr [expr {1.0 + $z_re * $tr - $z_im * $ti}]
        set di [expr {$z_re * $ti + $z_im * $tr}]
        if {$dr == 0 && $di == 0} {
            return -code error "$name with feedback [list [list $z_re $z_im]]: 1 + z times the sum of Y is 0"
        }
        set d [expr {$dr * $dr + $di * $di}]
        set sr [expr {($z_re * $dr + $z_im * $di) / $d}]
        set si [expr {($z_im * $dr - $z_re * $di) / $d}]
        set ar [expr {$c1r * $sr - $c1i * $si}]
        set ai [expr {$c1r * $si + $c1i * $sr}]
        set br [expr {$c2r * $sr - $c2i * $si}]
        set bi [expr {$c2r * $si + $c2i * $sr}]
        return [list \
            [expr {$y11r - ($ar * $r1r - $ai * $r1i)}] [expr {$y11i - ($ar * $r1i + $ai * $r1r)}] \
            [expr {$y12r - ($ar * $r2r - $ai * $r2i)}] [expr {$y12i - ($ar * $r2i + $ai * $r2r)}] \
            [expr {$y21r - ($br * $r1r - $bi * $r1i)}] [expr {$y21i - ($br * $r1i + $bi * $r1r)}] \
            [expr {$y22r - ($br * $r2r - $bi * $r2i)}] [expr {$y22i - ($br * $r2i + $bi * $r2r)}]]
    }

    # S of one half at one frequency as s_of_y gives it from half_y
    proc half_s_fast {net ce cb f_hz mode} {
        return [lindex [half_s [fast_network $net] $ce $cb $f_hz [list $mode]] 0]
    }

    # half_s_fast for each of modes on the values of fast_network, in expr on real and imaginary parts;
    # the work common to the modes is done once
    proc half_s {values ce cb f_hz modes} {
        variable z0_ohm
        lassign $values n ballast_ohm ballast_bypass_f bypass_ohm emitter_lead_h ground_lead_h ce_feed_ohm \
            in_damp_ohm in_damp_f out_damp_ohm out_damp_f in_line_ohm in_line_f out_line_ohm out_line_f \
            stab_ohm stab_end_f cb_lead_h tie_lead_h tie_ohm tie_bypass_f cb_source_ohm cb_source_f \
            ce_feed_end_f bypass_end_f in_damp_end_f out_damp_end_f in_line_end_f out_line_end_f \
            ce_feed_head_ohm bypass_head_ohm in_damp_head_ohm out_damp_head_ohm in_line_head_ohm out_line_head_ohm pair source_table
        set w [expr {2 * $::rumble::size::pi * $f_hz}]
        if {$w == 0} {
            zero "half at $f_hz Hz" "the frequency"
        }
        if {$n == 0} {
            zero "half at $f_hz Hz" n
        }
        if {$ce_feed_ohm == 0} {
            zero "half at $f_hz Hz" ce_feed_ohm
        }

        # ce sums
        set ce_sums [three_port_sums $ce]

        # cb sums
        set cb_sums [three_port_sums $cb]

        # admittances of the ce feed and input damping, the stabilising resistor's ends and the output damping
        lassign [damping_admittance $in_damp_ohm $in_damp_f $w $in_damp_end_f $in_damp_head_ohm] feed_re feed_im
        lassign [rc_admittance $ce_feed_head_ohm $ce_feed_end_f $w] er ei
        set feed_re [expr {$feed_re + 1.0 / $ce_feed_ohm + $er}]
        set feed_im [expr {$feed_im + $ei}]
        set end_im [expr {$stab_end_f > 0 ? $w * $stab_end_f : 0.0}]
        lassign [damping_admittance $out_damp_ohm $out_damp_f $w $out_damp_end_f $out_damp_head_ohm] damp_re damp_im
        lassign [rc_admittance $in_line_head_ohm $in_line_end_f $w] in_end_re in_end_im
        lassign [rc_admittance $out_line_head_ohm $out_line_end_f $w] out_end_re out_end_im

        # in-line impedances
        if {$out_line_ohm > 0} {
            set x [expr {$w * $out_line_ohm * $out_line_f}]
            set d [expr {1.0 + $x * $x}]
            set out_re [expr {$out_line_ohm / $d}]
            set out_im [expr {-$out_line_ohm * $x / $d}]
        }
        if {$in_line_ohm > 0} {
            set x [expr {$w * $in_line_ohm * $in_line_f}]
            set d [expr {1.0 + $x * $x}]
            set in_re [expr {$in_line_ohm / $d}]
            set in_im [expr {-$in_line_ohm * $x / $d}]
        }

        set result {}
        foreach mode $modes {
            set cm [expr {$mode eq "cm"}]

            # unit emitter
            if {$pair && $cm} {
                set unit_re $ballast_ohm
                set unit_im 0.0
            } else {
                if {$ballast_ohm == 0} {
                    zero "$mode half at $f_hz Hz" ballast_ohm
                }
                set cap $ballast_bypass_f
                set r $bypass_ohm
                if {$pair} {
                    set cap [expr {2.0 * $cap}]
                    set r [expr {$r / 2.0}]
                }
                lassign [damping_admittance $r $cap $w $bypass_end_f $bypass_head_ohm] y_re y_im
                set y_re [expr {$y_re + 1.0 / $ballast_ohm}]
                set d [expr {$y_re * $y_re + $y_im * $y_im}]
                if {$d == 0} {
                    zero "$mode half at $f_hz Hz" "the unit emitter's admittance"
                }
                set unit_re [expr {$y_re / $d}]
                set unit_im [expr {-$y_im / $d}]
            }

            # ce through the emitter with its lead and, in cm, twice the ground return
            set z_re [expr {$unit_re / $n}]
            set z_im [expr {$unit_im / $n + $w * ($emitter_lead_h + ($cm ? 2.0 : 0.0) * $ground_lead_h)}]
            lassign [fed_update $ce_sums $z_re $z_im "ce at $f_hz Hz"] e11r e11i e12r e12i e21r e21i e22r e22i
            set e11r [expr {$e11r + $feed_re}]
            set e11i [expr {$e11i + $feed_im}]

            # cb base: the lead, the stabilising resistor and, in cm, twice the tie branch against the bias source
            set far_re $stab_ohm
            set far_im 0.0
            if {$cm} {
                if {$tie_bypass_f == 0} {
                    zero "$mode half at $f_hz Hz" tie_bypass_f
                }
                set branch_re $tie_ohm
                set branch_im [expr {$w * $tie_lead_h - 1.0 / ($w * $tie_bypass_f)}]
                if {[dict size $source_table] > 0} {
                    lassign [table_admittance $source_table $f_hz] gr gi
                } else {
                    if {$cb_source_ohm == 0} {
                        zero "$mode half at $f_hz Hz" cb_source_ohm
                    }
                    set gr [expr {1.0 / $cb_source_ohm}]
                    set gi [expr {$w * $cb_source_f}]
                }
                set d [expr {$gr * $gr + $gi * $gi}]
                set source_re [expr {$gr / $d}]
                set source_im [expr {-$gi / $d}]
                set sum_re [expr {$branch_re + $source_re}]
                set sum_im [expr {$branch_im + $source_im}]
                set d [expr {$sum_re * $sum_re + $sum_im * $sum_im}]
                if {$d == 0} {
                    zero "$mode half at $f_hz Hz" "the tie branch plus the bias source"
                }
                set ur [expr {$branch_re * $source_re - $branch_im * $source_im}]
                set ui [expr {$branch_re * $source_im + $branch_im * $source_re}]
                set shared_re [expr {2.0 * ($ur * $sum_re + $ui * $sum_im) / $d}]
                set shared_im [expr {2.0 * ($ui * $sum_re - $ur * $sum_im) / $d}]
                set dr [expr {1.0 - $shared_im * $end_im}]
                set di [expr {$shared_re * $end_im}]
                set d [expr {$dr * $dr + $di * $di}]
                if {$d == 0} {
                    zero "$mode half at $f_hz Hz" "1 + the tie's impedance times the stabilising resistor's end admittance"
                }
                set far_re [expr {$far_re + ($shared_re * $dr + $shared_im * $di) / $d}]
                set far_im [expr {$far_im + ($shared_im * $dr - $shared_re * $di) / $d}]
            }
            set dr [expr {1.0 - $far_im * $end_im}]
            set di [expr {$far_re * $end_im}]
            set d [expr {$dr * $dr + $di * $di}]
            if {$d == 0} {
                zero "$mode half at $f_hz Hz" "1 + the cb base impedance times the stabilising resistor's end admittance"
            }
            set z_re [expr {($far_re * $dr + $far_im * $di) / $d}]
            set z_im [expr {($far_im * $dr - $far_re * $di) / $d + $w * $cb_lead_h}]

            # cb through its base
            lassign [fed_update $cb_sums $z_re $z_im "cb at $f_hz Hz"] b11r b11i b12r b12i b21r b21i b22r b22i

            # ce into cb, then the output damping
            set nr [expr {$e22r + $b11r}]
            set ni [expr {$e22i + $b11i}]
            if {$nr == 0 && $ni == 0} {
                return -code error "half at $f_hz Hz: y22 of the first plus y11 of the second is 0"
            }
            set d [expr {$nr * $nr + $ni * $ni}]
            set tr [expr {($e12r * $nr + $e12i * $ni) / $d}]
            set ti [expr {($e12i * $nr - $e12r * $ni) / $d}]
            set vr [expr {($b21r * $nr + $b21i * $ni) / $d}]
            set vi [expr {($b21i * $nr - $b21r * $ni) / $d}]
            set h11r [expr {$e11r - ($tr * $e21r - $ti * $e21i)}]
            set h11i [expr {$e11i - ($tr * $e21i + $ti * $e21r)}]
            set h12r [expr {-($tr * $b12r - $ti * $b12i)}]
            set h12i [expr {-($tr * $b12i + $ti * $b12r)}]
            set h21r [expr {-($vr * $e21r - $vi * $e21i)}]
            set h21i [expr {-($vr * $e21i + $vi * $e21r)}]
            set h22r [expr {$b22r - ($vr * $b12r - $vi * $b12i) + $damp_re}]
            set h22i [expr {$b22i - ($vr * $b12i + $vi * $b12r) + $damp_im}]

            # in-line elements, output then input
            if {$out_line_ohm > 0} {
                lassign [inline_port $h22r $h22i $h11r $h11i $h12r $h12i $h21r $h21i $out_re $out_im $out_end_re $out_end_im \
                    "$mode half at $f_hz Hz" "1 + the output line's impedance times y22"] h22r h22i h11r h11i h12r h12i h21r h21i
            }
            if {$in_line_ohm > 0} {
                lassign [inline_port $h11r $h11i $h22r $h22i $h12r $h12i $h21r $h21i $in_re $in_im $in_end_re $in_end_im \
                    "$mode half at $f_hz Hz" "1 + the input line's impedance times y11"] h11r h11i h22r h22i h12r h12i h21r h21i
            }

            # S at z0
            set a11r [expr {$z0_ohm * $h11r}]
            set a11i [expr {$z0_ohm * $h11i}]
            set a12r [expr {$z0_ohm * $h12r}]
            set a12i [expr {$z0_ohm * $h12i}]
            set a21r [expr {$z0_ohm * $h21r}]
            set a21i [expr {$z0_ohm * $h21i}]
            set a22r [expr {$z0_ohm * $h22r}]
            set a22i [expr {$z0_ohm * $h22i}]
            set cross_re [expr {$a12r * $a21r - $a12i * $a21i}]
            set cross_im [expr {$a12r * $a21i + $a12i * $a21r}]
            set p11r [expr {1.0 + $a11r}]
            set p22r [expr {1.0 + $a22r}]
            set diagonal_re [expr {$p11r * $p22r - $a11i * $a22i}]
            set diagonal_im [expr {$p11r * $a22i + $a11i * $p22r}]
            set dr [expr {$diagonal_re - $cross_re}]
            set di [expr {$diagonal_im - $cross_im}]
            if {hypot($dr, $di) <= 1e-12 * (hypot($diagonal_re, $diagonal_im) + hypot($cross_re, $cross_im))} {
                return -code error "$mode at $f_hz Hz: I + z0 Y is singular (determinant [list [list $dr $di]])"
            }
            set d [expr {$dr * $dr + $di * $di}]
            set dr [expr {$dr / $d}]
            set di [expr {-$di / $d}]
            set nr [expr {(1.0 - $a11r) * $p22r + $a11i * $a22i + $cross_re}]
            set ni [expr {(1.0 - $a11r) * $a22i - $a11i * $p22r + $cross_im}]
            set s11r [expr {$nr * $dr - $ni * $di}]
            set s11i [expr {$nr * $di + $ni * $dr}]
            set s12r [expr {-2.0 * ($a12r * $dr - $a12i * $di)}]
            set s12i [expr {-2.0 * ($a12r * $di + $a12i * $dr)}]
            set s21r [expr {-2.0 * ($a21r * $dr - $a21i * $di)}]
            set s21i [expr {-2.0 * ($a21r * $di + $a21i * $dr)}]
            set nr [expr {$p11r * (1.0 - $a22r) + $a11i * $a22i + $cross_re}]
            set ni [expr {$a11i * (1.0 - $a22r) - $p11r * $a22i + $cross_im}]
            set s22r [expr {$nr * $dr - $ni * $di}]
            set s22i [expr {$nr * $di + $ni * $dr}]

            # overflow leaves Inf behind without an error
            if {!(abs($s11r) + abs($s11i) + abs($s12r) + abs($s12i) + abs($s21r) + abs($s21i) + abs($s22r) + abs($s22i) < Inf)} {
                return -code error "$mode at $f_hz Hz: S is not finite"
            }
            lappend result [list [list $s11r $s11i] [list $s12r $s12i] [list $s21r $s21i] [list $s22r $s22i]]
        }
        return $result
    }

}

namespace eval ::rumble::predict {
    namespace export exchanged

    # ::rumble::twoport::exchange3 of n times a three-port, in plain expr: ports 1, 2, 3 against terminal 0
    # become ports 0, 2, 3 against terminal 1, for a three-port that the table has already checked
    proc exchanged {y n} {
        lassign $y y11 y12 y13 y21 y22 y23 y31 y32 y33
        lassign $y11 a0 a1
        lassign $y12 b0 b1
        lassign $y13 c0 c1
        lassign $y21 d0 d1
        lassign $y22 e0 e1
        lassign $y23 f0 f1
        lassign $y31 g0 g1
        lassign $y32 h0 h1
        lassign $y33 i0 i1
        set r20 [expr {$n * ($d0 + $e0 + $f0)}]
        set r21 [expr {$n * ($d1 + $e1 + $f1)}]
        set r30 [expr {$n * ($g0 + $h0 + $i0)}]
        set r31 [expr {$n * ($g1 + $h1 + $i1)}]
        set c20 [expr {$n * ($b0 + $e0 + $h0)}]
        set c21 [expr {$n * ($b1 + $e1 + $h1)}]
        set c30 [expr {$n * ($c0 + $f0 + $i0)}]
        set c31 [expr {$n * ($c1 + $f1 + $i1)}]
        return [list \
            [list [expr {$n * ($a0 + $b0 + $c0) + $r20 + $r30}] [expr {$n * ($a1 + $b1 + $c1) + $r21 + $r31}]] \
            [list [expr {-$c20}] [expr {-$c21}]] [list [expr {-$c30}] [expr {-$c31}]] \
            [list [expr {-$r20}] [expr {-$r21}]] [list [expr {$n * $e0}] [expr {$n * $e1}]] [list [expr {$n * $f0}] [expr {$n * $f1}]] \
            [list [expr {-$r30}] [expr {-$r31}]] [list [expr {$n * $h0}] [expr {$n * $h1}]] [list [expr {$n * $i0}] [expr {$n * $i1}]]]
    }
}

namespace eval ::rumble::predict {
    # series_port with the in-line resistor's ends, the admittance e, across the port on either side of it
    proc inline_port {near_r near_i far_r far_i y12r y12i y21r y21i zr zi er ei where what} {
        lassign [series_port [expr {$near_r + $er}] [expr {$near_i + $ei}] $far_r $far_i $y12r $y12i $y21r $y21i $zr $zi $where $what] \
            near_r near_i far_r far_i y12r y12i y21r y21i
        return [list [expr {$near_r + $er}] [expr {$near_i + $ei}] $far_r $far_i $y12r $y12i $y21r $y21i]
    }

    # an impedance z in series with one port of a two-port, near being that port's own admittance and far
    # the other's: near/d, far - z y12 y21/d, y12/d and y21/d with d = 1 + z near, as scalars
    proc series_port {near_r near_i far_r far_i y12r y12i y21r y21i zr zi where what} {
        set dr [expr {1.0 + $zr * $near_r - $zi * $near_i}]
        set di [expr {$zr * $near_i + $zi * $near_r}]
        set d [expr {$dr * $dr + $di * $di}]
        if {$d == 0} {
            zero $where $what
        }
        set dr [expr {$dr / $d}]
        set di [expr {-$di / $d}]
        set ur [expr {$y12r * $y21r - $y12i * $y21i}]
        set ui [expr {$y12r * $y21i + $y12i * $y21r}]
        set vr [expr {$zr * $ur - $zi * $ui}]
        set vi [expr {$zr * $ui + $zi * $ur}]
        return [list \
            [expr {$near_r * $dr - $near_i * $di}] [expr {$near_r * $di + $near_i * $dr}] \
            [expr {$far_r - ($vr * $dr - $vi * $di)}] [expr {$far_i - ($vr * $di + $vi * $dr)}] \
            [expr {$y12r * $dr - $y12i * $di}] [expr {$y12r * $di + $y12i * $dr}] \
            [expr {$y21r * $dr - $y21i * $di}] [expr {$y21r * $di + $y21i * $dr}]]
    }
}

namespace eval ::rumble::predict {
    namespace export source_table_from_z read_source_table

    variable source_columns {corner f_ghz z_re_ohm z_im_ohm}

    proc in_ghz {f_hz} {
        return [format %.6g [expr {$f_hz / 1e9}]]
    }

    # values that expr takes as finite numbers; string is double also takes NaN and Inf
    proc finite {args} {
        foreach value $args {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} below] || !$below} {
                return 0
            }
        }
        return 1
    }

    # rows {f_hz z_re_ohm z_im_ohm} of the bias source's impedance -> rows {f_hz g_s b_s} of its admittance
    proc source_table_from_z {rows} {
        set table {}
        foreach row $rows {
            if {[llength $row] != 3 || ![finite {*}$row]} {
                return -code error "the cb source's impedance row [list $row] is not three numbers {f_hz z_re_ohm z_im_ohm}"
            }
            lassign $row f_hz z_re z_im
            set d [expr {double($z_re) * $z_re + double($z_im) * $z_im}]
            if {$d == 0} {
                return -code error "the cb source's impedance at [in_ghz $f_hz] GHz is 0"
            }
            lappend table [list [expr {double($f_hz)}] [expr {$z_re / $d}] [expr {-$z_im / $d}]]
        }
        return $table
    }

    # rows {f_hz g_s b_s} of the bias source's admittance, filed for table_admittance by the frequency in
    # whole hertz, which takes up the rounding of GHz times 1e9. Rows closer than twice same_frequency
    # would both match one frequency, so they fail, as does a row of no admittance, which leaves the tie
    # node open.
    proc source_lookup {table} {
        variable same_frequency
        foreach row $table {
            if {[llength $row] != 3 || ![finite {*}$row] || [lindex $row 0] <= 0} {
                return -code error "the cb source table's row [list $row] is not three numbers {f_hz g_s b_s} at a positive frequency"
            }
        }

        set lookup [dict create]
        set previous 0.0
        foreach row [lsort -real -index 0 $table] {
            lassign $row f_hz g b
            if {$f_hz <= $previous * (1 + 2 * $same_frequency)} {
                return -code error "the cb source table holds [in_ghz $f_hz] GHz twice"
            }
            if {$g == 0 && $b == 0} {
                return -code error "the cb source table's admittance at [in_ghz $f_hz] GHz is 0"
            }
            dict set lookup [expr {round($f_hz)}] [list [expr {double($f_hz)}] [expr {double($g)}] [expr {double($b)}]]
            set previous $f_hz
        }
        return $lookup
    }

    # {g_s b_s} of the row of a source_lookup within same_frequency of f_hz: the row filed under the same
    # whole hertz, else the row found by a search
    proc table_admittance {lookup f_hz} {
        variable same_frequency
        set key [expr {round($f_hz)}]
        if {[dict exists $lookup $key]} {
            lassign [dict get $lookup $key] f g b
            if {abs($f - $f_hz) <= $same_frequency * $f_hz} {
                return [list $g $b]
            }
        }
        foreach row [dict values $lookup] {
            lassign $row f g b
            if {abs($f - $f_hz) <= $same_frequency * $f_hz} {
                return [list $g $b]
            }
        }
        return -code error "the cb source table has no row at [in_ghz $f_hz] GHz"
    }

    # the bias study's csv of the cb source's impedance -> dict of corner -> rows {f_hz z_re_ohm z_im_ohm}
    # by frequency
    proc read_source_table {path} {
        variable source_columns
        if {![file isfile $path]} {
            return -code error "cb source table $path is missing"
        }
        set lines [split [string trimright [::rumble::ngspice::read_file $path]] \n]
        set number 1
        if {[string match {# generated by *} [lindex $lines 0]]} {
            set lines [lrange $lines 1 end]
            incr number
        }

        # header
        set header [::csv::split [string trimright [lindex $lines 0] \r]]
        foreach name $source_columns {
            if {$name ni $header} {
                return -code error "$path line $number: column $name is missing"
            }
        }

        # rows
        set table [dict create]
        foreach line [lrange $lines 1 end] {
            incr number
            set line [string trimright $line \r]
            if {[string trim $line] eq ""} {
                continue
            }
            lassign [source_row $path $number $header $line] corner row
            dict lappend table $corner $row
        }
        if {[dict size $table] == 0} {
            return -code error "$path holds no data row"
        }
        dict for {corner rows} $table {
            dict set table $corner [lsort -real -index 0 $rows]
        }
        return $table
    }

    # one line of the bias study's csv -> {corner {f_hz z_re_ohm z_im_ohm}}
    proc source_row {path number header line} {
        variable source_columns
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $header]} {
            return -code error "$path line $number: [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            dict set row $name $field
        }
        if {[string trim [dict get $row corner]] eq ""} {
            return -code error "$path line $number: the corner is empty"
        }
        foreach name [lrange $source_columns 1 end] {
            if {![finite [dict get $row $name]]} {
                return -code error "$path line $number: $name = [list [dict get $row $name]] is not a number"
            }
        }
        return [list [dict get $row corner] [list [expr {[dict get $row f_ghz] * 1e9}] \
            [expr {double([dict get $row z_re_ohm])}] [expr {double([dict get $row z_im_ohm])}]]]
    }
}
