package require math::statistics

namespace eval ::rumble::checks {
    namespace export read_record mc_samples mc_summary units_text mc_include_text run_mc_unit \
        whole_number seed_count first_seed seeds_include_text mc_out_name \
        added_include_text spot_figures rb_cases run_rb_unit format_out \
        cell_include_text cell_units_text inline_or_short read_band band_figures run_cell grid_steps compare_cell run_predict_check \
        half_sweep median time_predict corner_lines bias_voltages operating_guesses nodeset_line compare_modes \
        core_include_text run_core compare_core run_core_check

    variable default_seeds 40
    variable default_first 1
    # design sigma over 400 seeds
    variable sigma_limit_pct 1.25
    variable vce_v 1.2
    variable added_rb_ohm 20
    # ngspice refuses a resistor of 0 ohm
    variable none_ohm 0.001
    variable mc_tolerance_pct 25
    variable penalty_tolerance_db 1.0
    variable check_corners {tt slow_hot}
    variable current_tolerance_pct 5.0
    variable lead_keys {emitter_lead_ph cb_lead_ph tie_lead_ph ground_lead_ph}
    variable added_emitter_ph 1
    variable gmax_tolerance_db 0.5
    variable mu_tolerance 0.03
    variable drop_tolerance_db 0.2
    variable band_header {frequency dd11 dd11 dd12 dd12 dd21 dd21 dd22 dd22 cc11 cc11 cc12 cc12 cc21 cc21 cc22 cc22}

    proc read_record {path} {
        set kinds {}
        foreach key [::rumble::size::record_keys] {
            dict set kinds $key number
        }
        dict set kinds bypass_to {ground pair}
        dict set kinds bias_topology [::rumble::bias::candidates]
        foreach key [::rumble::size::record_keys] {
            if {[string match *_kind $key]} {
                dict set kinds $key [::rumble::kit::resistor_kinds]
            } elseif {[string match cb_*_at $key]} {
                dict set kinds $key names
            }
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

    # decimal whole number, no less than least
    proc whole_number {text least source} {
        if {![regexp {^[0-9]+$} $text] || [scan $text %d] < $least} {
            return -code error "$source: [list $text] is not a whole number of at least $least"
        }
        return [scan $text %d]
    }

    proc seed_count {text} {
        return [whole_number $text 2 "seed count"]
    }

    proc first_seed {text} {
        return [whole_number $text 1 "first seed"]
    }

    # .csparam, because the deck's control loop cannot read a .param
    proc seeds_include_text {first count} {
        return ".csparam first_seed=$first last_seed=[expr {$first + $count - 1}]\n"
    }

    # mc_unit.out for seeds 1 to 40, else named by the count and any other first seed
    proc mc_out_name {first count} {
        variable default_seeds
        variable default_first
        set name mc_unit
        if {$count != $default_seeds || $first != $default_first} {
            append name _s$count
        }
        if {$first != $default_first} {
            append name _from$first
        }
        return $name.out
    }

    # seed -> {dic_pct ia_ma ib_ma} from the deck's sample lines; every seed of first..first + count - 1
    # exactly once
    proc mc_samples {text first count source} {
        set last [expr {$first + $count - 1}]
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
            set seed [scan $seed %d]
            if {$seed < $first || $seed > $last} {
                return -code error "$source line $number: seed $seed lies outside $first to $last"
            }
            if {[dict exists $found $seed]} {
                return -code error "$source line $number: seed $seed is printed twice"
            }
            dict set found $seed [list $dic $ia $ib]
        }
        for {set seed $first} {$seed <= $last} {incr seed} {
            if {![dict exists $found $seed]} {
                return -code error "$source: no sample for seed $seed ([dict size $found] of $count printed)"
            }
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

    # Monte Carlo of n units a half at the sizing point over count seeds from first, against the
    # mismatch proc and the design's sigma
    proc run_mc_unit {spec record folder deck cell first count} {
        variable vce_v
        variable mc_tolerance_pct
        variable sigma_limit_pct
        set n [dict get $record n_units_half]
        set iunit_ma [dict get $record iunit_ma]
        set ballast [dict get $record ballast_ohm]
        set temp_c [dict get $spec size_temp_c]
        set vb [format %.4f [expr {[dict get $record vbe_v] + [dict get $record ballast_drop_v]}]]

        set deck_path [::rumble::ngspice::prepare $folder $deck [list $cell]]
        ::rumble::char::write_file [file join $folder mc.inc] \
            [mc_include_text [dict get $spec size_corner] res_typ $temp_c $vb $vce_v]
        ::rumble::char::write_file [file join $folder units.inc] [units_text $n]
        ::rumble::char::write_file [file join $folder seeds.inc] [seeds_include_text $first $count]
        set log [::rumble::ngspice::run $deck_path]
        set summary [mc_summary [mc_samples $log $first $count "$folder log"] $n]
        set predicted [::rumble::size::mismatch_sigma_pct $n [expr {$iunit_ma * 1e-3}] $ballast $temp_c]
        set simulated [dict get $summary sigma_dic_pct]
        return [dict create \
            n_units_half $n \
            iunit_ma [format %.4f $iunit_ma] \
            ballast_ohm [format %.2f $ballast] \
            vb_v $vb \
            first_seed $first \
            samples [dict get $summary samples] \
            mean_ic_unit_ma [format %.4f [dict get $summary mean_ic_unit_ma]] \
            mean_dic_pct [format %.3f [dict get $summary mean_dic_pct]] \
            sigma_dic_pct [format %.3f $simulated] \
            predicted_sigma_pct [format %.3f $predicted] \
            difference_pct [format %.1f [expr {100.0 * ($predicted - $simulated) / $simulated}]] \
            within_25_pct [::rumble::char::within_pct $predicted $simulated $mc_tolerance_pct] \
            proc_low_pct [format %.1f [expr {100.0 * ($simulated - $predicted) / $simulated}]] \
            sigma_within_1p25_pct [expr {$simulated <= $sigma_limit_pct ? 1 : 0}]]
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

    # bias of a cell deck; both sources make up for their base currents' drops, so that each device sits
    # at the operating point of its table rows, the cb base at the corner's own value of its law
    proc bias_voltages {network ce cb} {
        set n [dict get $network n]
        set base_ma [expr {$n * ([dict get $ce ie_ma] - [dict get $ce ic_ma])}]
        set vbias [expr {[dict get $ce vbe_v] + [dict get $ce ie_ma] * 1e-3 * [dict get $ce ballast_ohm] \
            + $base_ma * 1e-3 * [dict get $network ce_feed_ohm]}]
        set cb_base_ma [expr {$n * ([dict get $cb ie_ma] - [dict get $cb ic_ma])}]
        set vcb [expr {[::rumble::char::table_cb_base_v $ce $cb] + $cb_base_ma * 1e-3 \
            * ([dict get $network stab_ohm] + 2.0 * [dict get $network cb_source_ohm])}]
        return [dict create vbias [format %.6f $vbias] vcb [format %.6f $vcb]]
    }

    # node voltages of the table rows' operating point, as starting guesses: the ce base, the node between
    # the rows, the cb base, each ce emitter above its ballast and the cb collector
    proc operating_guesses {ce cb} {
        set drop [expr {[dict get $ce ie_ma] * 1e-3 * [dict get $ce ballast_ohm]}]
        set vcb [::rumble::char::table_cb_base_v $ce $cb]
        return [dict create \
            base [format %.4f [expr {[dict get $ce vbe_v] + $drop}]] \
            mid [format %.4f [expr {$vcb - [dict get $cb vbe_v]}]] \
            cb_base [format %.4f $vcb] \
            emitter [format %.4f $drop] \
            collector [format %.4f [dict get $cb vcs_v]]]
    }

    # a .nodeset line from {guess nodes} pairs; the node behind each input damping capacitor carries no
    # dc current and takes the base voltage, because without it the kit's rppd model can start singular
    proc nodeset_line {guesses pairs} {
        set words {}
        foreach {guess nodes} $pairs {
            foreach node $nodes {
                lappend words v($node)=[dict get $guesses $guess]
            }
        }
        return ".nodeset [join $words]"
    }

    # model sections, element values and the bias of the cell deck at one corner, starting from every node of
    # the table's point or from the devices' nodes alone
    proc cell_include_text {spec record network ce cb corner f0_hz {guess full}} {
        set at [::rumble::char::cell_corner $corner]
        set bias [bias_voltages $network $ce $cb]
        set params [list \
            vcc=[dict get $at vcc_v] vcb=[dict get $bias vcb] vbias=[dict get $bias vbias] \
            le=[dict get $network emitter_lead_h] lgnd=[dict get $network ground_lead_h] \
            lcb=[dict get $network cb_lead_h] ltie=[dict get $network tie_lead_h] \
            cb_source=[dict get $network cb_source_ohm] cb_source_c=[dict get $network cb_source_f]]
        set emitters {}
        for {set k 1} {$k <= [dict get $network n]} {incr k} {
            lappend emitters ea$k eb$k
        }
        set nodes [list base {bce_a bce_b} mid {m_a m_b} cb_base {bcb_a bcb_b} emitter $emitters]
        if {$guess eq "full"} {
            set nodes [list base {bce_a bce_b ndina ndinb pin_a pin_b} mid {m_a m_b} cb_base {bcb_a bcb_b} emitter $emitters \
                collector {out_a out_b pout_a pout_b}]
        }
        set nodeset [nodeset_line [operating_guesses $ce $cb] $nodes]
        return "[join [list {*}[corner_lines $corner $params $f0_hz] $nodeset] \n]\n"
    }

    # model sections, temperature, parameters and f0 of a cell deck's include at a corner
    proc corner_lines {corner params f0_hz} {
        set at [::rumble::char::cell_corner $corner]
        return [list \
            ".lib cornerHBT.lib [dict get $at hbt]" \
            ".lib cornerRES.lib [dict get $at res]" \
            ".lib cornerCAP.lib [dict get $at cap]" \
            ".temp [dict get $at temp_c]" \
            ".param [join $params]" \
            ".csparam fzero=[format %g $f0_hz]"]
    }

    # n units a half: ce unit with its ballast bypass, and the cb device, then each half's ce feed,
    # stabilising resistor, damping networks and in-line elements (a 0 V source where there is none), and
    # with both halves the tie node's branch. Between the halves a paired bypass joins the two units'
    # emitters, each side through n times the emitter lead, because the bypass's current is what the lead
    # carries; in half a alone it is the differential mode's twice the capacitor through half the resistor
    # to the rail.
    proc cell_units_text {n record {halves {a b}}} {
        set kit [::rumble::kit::models]
        set cap [expr {[dict get $record ballast_bypass_ff] * 1e-15}]
        set r [dict get $record bypass_ohm]
        set kind [dict get $record bypass_kind]
        set pair [expr {[dict get $record bypass_to] eq "pair"}]
        set lines {}
        for {set k 1} {$k <= $n} {incr k} {
            foreach half $halves {
                lappend lines "xu$half$k m_$half bce_$half e$half$k rail_$half 0 hbt_unit"
                if {!$pair} {
                    lappend lines {*}[::rumble::netlist::series_rc_lines $kit byp$half$k e$half$k rail_$half 0 $kind $r $cap]
                } elseif {[llength $halves] == 1} {
                    lappend lines {*}[::rumble::netlist::series_rc_lines $kit byp$half$k e$half$k rail_$half 0 $kind \
                        [expr {$r / 2.0}] [expr {2.0 * $cap}]]
                }
                lappend lines "xq$half$k out_$half bcb_$half m_$half 0 npn13G2 Nx=1"
            }
            if {$pair && [llength $halves] == 2} {
                lappend lines "lbyp_a$k ea$k nlea$k {$n*le}" "lbyp_b$k eb$k nleb$k {$n*le}"
                lappend lines {*}[::rumble::netlist::series_rc_lines $kit byp$k nlea$k nleb$k 0 $kind $r $cap]
            }
        }
        foreach half $halves {
            lappend lines [::rumble::netlist::resistor_line $kit [dict get $record ce_feed_kind] xrf_$half bce_$half nbias 0 \
                [dict get $record ce_feed_ohm]] \
                [::rumble::netlist::resistor_line $kit [dict get $record stab_kind] xrs_$half nst_$half tie 0 [dict get $record stab_ohm]]
            lappend lines {*}[::rumble::netlist::damping_lines $kit $record bce_$half out_$half 0 0 $half]
            lappend lines {*}[inline_or_short $kit $record in pin_$half bce_$half _$half] \
                {*}[inline_or_short $kit $record out out_$half pout_$half _$half]
        }
        if {[llength $halves] == 2} {
            lappend lines {*}[::rumble::netlist::tie_lines $kit $record ntie 0 0]
        }
        return "[join $lines \n]\n"
    }

    # a deck's in-line element from a to b, or a 0 V source that joins them where there is none
    proc inline_or_short {kit values side a b suffix} {
        set lines [::rumble::netlist::inline_lines $kit $values $side $a $b 0 $suffix]
        if {[llength $lines] == 0} {
            return [list "vl$side$suffix $a $b dc 0"]
        }
        return $lines
    }

    # {dm cm} sweeps of {f_hz S} from the deck's band.dat, sorted by frequency
    proc read_band {path} {
        variable band_header
        set dm {}
        set cm {}
        foreach row [lsort -real -index 0 [::rumble::ngspice::read_wrdata $path $band_header]] {
            set values [lrange $row 1 end]
            set matrices {}
            foreach offset {0 8} {
                set s {}
                foreach {re im} [lrange $values $offset [expr {$offset + 7}]] {
                    lappend s [list $re $im]
                }
                lappend matrices $s
            }
            lappend dm [list [lindex $row 0] [lindex $matrices 0]]
            lappend cm [list [lindex $row 0] [lindex $matrices 1]]
        }
        return [list $dm $cm]
    }

    # one ngspice run of the cell: its operating point and the figures of both modes
    proc run_cell {spec record network ce cb corner folder deck cell} {
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set deck_path [::rumble::ngspice::prepare $folder $deck [list $cell]]
        ::rumble::char::write_file [file join $folder units.inc] \
            [cell_units_text [dict get $network n] $record]
        set attempts [lmap guess {full devices} {
            list "the $guess guess" "[cell_include_text $spec $record $network $ce $cb $corner $f0 $guess].include units.inc\n"
        }]
        if {[catch {::rumble::ngspice::run_first $deck_path [file join $folder cell.inc] $attempts} log]} {
            return -code error "the cell deck in $folder did not converge cleanly from either guess\n$log"
        }
        set op [::rumble::ngspice::read_values $log {ie_ma vcb_base_v vm_v vrail_v} "$folder log"]
        return [dict merge [dict create ie_ma [dict get $op ie_ma]] [band_figures $folder $f0]]
    }

    # figures of both modes from a run folder's band.dat
    proc band_figures {folder f0_hz} {
        lassign [read_band [file join $folder band.dat]] dm cm
        set result {}
        foreach mode {dm cm} sweep [list $dm $cm] {
            if {[catch {::rumble::predict::sweep_figures $sweep $f0_hz} figures]} {
                return -code error "$folder: $figures"
            }
            dict set result $mode $figures
        }
        return $result
    }

    # grid steps between two frequencies of one grid
    proc grid_steps {mus f1_ghz f2_ghz} {
        set index {}
        set k 0
        foreach pair $mus {
            foreach f [list $f1_ghz $f2_ghz] {
                if {abs([lindex $pair 0] / 1e9 - $f) <= $::rumble::predict::same_frequency * $f} {
                    dict set index $f $k
                }
            }
            incr k
        }
        foreach f [list $f1_ghz $f2_ghz] {
            if {![dict exists $index $f]} {
                return -code error "grid_steps: $f GHz is not on the grid"
            }
        }
        return [expr {abs([dict get $index $f1_ghz] - [dict get $index $f2_ghz])}]
    }

    # predictor against ngspice in both modes: gmax at f0 within 0.5 dB, least mu within 0.03 and its
    # frequency within one grid step
    proc compare_modes {predicted simulated} {
        variable gmax_tolerance_db
        variable mu_tolerance
        set figures {}
        set pass 1
        foreach mode {dm cm} {
            set p [dict get $predicted $mode]
            set s [dict get $simulated $mode]
            set gmax_gap [expr {[dict get $p gmax_db] - [dict get $s gmax_db]}]
            set mu_gap [expr {[dict get $p mu_min] - [dict get $s mu_min]}]
            set steps [grid_steps [dict get $s mus] [dict get $p mu_min_ghz] [dict get $s mu_min_ghz]]
            set ok [expr {abs($gmax_gap) <= $gmax_tolerance_db && abs($mu_gap) <= $mu_tolerance && $steps <= 1}]
            foreach {name value} [list \
                gmax_pred_db [format %.2f [dict get $p gmax_db]] gmax_sim_db [format %.2f [dict get $s gmax_db]] \
                kind_pred [dict get $p kind] kind_sim [dict get $s kind] \
                mu_min_pred [format %.4f [dict get $p mu_min]] mu_min_sim [format %.4f [dict get $s mu_min]] \
                mu_min_pred_ghz [format %.1f [dict get $p mu_min_ghz]] mu_min_sim_ghz [format %.1f [dict get $s mu_min_ghz]] \
                mu_grid_steps $steps within [expr {$ok ? 1 : 0}]] {
                dict set figures ${mode}_$name $value
            }
            set pass [expr {$pass && $ok}]
        }
        dict set figures within [expr {$pass ? 1 : 0}]
        return $figures
    }

    # predictor against ngspice at one corner: gmax, least mu and the drop for the added emitter lead
    proc compare_cell {predicted simulated predicted_lead simulated_lead} {
        variable drop_tolerance_db
        set figures [compare_modes $predicted $simulated]
        set pass [dict get $figures within]
        dict unset figures within
        set drop_pred [expr {[dict get $predicted dm gmax_db] - [dict get $predicted_lead dm gmax_db]}]
        set drop_sim [expr {[dict get $simulated dm gmax_db] - [dict get $simulated_lead dm gmax_db]}]
        set drop_ok [expr {abs($drop_pred - $drop_sim) <= $drop_tolerance_db}]
        dict set figures lead_drop_pred_db [format %.3f $drop_pred]
        dict set figures lead_drop_sim_db [format %.3f $drop_sim]
        dict set figures lead_drop_within [expr {$drop_ok ? 1 : 0}]
        dict set figures within [expr {$pass && $drop_ok ? 1 : 0}]
        return $figures
    }

    # the cell deck at each check corner, at the longest leads of the design range with and without the added
    # emitter lead, against the predictor. The spec's own leads run as well; within_tolerances holds the
    # design range, and spec_leads_within the spec's, where the record is not meant to be stable.
    proc run_predict_check {spec record rows root deck cell} {
        variable check_corners
        variable added_emitter_ph
        set own $spec
        set spec [::rumble::stabilise::design_spec $spec]
        set leaded [dict replace $spec emitter_lead_ph [expr {[dict get $spec emitter_lead_ph] + $added_emitter_ph}]]
        set figures [dict create n_units_half [dict get $record n_units_half] iunit_ma [format %.4f [dict get $record iunit_ma]] \
            added_emitter_ph $added_emitter_ph]
        set pass 1
        set spec_pass 1
        foreach corner $check_corners {
            set ce [::rumble::predict::unit_ys $rows $corner ce]
            set cb [::rumble::predict::unit_ys $rows $corner cb]
            set runs {}
            foreach name {base lead spec} which [list $spec $leaded $own] {
                set predicted [::rumble::predict::predict $which $record $rows $corner]
                set simulated [run_cell $which $record [dict get $predicted network] $ce $cb $corner \
                    [file join $root ${corner}_$name] $deck $cell]
                dict set runs $name [list $predicted $simulated]
            }
            lassign [dict get $runs base] predicted simulated
            lassign [dict get $runs lead] predicted_lead simulated_lead
            dict set figures ${corner}_ie_sim_ma [format %.3f [dict get $simulated ie_ma]]
            dict set figures ${corner}_ie_pred_ma [format %.3f [expr {2 * [dict get $record n_units_half] * [dict get $ce ie_ma]}]]
            dict for {name value} [compare_cell $predicted $simulated $predicted_lead $simulated_lead] {
                dict set figures ${corner}_$name $value
            }
            set pass [expr {$pass && [dict get $figures ${corner}_within]}]
            dict for {name value} [compare_modes {*}[dict get $runs spec]] {
                dict set figures ${corner}_spec_leads_$name $value
            }
            set spec_pass [expr {$spec_pass && [dict get $figures ${corner}_spec_leads_within]}]
        }
        dict set figures spec_leads_within [expr {$spec_pass ? 1 : 0}]
        dict set figures within_tolerances [expr {$pass ? 1 : 0}]
        return $figures
    }

    # model sections, supply and bias of the core bench at one corner
    proc core_include_text {spec network ce cb corner f0_hz} {
        set at [::rumble::char::cell_corner $corner]
        set bias [bias_voltages $network $ce $cb]
        set params [list vcc=[dict get $at vcc_v] vcb=[dict get $bias vcb] vbias=[dict get $bias vbias] \
            cb_source=[dict get $network cb_source_ohm] cb_source_c=[dict get $network cb_source_f]]
        set emitters {}
        for {set k 1} {$k <= [dict get $network n]} {incr k} {
            lappend emitters xcore.emit_p$k xcore.emit_n$k
        }
        set nodeset [nodeset_line [operating_guesses $ce $cb] [list base {inp inn xcore.ndin_p xcore.ndin_n} \
            mid {xcore.mid_p xcore.mid_n} cb_base {xcore.bcb_p xcore.bcb_n} emitter $emitters collector {outp outn}]]
        return "[join [list {*}[corner_lines $corner $params $f0_hz] $nodeset] \n]\n"
    }

    # one ngspice run of the emitted core: each half's collector current and the figures of both modes
    proc run_core {spec network ce cb corner folder deck cells} {
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set deck_path [::rumble::ngspice::prepare $folder $deck $cells]
        ::rumble::char::write_file [file join $folder core.inc] [core_include_text $spec $network $ce $cb $corner $f0]
        set log [::rumble::ngspice::run $deck_path]
        set currents [::rumble::ngspice::read_values $log {ic_p_ma ic_n_ma} "$folder log"]
        return [dict merge $currents [band_figures $folder $f0]]
    }

    # the emitted core against the record's current a half and the predictor on the same values
    proc compare_core {record_ma predicted simulated} {
        variable current_tolerance_pct
        set figures [dict create ic_record_ma [format %.4f $record_ma]]
        set pass 1
        foreach half {p n} {
            set ic [dict get $simulated ic_${half}_ma]
            set ok [::rumble::char::within_pct $ic $record_ma $current_tolerance_pct]
            dict set figures ic_${half}_sim_ma [format %.4f $ic]
            dict set figures ic_${half}_within [expr {$ok ? 1 : 0}]
            set pass [expr {$pass && $ok}]
        }
        set modes [compare_modes $predicted $simulated]
        set pass [expr {$pass && [dict get $modes within]}]
        dict unset modes within
        return [dict merge $figures $modes [dict create within [expr {$pass ? 1 : 0}]]]
    }

    # the emitted core in its bench at each check corner, against the predictor with no leads, since the
    # bench has none
    proc run_core_check {spec record rows root deck cells} {
        variable check_corners
        variable lead_keys
        set bare $spec
        foreach key $lead_keys {
            dict set bare $key 0
        }
        set figures [dict create n_units_half [dict get $record n_units_half]]
        set pass 1
        foreach corner $check_corners {
            set predicted [::rumble::predict::predict $bare $record $rows $corner]
            set network [dict get $predicted network]
            set simulated [run_core $bare $network [::rumble::predict::unit_ys $rows $corner ce] \
                [::rumble::predict::unit_ys $rows $corner cb] $corner [file join $root $corner] $deck $cells]
            set compared [compare_core [dict get $record idc_half_ma] $predicted $simulated]
            dict for {name value} $compared {
                dict set figures ${corner}_$name $value
            }
            set pass [expr {$pass && [dict get $compared within]}]
        }
        dict set figures within_tolerances [expr {$pass ? 1 : 0}]
        return $figures
    }

    # {f_hz S} of the half deck's half.dat, sorted by frequency
    proc half_sweep {path} {
        set sweep {}
        foreach row [lsort -real -index 0 [::rumble::ngspice::read_wrdata $path {frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2}]] {
            set s {}
            foreach {re im} [lrange $row 1 end] {
                lappend s [list $re $im]
            }
            lappend sweep [list [lindex $row 0] $s]
        }
        return $sweep
    }

    # the middle of an odd count of values
    proc median {values} {
        if {[llength $values] % 2 != 1} {
            return -code error "median: [llength $values] values, not an odd count"
        }
        return [lindex [lsort -real $values] [expr {[llength $values] / 2}]]
    }

    # count predictions of dm and cm at tt, whole and on prepared devices, against as many ngspice runs
    # of the dm half, each run timed whole from the start of the process. The three are timed in turn in
    # five blocks, so that each block's ratio sees one state of the machine's other load. The median
    # block's ratio is the figure, and the least block's is what the prediction holds in every block.
    proc time_predict {spec record rows folder deck cell count} {
        set corner tt
        set blocks 5
        set each [expr {$count / $blocks}]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set prediction [::rumble::predict::predict $spec $record $rows $corner]
        set ce [::rumble::predict::unit_ys $rows $corner ce]
        set cb [::rumble::predict::unit_ys $rows $corner cb]
        set network [dict get $prediction network]
        set devices [::rumble::predict::devices $ce $cb [dict get $network n]]
        set deck_path [::rumble::ngspice::prepare $folder $deck [list $cell]]
        ::rumble::char::write_file [file join $folder cell.inc] \
            "[cell_include_text $spec $record $network $ce $cb $corner $f0].include units.inc\n"
        ::rumble::char::write_file [file join $folder units.inc] \
            [cell_units_text [dict get $network n] $record a]

        set times {predict {} evaluate {} ngspice {}}
        for {set block 0} {$block < $blocks} {incr block} {
            dict lappend times predict [lindex [time {::rumble::predict::predict $spec $record $rows $corner} $each] 0]
            dict lappend times evaluate [lindex [time {::rumble::predict::evaluate $network $devices $f0} $each] 0]
            dict lappend times ngspice [lindex [time {
                file delete [file join $folder half.dat]
                ::rumble::ngspice::run $deck_path
            } $each] 0]
        }
        set ratios [lmap p [dict get $times predict] e [dict get $times evaluate] n [dict get $times ngspice] {
            list [expr {double($n) / $p}] [expr {double($n) / $e}]
        }]
        set ratio [median [lmap pair $ratios {lindex $pair 0}]]
        set ratio_least [tcl::mathfunc::min {*}[lmap pair $ratios {lindex $pair 0}]]
        set ratio_evaluate [median [lmap pair $ratios {lindex $pair 1}]]
        set predict_us [median [dict get $times predict]]
        set evaluate_us [median [dict get $times evaluate]]
        set ngspice_us [median [dict get $times ngspice]]
        set half [::rumble::predict::sweep_figures [half_sweep [file join $folder half.dat]] $f0]
        return [dict create \
            repetitions $count \
            blocks $blocks \
            predict_ms [format %.2f [expr {$predict_us / 1e3}]] \
            evaluate_ms [format %.2f [expr {$evaluate_us / 1e3}]] \
            ngspice_half_ms [format %.1f [expr {$ngspice_us / 1e3}]] \
            ratio [format %.1f $ratio] \
            ratio_least [format %.1f $ratio_least] \
            ratio_evaluate [format %.1f $ratio_evaluate] \
            half_dm_gmax_sim_db [format %.2f [dict get $half gmax_db]] \
            half_dm_mu_min_sim [format %.4f [dict get $half mu_min]] \
            dm_gmax_pred_db [format %.2f [dict get $prediction dm gmax_db]] \
            dm_mu_min_pred [format %.4f [dict get $prediction dm mu_min]]]
    }
}
