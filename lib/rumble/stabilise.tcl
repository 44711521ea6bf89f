namespace eval ::rumble::stabilise {
    namespace export attempt ballast_for_units lead_cases search_values candidate_record candidate_network prepare worst worst_of score \
        draw neighbours search refine pick_point all_units job_names parse_job_name seed_of search_columns search_row \
        runs_per_candidate grid_candidates format_summary format_search format_job read_job \
        half_units_text half_include_text run_half confirm_point read_search row_values record_values \
        neighbour_rows compare_cases confirm check_elements

    # the ballast of the plan (DR1), the least that a searched unit count takes
    variable ballast_floor_ohm 100

    # gain is judged at the slow corner and stability at each of the three
    variable gain_corner slow_hot
    variable judged_corners {slow_hot tt fast_cold}

    # the lead values that every candidate is judged at, pH a half
    variable cb_leads_ph {0 2 5}
    variable emitter_leads_ph {0.5 1}

    # search ranges in the spec's units, drawn log-uniform; the resistors' floors keep each rppd under
    # 42 um wide (5 ohm), and the stabilising resistor of a half under 210 um (1 ohm), since the predictor
    # holds the capacitance of the stabilising resistor's ends alone
    variable ranges {
        bypass_ff {50 3000}
        bypass_ohm {5 60}
        stab_ohm {1 15}
        tie_bypass_ff {200 20000}
        ce_feed_ohm {15 1000}
        in_damp_ohm {5 300}
        in_damp_ff {20 5000}
        out_damp_ohm {10 3000}
        out_damp_ff {5 2000}
    }

    # the three attempts: the unit counts searched and whether damping networks may be added
    variable attempts {
        1 {units {14} damping 0}
        2 {units {5 6 7 8 10} damping 0}
        3 {units {5 6 7 8 10} damping 1}
    }

    # the least mu that each search of the trade-off asks for
    variable targets {0.95 1.0 1.05 1.1}
    # the least mu that the chosen point must reach (DR11)
    variable design_mu 1.05
    # values a grid would take of each element, for the count of runs it would need
    variable grid_values 5
    variable random_count 300
    # the best draws that each start a pattern search, and the most rounds of each
    variable starts 4
    variable refine_rounds 25
    # step factor of the pattern search at its start, and the least it shrinks to
    variable first_step 1.5
    variable last_step 1.05
    # score lost for each unit of mu short of the target
    variable mu_weight 100.0

    proc attempt {number} {
        variable attempts
        if {![dict exists $attempts $number]} {
            return -code error "unknown attempt [list $number] (one of [join [dict keys $attempts] {, }])"
        }
        return [dict get $attempts $number]
    }

    # least whole-ohm ballast that holds the design sigma with n units, from the plan's floor up
    proc ballast_for_units {spec iunit_a n} {
        variable ballast_floor_ohm
        set sigma [dict get $spec sigma_design_pct]
        set temp_c [dict get $spec size_temp_c]
        set low $ballast_floor_ohm
        if {[::rumble::size::mismatch_sigma_pct $n $iunit_a $low $temp_c] <= $sigma} {
            return $low
        }
        set high [expr {$low * 64}]
        if {[::rumble::size::mismatch_sigma_pct $n $iunit_a $high $temp_c] > $sigma} {
            return -code error "no ballast up to $high ohm holds sigma $sigma % with $n units"
        }
        while {$high - $low > 1} {
            set mid [expr {($low + $high) / 2}]
            if {[::rumble::size::mismatch_sigma_pct $n $iunit_a $mid $temp_c] <= $sigma} {
                set high $mid
            } else {
                set low $mid
            }
        }
        return $high
    }

    proc lead_cases {} {
        variable cb_leads_ph
        variable emitter_leads_ph
        set cases {}
        foreach cb $cb_leads_ph {
            foreach emitter $emitter_leads_ph {
                lappend cases [list $cb $emitter]
            }
        }
        return $cases
    }

    # candidate values completed from the spec: each network key that the candidate does not set, in the
    # spec's names (bypass_ff for the ballast bypass)
    proc search_values {spec values} {
        set full {}
        foreach key [::rumble::size::network_keys] {
            set name [expr {$key eq "ballast_bypass_ff" ? "bypass_ff" : $key}]
            dict set full $name [expr {[dict exists $values $name] ? [dict get $values $name] : [dict get $spec $name]}]
        }
        return $full
    }

    # the record of a candidate with n units
    proc candidate_record {spec n values} {
        set record [dict create n_units_half $n]
        dict for {name value} [search_values $spec $values] {
            dict set record [expr {$name eq "bypass_ff" ? "ballast_bypass_ff" : $name}] $value
        }
        return $record
    }

    # a half's network at a corner for candidate values in the spec's units
    proc candidate_network {spec ce corner n values} {
        return [::rumble::predict::network $spec [candidate_record $spec $n $values] $ce $corner]
    }

    # the corners at which each candidate is prepared: {corner ce cb devices} from the table rows of n units
    proc prepare {rows n} {
        variable judged_corners
        set prepared {}
        foreach corner $judged_corners {
            set ce [::rumble::predict::unit_ys $rows $corner ce]
            set cb [::rumble::predict::unit_ys $rows $corner cb]
            lappend prepared [list $corner $ce $cb [::rumble::predict::devices $ce $cb $n]]
        }
        return $prepared
    }

    # the worst over the judged corners and lead cases: least dm gmax at f0 at the gain corner with its kind,
    # least mu of each mode at any corner, and the case {corner cb emitter} of each
    proc worst {spec prepared n values f0_hz} {
        set figures {}
        foreach item $prepared {
            lassign $item corner ce cb devices
            set net [candidate_network $spec $ce $corner $n $values]
            foreach case [lead_cases] {
                lassign $case cb_ph emitter_ph
                dict set net cb_lead_h [expr {$cb_ph * 1e-12}]
                dict set net emitter_lead_h [expr {$emitter_ph * 1e-12}]
                lappend figures [list [list $corner {*}$case] [::rumble::predict::evaluate $net $devices $f0_hz]]
            }
        }
        return [worst_of $figures]
    }

    # {case figures} pairs -> the least of each figure with its case; gmax counts at the gain corner alone,
    # and the first case holds a tie
    proc worst_of {figures} {
        variable gain_corner
        set result {}
        foreach item $figures {
            lassign $item case found
            foreach {key mode figure} {gmax_db dm gmax_db mu_dm dm mu_min mu_cm cm mu_min} {
                if {$key eq "gmax_db" && [lindex $case 0] ne $gain_corner} {
                    continue
                }
                set value [dict get $found $mode $figure]
                if {![dict exists $result $key] || $value < [dict get $result $key]} {
                    dict set result $key $value
                    dict set result ${key}_case $case
                    if {$key eq "gmax_db"} {
                        dict set result kind [dict get $found dm kind]
                    }
                }
            }
        }
        if {![dict exists $result gmax_db]} {
            return -code error "worst_of: no case at the gain corner, $gain_corner"
        }
        return $result
    }

    # gmax where both modes reach the target mu, less mu_weight for each unit of mu short of it
    proc score {worst target} {
        variable mu_weight
        set least [expr {min([dict get $worst mu_dm], [dict get $worst mu_cm])}]
        set short [expr {max(0.0, $target - $least)}]
        return [expr {[dict get $worst gmax_db] - $mu_weight * $short}]
    }

    proc log_uniform {low high} {
        return [expr {exp(log($low) + rand() * (log($high) - log($low)))}]
    }

    # one random candidate; srand is set by the caller
    proc draw {damping} {
        variable ranges
        set values {}
        foreach key {bypass_ff stab_ohm tie_bypass_ff ce_feed_ohm} {
            dict set values $key [log_uniform {*}[dict get $ranges $key]]
        }
        dict set values bypass_to [expr {rand() < 0.5 ? "ground" : "pair"}]
        dict set values bypass_ohm [expr {rand() < 0.5 ? 0.0 : [log_uniform {*}[dict get $ranges bypass_ohm]]}]
        foreach side {in out} {
            set drawn [expr {$damping && rand() < 0.5}]
            foreach unit {ohm ff} {
                set key ${side}_damp_$unit
                dict set values $key [expr {$drawn ? [log_uniform {*}[dict get $ranges $key]] : 0.0}]
            }
        }
        return $values
    }

    # coordinate steps by factor down and up, held to the ranges, on every element that is present, and the
    # other place of the bypass
    proc neighbours {values factor} {
        variable ranges
        set result {}
        dict for {key range} $ranges {
            set value [dict get $values $key]
            if {$value == 0} {
                continue
            }
            lassign $range low high
            foreach step [list [expr {1.0 / $factor}] $factor] {
                set next [expr {min($high, max($low, $value * $step))}]
                if {$next != $value} {
                    lappend result [dict replace $values $key $next]
                }
            }
        }
        lappend result [dict replace $values bypass_to [expr {[dict get $values bypass_to] eq "ground" ? "pair" : "ground"}]]
        return $result
    }

    # search of one attempt at one unit count and target: random draws, then a pattern search from each of
    # the best few, whose step shrinks each round that finds nothing better
    proc search {spec rows n damping target seed} {
        variable random_count
        variable starts
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set prepared [prepare $rows $n]
        expr {srand($seed)}
        set drawn {}
        for {set k 0} {$k < $random_count} {incr k} {
            set values [draw $damping]
            set figures [worst $spec $prepared $n $values $f0]
            lappend drawn [list [score $figures $target] $values $figures]
        }
        set count $random_count
        set best {}
        foreach start [lrange [lsort -real -decreasing -index 0 $drawn] 0 [expr {$starts - 1}]] {
            lassign [refine $spec $prepared $n $f0 $target $start] found evaluated
            incr count $evaluated
            if {[llength $best] == 0 || [lindex $found 0] > [lindex $best 0]} {
                set best $found
            }
        }
        lassign $best best_score values figures
        return [dict create values $values figures $figures score $best_score candidates $count n $n target $target]
    }

    # pattern search from one {score values figures}: the best found and the count of candidates it took
    proc refine {spec prepared n f0 target start} {
        variable refine_rounds
        variable first_step
        variable last_step
        set best $start
        set count 0
        set factor $first_step
        for {set round 0} {$round < $refine_rounds} {incr round} {
            set moved 0
            foreach values [neighbours [lindex $best 1] $factor] {
                set figures [worst $spec $prepared $n $values $f0]
                incr count
                set s [score $figures $target]
                if {$s > [lindex $best 0]} {
                    set best [list $s $values $figures]
                    set moved 1
                }
            }
            if {!$moved} {
                set factor [expr {sqrt($factor)}]
                if {$factor < $last_step} {
                    break
                }
            }
        }
        return [list $best $count]
    }

    # the point of a set of job results: greatest gmax among those with both modes at or past the target
    # mu, else the greatest score at the target
    proc pick_point {results target} {
        set chosen {}
        foreach result $results {
            set figures [dict get $result figures]
            set meets [expr {min([dict get $figures mu_dm], [dict get $figures mu_cm]) >= $target}]
            set key [expr {$meets ? [dict get $figures gmax_db] : [score $figures $target] - 1e6}]
            if {[llength $chosen] == 0 || $key > [lindex $chosen 0]} {
                set chosen [list $key $result]
            }
        }
        if {[llength $chosen] == 0} {
            return -code error "pick_point: no results"
        }
        return [lindex $chosen 1]
    }

    proc all_units {} {
        variable attempts
        set units {}
        dict for {number attempt} $attempts {
            lappend units {*}[dict get $attempt units]
        }
        return [lsort -integer -unique $units]
    }

    # a job is one attempt at one unit count and one target: aA-nN-muT
    proc job_names {} {
        variable attempts
        variable targets
        set names {}
        dict for {number attempt} $attempts {
            foreach n [dict get $attempt units] {
                foreach target $targets {
                    lappend names a$number-n$n-mu$target
                }
            }
        }
        return $names
    }

    proc parse_job_name {name} {
        variable targets
        if {![regexp {^a([0-9]+)-n([0-9]+)-mu([0-9.]+)$} $name - number n target]
            || $target ni $targets || $n ni [dict get [attempt $number] units]} {
            return -code error "unknown search job [list $name] (see rumble-sizer stabilise jobs)"
        }
        return [list $number $n $target]
    }

    # a fixed seed for each job
    proc seed_of {name} {
        variable targets
        lassign [parse_job_name $name] number n target
        return [expr {10000 * $number + 100 * $n + [lsearch -exact $targets $target]}]
    }

    # the columns of search.csv: one row a job
    proc search_columns {} {
        return {chosen attempt n ballast_ohm target gmax_db kind mu_dm mu_cm gmax_case mu_dm_case mu_cm_case candidates
            bypass_ff bypass_ohm bypass_to stab_ohm tie_bypass_ff ce_feed_ohm in_damp_ohm in_damp_ff out_damp_ohm out_damp_ff}
    }

    proc search_row {result chosen} {
        set figures [dict get $result figures]
        set values [dict get $result values]
        set row [list $chosen [dict get $result attempt] [dict get $result n] [format %.1f [dict get $result ballast_ohm]] \
            [dict get $result target] [format %.3f [dict get $figures gmax_db]] [dict get $figures kind] \
            [format %.4f [dict get $figures mu_dm]] [format %.4f [dict get $figures mu_cm]]]
        foreach key {gmax_db_case mu_dm_case mu_cm_case} {
            lappend row [join [dict get $figures $key] /]
        }
        lappend row [dict get $result candidates]
        foreach key {bypass_ff bypass_ohm} {
            lappend row [format %.4g [dict get $values $key]]
        }
        lappend row [dict get $values bypass_to]
        foreach key {stab_ohm tie_bypass_ff ce_feed_ohm in_damp_ohm in_damp_ff out_damp_ohm out_damp_ff} {
            lappend row [format %.4g [dict get $values $key]]
        }
        return $row
    }

    # one row a job; the chosen one is marked
    proc format_search {generator results chosen} {
        set lines [list "# $generator" [::csv::join [search_columns]]]
        foreach result $results {
            set mark 1
            foreach key {attempt n target} {
                if {[dict get $result $key] ne [dict get $chosen $key]} {
                    set mark 0
                }
            }
            lappend lines [::csv::join [search_row $result $mark]]
        }
        return "[join $lines \n]\n"
    }

    # ngspice half-deck runs for one candidate: both modes at every judged corner and lead case
    proc runs_per_candidate {} {
        variable judged_corners
        return [expr {2 * [llength $judged_corners] * [llength [lead_cases]]}]
    }

    # candidates of a grid of grid_values a continuous element and both places of the bypass over the
    # attempt's unit counts
    proc grid_candidates {number} {
        variable ranges
        variable grid_values
        set a [attempt $number]
        # the four damping keys count only where the attempt may add damping
        set keys [expr {[dict get $a damping] ? [dict size $ranges] : [dict size $ranges] - 4}]
        return [expr {wide($grid_values) ** $keys * 2 * [llength [dict get $a units]]}]
    }

    # markdown: the best of each attempt at each target, the chosen point, and the run counts
    proc format_summary {results chosen} {
        variable attempts
        variable targets
        set lines [list "| attempt | target mu | units | Gmax (dB) | mu dm | mu cm |" "|---|---|---|---|---|---|"]
        dict for {number a} $attempts {
            foreach target $targets {
                set found [lmap r $results {expr {[dict get $r attempt] == $number && [dict get $r target] == $target ? $r : [continue]}}]
                set best [pick_point $found $target]
                set f [dict get $best figures]
                lappend lines [format "| %s | %s | %d | %.2f | %.3f | %.3f |" $number $target [dict get $best n] \
                    [dict get $f gmax_db] [dict get $f mu_dm] [dict get $f mu_cm]]
            }
        }
        set f [dict get $chosen figures]
        lappend lines "" [format "chosen: attempt %s, %d units, target %s: Gmax %.2f dB, mu dm %.3f, mu cm %.3f" \
            [dict get $chosen attempt] [dict get $chosen n] [dict get $chosen target] \
            [dict get $f gmax_db] [dict get $f mu_dm] [dict get $f mu_cm]]
        lappend lines "" "| attempt | searches | candidates | ngspice runs for the same candidates | ngspice runs for a grid |" "|---|---|---|---|---|"
        dict for {number a} $attempts {
            set count 0
            set searches 0
            foreach r $results {
                if {[dict get $r attempt] == $number} {
                    incr count [dict get $r candidates]
                    incr searches
                }
            }
            lappend lines [format "| %s | %d | %d | %d | %.3g |" $number $searches $count \
                [expr {$count * [runs_per_candidate]}] [expr {double([grid_candidates $number]) * [runs_per_candidate]}]]
        }
        return [join $lines \n]
    }

    proc format_job {attempt result} {
        return [list attempt $attempt {*}$result]
    }

    # one job's result file, checked for its keys
    proc read_job {path} {
        if {![file isfile $path]} {
            return -code error "search result $path is missing"
        }
        set text [string trim [::rumble::ngspice::read_file $path]]
        if {[catch {dict size $text}] || ![dict exists $text figures mu_cm]} {
            return -code error "search result $path is garbled"
        }
        foreach key {attempt values score candidates n target} {
            if {![dict exists $text $key]} {
                return -code error "search result $path has no $key"
            }
        }
        return $text
    }

    # the units of one half in a mode from complete candidate values: each an npn13G2 with its rppd ballast of
    # ballast_ohm at res_typ and its bypass, under a cb npn13G2, then the ce feed and the stabilising resistor,
    # the damping networks, the in-line elements (a 0 V source where there is none) and, in the common mode,
    # the tie branch. A bypass between paired emitters is, in the differential mode, twice the capacitor through
    # half the resistor to the virtual ground, and is absent in the common mode. The tie branch is shared, so
    # one half sees twice its resistor, drawn as two in series, and half its capacitor.
    proc half_units_text {n ballast_ohm values mode} {
        set kit [::rumble::kit::models]
        set geometry [::rumble::size::ballast_geometry $kit $ballast_ohm]
        set cap [expr {[dict get $values bypass_ff] * 1e-15}]
        set r [dict get $values bypass_ohm]
        set bypass 1
        if {[dict get $values bypass_to] eq "pair"} {
            set bypass [expr {$mode eq "dm"}]
            set cap [expr {2.0 * $cap}]
            set r [expr {$r / 2.0}]
        }
        set lines {}
        for {set k 1} {$k <= $n} {incr k} {
            lappend lines "xq$k m bce e$k 0 npn13G2 Nx=1" \
                [format "xrb%d e%d rail 0 rppd w=%.4fe-6 l=%.4fe-6 b=0" $k $k {*}$geometry]
            if {$bypass} {
                lappend lines {*}[::rumble::netlist::series_rc_lines $kit byp$k e$k rail 0 [dict get $values bypass_kind] $r $cap]
            }
            lappend lines "xc$k out bcb m 0 npn13G2 Nx=1"
        }
        lappend lines [::rumble::netlist::resistor_line $kit [dict get $values ce_feed_kind] xrf bce nbias 0 [dict get $values ce_feed_ohm]] \
            [::rumble::netlist::resistor_line $kit [dict get $values stab_kind] xrs nst tie 0 [dict get $values stab_ohm]]
        lappend lines {*}[::rumble::netlist::damping_lines $kit $values bce out 0 0 ""]
        lappend lines {*}[::rumble::checks::inline_or_short $kit $values in pin bce ""]
        lappend lines {*}[::rumble::checks::inline_or_short $kit $values out out pout ""]
        if {$mode eq "cm"} {
            set tie_c [expr {[dict get $values tie_bypass_ff] * 1e-15 / 2.0}]
            set r [dict get $values tie_ohm]
            if {$r > 0} {
                lappend lines [::rumble::netlist::resistor_line $kit [dict get $values tie_kind] xrtie1 ntie ntie1 0 $r] \
                    [::rumble::netlist::resistor_line $kit [dict get $values tie_kind] xrtie2 ntie1 ntie2 0 $r] \
                    [::rumble::netlist::cmim_line $kit xctie ntie2 0 $tie_c]
            } else {
                lappend lines [::rumble::netlist::cmim_line $kit xctie ntie 0 $tie_c]
            }
        }
        return "[join $lines \n]\n"
    }

    # model sections, element values and bias of a half deck; each bias source makes up for its base
    # current's drop, so that the devices sit at the operating point of their table rows, with the cb base
    # at the corner's own value of its law
    proc half_include_text {spec values ce cb corner n leads mode {guess full}} {
        lassign $leads cb_ph emitter_ph
        set at [::rumble::char::cell_corner $corner]
        set net [candidate_network $spec $ce $corner $n $values]
        set base_a [expr {$n * ([dict get $ce ie_ma] - [dict get $ce ic_ma]) * 1e-3}]
        set vbias [expr {[dict get $ce vbe_v] + [dict get $ce ie_ma] * 1e-3 * [dict get $ce ballast_ohm] \
            + $base_a * [dict get $net ce_feed_ohm]}]
        set cb_base_a [expr {$n * ([dict get $cb ie_ma] - [dict get $cb ic_ma]) * 1e-3}]
        set source [expr {$mode eq "cm" ? 2.0 * [dict get $spec cb_source_ohm] : 0.0}]
        set vcb [expr {[::rumble::char::table_cb_base_v $ce $cb] + $cb_base_a * ([dict get $net stab_ohm] + $source)}]
        set params [list vcc=[dict get $at vcc_v] vbias=[format %.6f $vbias] vcb=[format %.6f $vcb] \
            le=${emitter_ph}e-12 lcb=${cb_ph}e-12 lgnd=[dict get $spec ground_lead_ph]e-12 \
            ltie=[dict get $spec tie_lead_ph]e-12 cb_source=[dict get $spec cb_source_ohm] \
            cb_source_c=[dict get $spec cb_source_ff]e-15]
        set emitters {}
        for {set k 1} {$k <= $n} {incr k} {
            lappend emitters e$k
        }
        set nodes [list base bce mid m cb_base bcb emitter $emitters]
        if {$guess eq "full"} {
            set nodes [list base {bce pin ndin} mid m cb_base bcb emitter $emitters collector {out pout ndout}]
        }
        set nodeset [::rumble::checks::nodeset_line [::rumble::checks::operating_guesses $ce $cb] $nodes]
        set lines [::rumble::checks::corner_lines $corner $params [expr {[dict get $spec f0_ghz] * 1e9}]]
        return "[join [list {*}$lines $nodeset] \n]\n"
    }

    # one ngspice run of a half deck: the emitter current and the figures of the mode. The operating point
    # starts from every node of the table's point and, where that leaves the model's internal nodes singular,
    # from the devices' nodes alone; the run fails naming both when neither converges cleanly.
    proc run_half {spec values ce cb corner n ballast_ohm leads mode folder deck} {
        set deck_path [::rumble::ngspice::prepare $folder $deck]
        set values [search_values $spec $values]
        ::rumble::char::write_file [file join $folder units.inc] [half_units_text $n $ballast_ohm $values $mode]
        set failures {}
        foreach guess {full devices} {
            ::rumble::char::write_file [file join $folder half.inc] \
                [half_include_text $spec $values $ce $cb $corner $n $leads $mode $guess]
            if {![catch {::rumble::ngspice::run $deck_path} log]} {
                break
            }
            lappend failures "from the $guess guess: $log"
        }
        if {[llength $failures] == 2} {
            return -code error "the half deck in $folder did not converge cleanly from either guess\n[join $failures \n]"
        }
        set op [::rumble::ngspice::read_values $log {ie_ma} "$folder log"]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        if {[catch {::rumble::predict::sweep_figures [::rumble::checks::half_sweep [file join $folder half.dat]] $f0} figures]} {
            return -code error "$folder: $figures"
        }
        return [dict merge $figures [dict create ie_ma [dict get $op ie_ma]]]
    }

    # predictor and ngspice at every lead case of one point: per case figures and the worst of each
    proc confirm_point {spec values ce cb corner n ballast_ohm root decks} {
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set net [candidate_network $spec $ce $corner $n $values]
        set devices [::rumble::predict::devices $ce $cb $n]
        set cases {}
        foreach leads [lead_cases] {
            dict set net cb_lead_h [expr {[lindex $leads 0] * 1e-12}]
            dict set net emitter_lead_h [expr {[lindex $leads 1] * 1e-12}]
            set predicted [::rumble::predict::evaluate $net $devices $f0]
            set simulated {}
            foreach mode {dm cm} {
                dict set simulated $mode [run_half $spec $values $ce $cb $corner $n $ballast_ohm $leads $mode \
                    [file join $root [join $leads _]_$mode] [dict get $decks $mode]]
            }
            lappend cases [list $leads $predicted $simulated]
        }
        return $cases
    }

    proc search_fault {name field} {
        switch -- $name {
            kind {
                if {$field ni {MAG MSG}} {
                    return "kind [list $field] is not MAG or MSG"
                }
            }
            bypass_to {
                if {$field ni {ground pair}} {
                    return "bypass_to [list $field] is not ground or pair"
                }
            }
            gmax_case - mu_dm_case - mu_cm_case {
                if {![regexp {^[a-z_]+/[0-9.]+/[0-9.]+$} $field]} {
                    return "$name = [list $field] is not a corner/cb lead/emitter lead case"
                }
            }
            default {
                if {![string is double -strict $field]} {
                    return "$name = [list $field] is not a number"
                }
            }
        }
        return ""
    }

    proc read_search {path} {
        return [::rumble::char::read_generated $path "search table" [search_columns] [namespace code search_fault]]
    }

    # candidate values of a search row
    proc row_values {row} {
        set values {}
        foreach key {bypass_ff bypass_ohm bypass_to stab_ohm tie_bypass_ff ce_feed_ohm in_damp_ohm in_damp_ff out_damp_ohm out_damp_ff} {
            dict set values $key [dict get $row $key]
        }
        return $values
    }

    # the network values that the record holds, in the spec's units
    proc record_values {spec record} {
        set values {}
        foreach key [::rumble::size::network_keys] {
            dict set values [expr {$key eq "ballast_bypass_ff" ? "bypass_ff" : $key}] [dict get $record $key]
        }
        return $values
    }

    # the chosen row and the rows of the same attempt and unit count at the targets next to its own
    proc neighbour_rows {rows} {
        variable targets
        set chosen [lmap row $rows {expr {[dict get $row chosen] == 1 ? $row : [continue]}}]
        if {[llength $chosen] != 1} {
            return -code error "the search table marks [llength $chosen] chosen rows, not one"
        }
        set chosen [lindex $chosen 0]
        set k [lsearch -exact -real $targets [dict get $chosen target]]
        set near {}
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j < 0 || $j >= [llength $targets]} {
                continue
            }
            foreach row $rows {
                if {[dict get $row attempt] == [dict get $chosen attempt] && [dict get $row n] == [dict get $chosen n]
                    && [dict get $row target] == [lindex $targets $j]} {
                    lappend near $row
                }
            }
        }
        return [list $chosen $near]
    }

    # worst over the cases of predictor and ngspice, the largest gap of any one case, and whether both hold
    # the predictor's tolerances
    proc compare_cases {cases} {
        set worst {}
        set gaps {gmax_db 0.0 mu_dm 0.0 mu_cm 0.0}
        foreach item $cases {
            lassign $item leads predicted simulated
            foreach {key mode figure} {gmax_db dm gmax_db mu_dm dm mu_min mu_cm cm mu_min} {
                foreach side {pred sim} source [list $predicted $simulated] {
                    set value [dict get $source $mode $figure]
                    if {![dict exists $worst ${key}_$side] || $value < [dict get $worst ${key}_$side]} {
                        dict set worst ${key}_$side $value
                    }
                }
                set gap [expr {abs([dict get $predicted $mode $figure] - [dict get $simulated $mode $figure])}]
                dict set gaps $key [expr {max([dict get $gaps $key], $gap)}]
            }
        }
        set ok [expr {[dict get $gaps gmax_db] <= $::rumble::checks::gmax_tolerance_db
            && [dict get $gaps mu_dm] <= $::rumble::checks::mu_tolerance && [dict get $gaps mu_cm] <= $::rumble::checks::mu_tolerance}]
        set figures {}
        foreach key {gmax_db mu_dm mu_cm} format {%.2f %.4f %.4f} {
            foreach side {pred sim} {
                dict set figures ${key}_$side [format $format [dict get $worst ${key}_$side]]
            }
            dict set figures ${key}_largest_gap [format $format [dict get $gaps $key]]
        }
        dict set figures within [expr {$ok ? 1 : 0}]
        return $figures
    }

    # each new element of the half circuit added alone to the record's network, as the elements check runs it
    variable element_cases {
        tie {tie_ohm 5 tie_kind rsil}
        in_line {in_line_ohm 100 in_line_ff 100 in_line_kind rsil}
        out_line {out_line_ohm 20 out_line_ff 500 out_line_kind rppd}
        stab_rsil {stab_kind rsil}
        damping_rsil {in_damp_kind rsil out_damp_kind rsil}
        feed_rhigh {ce_feed_kind rhigh ce_feed_ohm 5000}
    }
    variable element_corners {tt slow_hot}

    # each element case at tt and slow_hot with the spec's leads, in the predictor and in the ngspice half
    # decks, on an ops table of its own record, since an output in-line resistor moves the cb's operating
    # point; run_ops gives that table's rows at a corner
    proc check_elements {spec record root decks run_ops} {
        variable element_cases
        variable element_corners
        set leads [list [dict get $spec cb_lead_ph] [dict get $spec emitter_lead_ph]]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set n [dict get $record n_units_half]
        set figures [dict create n_units_half $n cb_lead_ph [lindex $leads 0] emitter_lead_ph [lindex $leads 1]]
        set runs 0
        set pass 1
        dict for {name change} $element_cases {
            set values [dict merge [record_values $spec $record] $change]
            set variant [dict merge $record $change]
            foreach corner $element_corners {
                set rows [lmap row [{*}$run_ops $variant $corner [file join $root ops_${name}]] {
                    dict create {*}[concat {*}[lmap column [::rumble::char::ops_columns] field $row {list $column $field}]]
                }]
                set ce [::rumble::predict::unit_ys $rows $corner ce]
                set cb [::rumble::predict::unit_ys $rows $corner cb]
                set net [candidate_network $spec $ce $corner $n $values]
                dict set net cb_lead_h [expr {[lindex $leads 0] * 1e-12}]
                dict set net emitter_lead_h [expr {[lindex $leads 1] * 1e-12}]
                set predicted [::rumble::predict::evaluate $net [::rumble::predict::devices $ce $cb $n] $f0]
                set simulated {}
                foreach mode {dm cm} {
                    dict set simulated $mode [run_half $spec $values $ce $cb $corner $n [dict get $record ballast_ohm] $leads $mode \
                        [file join $root ${name}_${corner}_$mode] [dict get $decks $mode]]
                    incr runs
                }
                set at [::rumble::char::cell_corner $corner]
                dict set figures ${name}_${corner}_out_drop_v [format %.4f [dict get [::rumble::char::table_bias $ce $cb [dict get $at vcc_v]] out_drop_v]]
                dict for {key value} [compare_cases [list [list $leads $predicted $simulated]]] {
                    if {![string match *largest_gap $key]} {
                        dict set figures ${name}_${corner}_$key $value
                    }
                }
                set pass [expr {$pass && [dict get $figures ${name}_${corner}_within]}]
            }
        }
        dict set figures ngspice_runs $runs
        dict set figures within_tolerances [expr {$pass ? 1 : 0}]
        return $figures
    }

    # the chosen point and its neighbours at each confirmed corner and lead case, in the predictor and in
    # the ngspice half decks
    proc confirm {spec record rows search root decks} {
        variable judged_corners
        lassign [neighbour_rows $search] chosen near
        set n [dict get $record n_units_half]
        if {[dict get $chosen n] != $n} {
            return -code error "the chosen search row has [dict get $chosen n] units a half and the record $n"
        }
        set points [list chosen [record_values $spec $record]]
        foreach row $near {
            lappend points mu[dict get $row target] [row_values $row]
        }
        set figures [dict create n_units_half $n ballast_ohm [dict get $record ballast_ohm] \
            chosen_attempt [dict get $chosen attempt] chosen_target [dict get $chosen target]]
        set runs 0
        set pass 1
        foreach corner $judged_corners {
            set ce [::rumble::predict::unit_ys $rows $corner ce]
            set cb [::rumble::predict::unit_ys $rows $corner cb]
            foreach {name values} $points {
                set cases [confirm_point $spec $values $ce $cb $corner $n [dict get $record ballast_ohm] \
                    [file join $root ${corner}_$name] $decks]
                incr runs [expr {2 * [llength $cases]}]
                dict for {key value} [compare_cases $cases] {
                    dict set figures ${corner}_${name}_$key $value
                }
                set pass [expr {$pass && [dict get $figures ${corner}_${name}_within]}]
            }
        }
        dict set figures ngspice_runs $runs
        dict set figures within_tolerances [expr {$pass ? 1 : 0}]
        return $figures
    }
}
