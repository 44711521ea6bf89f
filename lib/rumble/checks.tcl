package require math::statistics

namespace eval ::rumble::checks {
    namespace export read_record mc_samples mc_summary units_text mc_include_text run_mc_unit \
        added_include_text spot_figures rb_cases run_rb_unit format_out

    variable samples 40
    variable vce_v 1.2
    variable added_rb_ohm 20
    # ngspice refuses a resistor of 0 ohm
    variable none_ohm 0.001
    variable mc_tolerance_pct 25
    variable penalty_tolerance_db 1.0

    proc read_record {path} {
        set kinds {}
        foreach key [::rumble::size::record_keys] {
            dict set kinds $key number
        }
        return [::rumble::spec::read_checked $path $kinds]
    }

    # the unit instances of both halves
    proc units_text {n} {
        set lines {}
        foreach half {a b} {
            for {set k 1} {$k <= $n} {incr k} {
                lappend lines "x$half$k c$half b e$half$k 0 0 hbt_unit"
            }
        }
        return "[join $lines \n]\n"
    }

    proc mc_include_text {corner res_corner temp_c vb_v vce_v} {
        return [join [list \
            ".lib cornerHBT.lib ${corner}_mismatch" \
            ".lib cornerRES.lib ${res_corner}_mismatch" \
            ".temp $temp_c" \
            ".param vb=$vb_v vce=$vce_v" ""] \n]
    }

    # seed -> {dic_pct ia_ma ib_ma} from the deck's sample lines; every seed 1..count exactly once
    proc mc_samples {text count source} {
        set found {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {![string match sample* $line]} {
                continue
            }
            if {![regexp {^sample (\d+) dic_pct (\S+) ia_ma (\S+) ib_ma (\S+)$} $line -> seed dic ia ib]} {
                return -code error "$source line $number: sample line not understood: [list $line]"
            }
            foreach value [list $dic $ia $ib] {
                if {![string is double -strict $value]} {
                    return -code error "$source line $number: [list $value] is not a number"
                }
            }
            if {[dict exists $found $seed]} {
                return -code error "$source line $number: seed $seed is printed twice"
            }
            dict set found $seed [list $dic $ia $ib]
        }
        for {set seed 1} {$seed <= $count} {incr seed} {
            if {![dict exists $found $seed]} {
                return -code error "$source: no sample for seed $seed ([dict size $found] of $count printed)"
            }
        }
        if {[dict size $found] != $count} {
            return -code error "$source: [dict size $found] samples, not $count"
        }
        return $found
    }

    # sample mean and sigma (n - 1) of the mismatch, and the mean unit current
    proc mc_summary {found n} {
        set dics {}
        set currents {}
        dict for {seed sample} $found {
            lassign $sample dic ia ib
            lappend dics $dic
            lappend currents [expr {($ia + $ib) / (2.0 * $n)}]
        }
        return [dict create samples [llength $dics] \
            mean_dic_pct [::math::statistics::mean $dics] \
            sigma_dic_pct [::math::statistics::stdev $dics] \
            mean_ic_unit_ma [::math::statistics::mean $currents]]
    }

    # figures of one point of the sizing as name = value lines
    proc format_out {generator figures} {
        set lines [list "# $generator"]
        dict for {name value} $figures {
            lappend lines "$name = $value"
        }
        return "[join $lines \n]\n"
    }

    # 40-seed Monte Carlo of n units a half at the sizing point, against the mismatch proc
    proc run_mc_unit {spec record folder deck cell} {
        variable samples
        variable vce_v
        variable mc_tolerance_pct
        set n [dict get $record n_units_half]
        set iunit_ma [dict get $record iunit_ma]
        set ballast [dict get $record ballast_ohm]
        set temp_c [dict get $spec size_temp_c]
        set vb [format %.4f [expr {[dict get $record vbe_v] + [dict get $record ballast_drop_v]}]]

        set deck_path [::rumble::ngspice::prepare $folder $deck [list $cell]]
        ::rumble::char::write_file [file join $folder mc.inc] \
            [mc_include_text [dict get $spec size_corner] res_typ $temp_c $vb $vce_v]
        ::rumble::char::write_file [file join $folder units.inc] [units_text $n]
        set log [::rumble::ngspice::run $deck_path]
        set summary [mc_summary [mc_samples $log $samples "$folder log"] $n]
        set predicted [::rumble::size::mismatch_sigma_pct $n [expr {$iunit_ma * 1e-3}] $ballast $temp_c]
        set simulated [dict get $summary sigma_dic_pct]
        return [dict create \
            n_units_half $n \
            iunit_ma [format %.4f $iunit_ma] \
            ballast_ohm [format %.2f $ballast] \
            vb_v $vb \
            samples [dict get $summary samples] \
            mean_ic_unit_ma [format %.4f [dict get $summary mean_ic_unit_ma]] \
            mean_dic_pct [format %.3f [dict get $summary mean_dic_pct]] \
            sigma_dic_pct [format %.3f $simulated] \
            predicted_sigma_pct [format %.3f $predicted] \
            difference_pct [format %.1f [expr {100.0 * ($predicted - $simulated) / $simulated}]] \
            within_25_pct [::rumble::char::within_pct $predicted $simulated $mc_tolerance_pct]]
    }

    proc added_include_text {rb_ohm re_ohm} {
        return ".param rbadd=$rb_ohm readd=$re_ohm\n"
    }

    # fT, fmax (extrapolated as in the table), Cbc (10 GHz) and U at f0 of one spot table
    proc spot_figures {spot f0_ghz} {
        set from $::rumble::char::extrapolate_ghz
        set at [::rumble::char::spot_ys $spot [list 10 $from $f0_ghz]]
        lassign [::rumble::char::extrapolated_pair [dict get $at $from]] ft fmax
        set cbc [expr {-[lindex [dict get $at 10] 1 1] / (2 * $::rumble::size::pi * 10e9)}]
        set u [::rumble::char::mason_u {*}[dict get $at $f0_ghz]]
        if {$u <= 0} {
            return -code error "U = $u at $f0_ghz GHz is not positive"
        }
        return [dict create ft_hz [expr {$ft * 1e9}] fmax_hz [expr {$fmax * 1e9}] cbc_f $cbc u_f0_db [expr {10.0 * log10($u)}]]
    }

    # name, added base and emitter resistance of each run
    proc rb_cases {ballast_ohm} {
        variable added_rb_ohm
        variable none_ohm
        return [list [list none $none_ohm $none_ohm] [list rb $added_rb_ohm $none_ohm] [list re $none_ohm $ballast_ohm]]
    }

    # the unit at the sizing point with added Rb and with the ballast as added Re, against eqs. 4.4 and 4.5
    proc run_rb_unit {spec record root deck} {
        variable vce_v
        variable penalty_tolerance_db
        set f0 [dict get $spec f0_ghz]
        set ie [format %.6g [expr {[dict get $record iunit_ma] * 1e-3}]]
        set runs {}
        foreach case [rb_cases [dict get $record ballast_ohm]] {
            lassign $case name rb re
            set folder [file join $root $name]
            set deck_path [::rumble::ngspice::prepare $folder $deck]
            # the device keeps 1.2 V across it, so the added emitter resistor's drop goes on top
            set vce [format %.6g [expr {$vce_v + $ie * $re}]]
            ::rumble::char::write_file [file join $folder point.inc] \
                [::rumble::char::include_text [dict get $spec size_corner] [dict get $spec size_temp_c] 1 $ie $vce]
            ::rumble::char::write_file [file join $folder added.inc] [added_include_text $rb $re]
            set log [::rumble::ngspice::run $deck_path]
            ::rumble::ngspice::read_values $log {ic_ma vbe_v vce_v} "$folder log"
            set spot [::rumble::ngspice::read_wrdata [file join $folder spot.dat] $::rumble::char::wrdata_header]
            if {[catch {spot_figures $spot $f0} figures]} {
                return -code error "$folder: $figures"
            }
            dict set runs $name $figures
        }

        set base [dict get $runs none]
        set ft [dict get $base ft_hz]
        set fmax [dict get $base fmax_hz]
        set cbc [dict get $base cbc_f]
        set added_rb [lindex [rb_cases 0] 1 1]
        set rb_pred [::rumble::size::gain_penalty_db $fmax \
            [::rumble::size::fmax_added_hz $ft $fmax $cbc $ft $added_rb 0]]
        set rb_sim [expr {[dict get $base u_f0_db] - [dict get $runs rb u_f0_db]}]
        set ballast [dict get $record ballast_ohm]
        set ft_re [::rumble::size::ft_added_hz $ft $cbc 0 $ballast 0 0]
        set re_pred [::rumble::size::gain_penalty_db $fmax [::rumble::size::fmax_added_hz $ft $fmax $cbc $ft_re 0 0]]
        set re_sim [expr {[dict get $base u_f0_db] - [dict get $runs re u_f0_db]}]
        return [dict create \
            iunit_ma [format %.4f [dict get $record iunit_ma]] \
            ft_ghz [format %.1f [expr {$ft / 1e9}]] \
            fmax_ghz [format %.1f [expr {$fmax / 1e9}]] \
            cbc_ff [format %.3f [expr {$cbc * 1e15}]] \
            rb_ohm [format %.2f [::rumble::size::rb_from_fmax_ohm $ft $fmax $cbc]] \
            u_f0_db [format %.2f [dict get $base u_f0_db]] \
            added_rb_ohm $added_rb \
            rb_penalty_sim_db [format %.2f $rb_sim] \
            rb_penalty_pred_db [format %.2f $rb_pred] \
            rb_within_1_db [expr {abs($rb_pred - $rb_sim) <= $penalty_tolerance_db}] \
            added_re_ohm [format %.2f $ballast] \
            re_ft_sim_ghz [format %.1f [expr {[dict get $runs re ft_hz] / 1e9}]] \
            re_ft_pred_ghz [format %.1f [expr {$ft_re / 1e9}]] \
            re_penalty_sim_db [format %.2f $re_sim] \
            re_penalty_pred_db [format %.2f $re_pred] \
            re_within_1_db [expr {abs($re_pred - $re_sim) <= $penalty_tolerance_db}]]
    }
}
