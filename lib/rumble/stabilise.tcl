namespace eval ::rumble::stabilise {
    namespace export attempt ballast_for_units lead_range lead_cases leaded_spec with_leads search_values candidate_record candidate_network \
        least_ohm drawable prepare table_key judge worst worst_update worst_of score \
        draw neighbours search refine pick_point choose_point all_units out_line_tables job_names parse_job_name seed_of search_columns search_row \
        runs_per_candidate grid_candidates format_summary format_search format_job read_job corner_figures format_corners \
        half_units_text half_include_text run_half confirm_point read_search row_values record_values \
        neighbour_rows compare_cases confirm check_elements settings format_counts frame least_prediction design_spec least_modes

    # the ballast of the plan (DR1), the least that a searched unit count takes
    variable ballast_floor_ohm 100

    # gain is judged at the slow corner and stability at all five; slow_hot comes first, because its gain
    # bounds the score that the other corners can leave
    variable gain_corner slow_hot
    variable judged_corners {slow_hot fast_cold tt sf_res_bcs fs_res_wcs}

    # continuous elements in the spec's units, drawn log-uniform
    variable ranges {
        bypass_ff {20 3000}
        bypass_ohm {5 60}
        stab_ohm {0.5 15}
        tie_bypass_ff {100 20000}
        tie_ohm {0.2 50}
        ce_feed_ohm {15 1000}
        in_damp_ohm {5 1000}
        in_damp_ff {5 5000}
        out_damp_ohm {10 3000}
        out_damp_ff {5 2000}
        in_line_ohm {5 500}
        in_line_ff {50 10000}
        out_line_ff {50 10000}
    }

    # the output in-line resistor takes only values that have operating-point tables of their own, because
    # its drop of the half's current moves the cb's vce
    variable out_line_values {5 10 20}

    # elements a candidate may leave out, each group present or absent as a whole
    variable optional {
        bypass_r {bypass_ohm}
        tie_r {tie_ohm}
        in_damp {in_damp_ohm in_damp_ff}
        out_damp {out_damp_ohm out_damp_ff}
        in_line {in_line_ohm in_line_ff}
        out_line {out_line_ohm out_line_ff}
    }

    # kinds each resistor may take; the output in-line resistor and the feed stay in rppd, whose value moves
    # least over temperature, because their dc drops enter the bias
    variable kinds {
        bypass {rppd rsil}
        stab {rppd rsil}
        tie {rppd rsil}
        ce_feed {rppd}
        in_damp {rppd rsil}
        out_damp {rppd rsil}
        in_line {rppd rsil}
        out_line {rppd}
    }

    # widest drawing of each resistor, um: the predictor holds the capacitance of the stabilising resistor's
    # ends alone, and the tie resistor's ends sit across its own bypass capacitor
    variable widest_um {bypass 42 stab 210 tie 210 ce_feed 42 in_damp 42 out_damp 42 in_line 42 out_line 42}

    # the attempts of the second round: the unit counts, the lead ranges and the optional groups searched,
    # and where an attempt departs from the defaults, its targets, seeds, draws, starts and wider ranges
    variable attempts {
        4 {units {5 6} leads {spec budget} groups {bypass_r tie_r in_damp out_damp in_line out_line}}
        5 {units {5} leads {budget} groups {bypass_r tie_r in_damp out_damp in_line out_line} targets {1.05} seeds {1 2 3}
            random_count 1500 starts 8 wide {bypass_ff {20 10000}}}
        6 {units {7 8} leads {budget} groups {bypass_r tie_r in_damp out_damp in_line out_line} targets {1.0 1.05}
            wide {bypass_ff {20 10000}}}
        7 {units {5} leads {budget} groups {bypass_r tie_r in_damp out_damp in_line out_line} targets {1.0 1.05}
            out_lines {5 10 20 40 80}}
    }
    # the fixed seeds of every search frame
    variable seeds {1 2}

    # the least mu that each search of the trade-off asks for
    variable targets {0.95 1.0 1.05 1.1}
    # the least mu that the chosen point must reach (DR11), and the range it is judged at
    variable design_mu 1.05
    variable design_range budget
    # values a grid would take of each element, for the count of runs it would need
    variable grid_values 5
    variable random_count 600
    # the best draws that each start a pattern search, and the most rounds of each
    variable starts 4
    variable refine_rounds 25
    # step factor of the pattern search at its start, and the least it shrinks to
    variable first_step 1.5
    variable last_step 1.05
    # score lost for each unit of mu short of the target
    variable mu_weight 100.0
    # gains this close are one to the design's pick: the spread of a search frame over its seeds is 0.3 dB
    variable gain_resolution_db 0.1

    proc attempt {number} {
        variable attempts
        if {![dict exists $attempts $number]} {
            return -code error "unknown attempt [list $number] (one of [join [dict keys $attempts] {, }])"
        }
        return [dict get $attempts $number]
    }

    # an attempt with every default filled in: its ranges are the defaults with its own wider ones over them
    proc settings {number} {
        variable ranges
        variable targets
        variable seeds
        variable random_count
        variable starts
        set a [attempt $number]
        set wide [expr {[dict exists $a wide] ? [dict get $a wide] : {}}]
        set result [dict create targets $targets seeds $seeds random_count $random_count starts $starts]
        dict for {key value} $a {
            if {$key ne "wide"} {
                dict set result $key $value
            }
        }
        dict set result ranges [dict merge $ranges $wide]
        return $result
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

    # the leads of a range in pH: the cb base and emitter values judged, and the tie branch and ground return.
    # The spec's range is its estimate; the budget is what the layout must hold.
    proc lead_range {spec name} {
        switch -- $name {
            spec {
                return [dict create cb [list 0 2 [dict get $spec cb_lead_ph]] emitter [list 0.5 [dict get $spec emitter_lead_ph]] \
                    tie [dict get $spec tie_lead_ph] ground [dict get $spec ground_lead_ph]]
            }
            budget {
                set cb [dict get $spec budget_cb_lead_ph]
                return [dict create cb [list 0 [expr {$cb / 2.0}] $cb] emitter [list 0.5 [dict get $spec budget_emitter_lead_ph]] \
                    tie [dict get $spec budget_tie_lead_ph] ground [dict get $spec budget_ground_lead_ph]]
            }
            default {
                return -code error "unknown lead range [list $name] (spec or budget)"
            }
        }
    }

    # the spec with its lead keys at the longest leads of the design range, for the checks that run one case
    proc design_spec {spec} {
        variable design_range
        set leads [lead_range $spec $design_range]
        return [dict replace $spec cb_lead_ph [lindex [dict get $leads cb] end] emitter_lead_ph [lindex [dict get $leads emitter] end] \
            tie_lead_ph [dict get $leads tie] ground_lead_ph [dict get $leads ground]]
    }

    # {cb emitter} pairs of a range
    proc lead_cases {leads} {
        set cases {}
        foreach cb [dict get $leads cb] {
            foreach emitter [dict get $leads emitter] {
                lappend cases [list $cb $emitter]
            }
        }
        return $cases
    }

    # the spec at one lead case {cb emitter} of a range
    proc leaded_spec {spec leads case} {
        lassign $case cb_ph emitter_ph
        return [dict replace $spec cb_lead_ph $cb_ph emitter_lead_ph $emitter_ph \
            tie_lead_ph [dict get $leads tie] ground_lead_ph [dict get $leads ground]]
    }

    proc with_leads {net leads cb_ph emitter_ph} {
        dict set net cb_lead_h [expr {$cb_ph * 1e-12}]
        dict set net emitter_lead_h [expr {$emitter_ph * 1e-12}]
        dict set net tie_lead_h [expr {[dict get $leads tie] * 1e-12}]
        dict set net ground_lead_h [expr {[dict get $leads ground] * 1e-12}]
        return $net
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

    # least value of a kind drawn no wider than widest_um: the width is set by the ends' share of the value
    proc least_ohm {kit kind widest_um} {
        set resistor [::rumble::kit::resistor $kit $kind]
        set step $::rumble::kit::width_step_um
        set steps [expr {floor($widest_um / $step + 1e-9)}]
        if {$steps * $step < [dict get $resistor min_w_um]} {
            return -code error "$kind cannot be drawn within $widest_um um"
        }
        return [expr {6.0 * [dict get $resistor end_ohm_um] / ($steps * $step) * (1 + 1e-9)}]
    }

    # each present resistor raised to the least value its kind can draw within its width
    proc drawable {kit values} {
        variable widest_um
        dict for {name widest} $widest_um {
            set key ${name}_ohm
            if {[dict exists $values $key] && [dict get $values $key] > 0} {
                set kind [dict get $values ${name}_kind]
                set least [least_ohm $kit $kind $widest]
                if {[dict get $values $key] < $least} {
                    if {[catch {::rumble::kit::resistor_geometry $kit $kind [dict get $values $key]} size]
                        || [dict get $size w_um] > $widest} {
                        dict set values $key $least
                    }
                }
            }
        }
        return $values
    }

    # the corners of each operating-point table, prepared for n units: a dict of the output in-line value
    # (0 for none) to {corner ce cb devices} lists
    proc prepare {tables n} {
        variable judged_corners
        set prepared {}
        dict for {line rows} $tables {
            set items {}
            foreach corner $judged_corners {
                set ce [::rumble::predict::unit_ys $rows $corner ce]
                set cb [::rumble::predict::unit_ys $rows $corner cb]
                lappend items [list $corner $ce $cb [::rumble::predict::devices $ce $cb $n]]
            }
            dict set prepared $line $items
        }
        return $prepared
    }

    proc table_key {prepared values} {
        set line [dict get $values out_line_ohm]
        set key [expr {$line > 0 ? [format %g $line] : 0}]
        if {![dict exists $prepared $key]} {
            return -code error "no operating-point table for an output in-line resistor of $line ohm"
        }
        return $key
    }

    # the worst over the judged corners and the lead cases of a range, as judge_update folds it; evaluation
    # stops once the score can no longer pass floor, and the result is then marked pruned
    proc judge {spec prepared n values f0_hz leads target {floor -Inf}} {
        set result {}
        foreach item [dict get $prepared [table_key $prepared $values]] {
            lassign $item corner ce cb devices
            set net [candidate_network $spec $ce $corner $n $values]
            foreach case [lead_cases $leads] {
                set net [with_leads $net $leads {*}$case]
                set result [worst_update $result [list $corner {*}$case] [::rumble::predict::evaluate $net $devices $f0_hz]]
                if {[dict exists $result gmax_db] && [score $result $target] <= $floor} {
                    dict set result pruned 1
                    return $result
                }
            }
        }
        if {![dict exists $result gmax_db]} {
            return -code error "judge: no case at the gain corner"
        }
        dict set result pruned 0
        return $result
    }

    proc worst {spec prepared n values f0_hz leads} {
        return [judge $spec $prepared $n $values $f0_hz $leads 0.0]
    }

    # one case's figures folded into the least of each figure with its case; gmax counts at the gain corner
    # alone, and the first case holds a tie
    proc worst_update {result case found} {
        variable gain_corner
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
        return $result
    }

    # {case figures} pairs -> the least of each figure with its case
    proc worst_of {figures} {
        variable gain_corner
        set result {}
        foreach item $figures {
            set result [worst_update $result {*}$item]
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

    proc pick {items} {
        return [lindex $items [expr {int(rand() * [llength $items])}]]
    }

    # one random candidate of the groups an attempt may use; srand is set by the caller
    # the element ranges and output in-line values a search takes: an attempt's settings, else the defaults
    proc frame {{settings {}}} {
        variable ranges
        variable out_line_values
        set result [dict create ranges $ranges lines $out_line_values]
        foreach {key name} {ranges ranges out_lines lines} {
            if {[dict exists $settings $key]} {
                dict set result $name [dict get $settings $key]
            }
        }
        return $result
    }

    # {ranges lines} of a frame, the defaults' where it is empty
    proc frame_parts {frame} {
        if {[llength $frame] == 0} {
            set frame [frame]
        }
        return [list [dict get $frame ranges] [dict get $frame lines]]
    }

    proc draw {kit groups {frame {}}} {
        lassign [frame_parts $frame] ranges out_line_values
        variable kinds
        variable optional
        set values {}
        dict for {key range} $ranges {
            dict set values $key [log_uniform {*}$range]
        }
        dict set values out_line_ohm [pick $out_line_values]
        dict set values bypass_to [pick {ground pair}]
        dict for {name allowed} $kinds {
            dict set values ${name}_kind [pick $allowed]
        }
        dict for {group keys} $optional {
            set present [expr {rand() < 0.5}]
            if {!$present || $group ni $groups} {
                foreach key $keys {
                    dict set values $key 0.0
                }
            }
        }
        return [drawable $kit $values]
    }

    # a group's values where it is added: the geometric middle of each range
    proc group_middle {values keys frame} {
        lassign [frame_parts $frame] ranges out_line_values
        foreach key $keys {
            if {$key eq "out_line_ohm"} {
                dict set values $key [lindex $out_line_values [expr {[llength $out_line_values] / 2}]]
            } else {
                lassign [dict get $ranges $key] low high
                dict set values $key [expr {sqrt($low * $high)}]
            }
        }
        return $values
    }

    # steps by factor down and up, held to the ranges, on every element that is present; the next output
    # in-line value each way; each other kind of a present resistor; the other place of the bypass; and each
    # group of the attempt added or taken out
    proc neighbours {kit groups values factor {frame {}}} {
        lassign [frame_parts $frame] ranges out_line_values
        variable kinds
        variable optional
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
        set k [lsearch -exact -real $out_line_values [dict get $values out_line_ohm]]
        if {$k >= 0} {
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                if {$j >= 0 && $j < [llength $out_line_values]} {
                    lappend result [dict replace $values out_line_ohm [lindex $out_line_values $j]]
                }
            }
        }
        dict for {name allowed} $kinds {
            if {[dict get $values ${name}_ohm] == 0} {
                continue
            }
            foreach kind $allowed {
                if {$kind ne [dict get $values ${name}_kind]} {
                    lappend result [dict replace $values ${name}_kind $kind]
                }
            }
        }
        lappend result [dict replace $values bypass_to [expr {[dict get $values bypass_to] eq "ground" ? "pair" : "ground"}]]
        foreach group $groups {
            set keys [dict get $optional $group]
            if {[dict get $values [lindex $keys 0]] == 0} {
                lappend result [group_middle $values $keys $frame]
            } else {
                set without $values
                foreach key $keys {
                    dict set without $key 0.0
                }
                lappend result $without
            }
        }
        return [lmap next $result {drawable $kit $next}]
    }

    # one search frame: random draws, then a pattern search from each of the best few, whose step shrinks
    # each round that finds nothing better. A draw is judged only as far as it can still enter the best few.
    proc search {spec kit tables n groups leads target seed {settings {}}} {
        set random_count [expr {[dict exists $settings random_count] ? [dict get $settings random_count] : $::rumble::stabilise::random_count}]
        set starts [expr {[dict exists $settings starts] ? [dict get $settings starts] : $::rumble::stabilise::starts}]
        set frame [frame $settings]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set prepared [prepare $tables $n]
        expr {srand($seed)}
        set kept {}
        for {set k 0} {$k < $random_count} {incr k} {
            set values [draw $kit $groups $frame]
            set floor [expr {[llength $kept] < $starts ? -Inf : [lindex $kept end 0]}]
            set figures [judge $spec $prepared $n $values $f0 $leads $target $floor]
            if {![dict get $figures pruned]} {
                set kept [lrange [lsort -real -decreasing -index 0 [linsert $kept end [list [score $figures $target] $values $figures]]] \
                    0 [expr {$starts - 1}]]
            }
        }
        set count $random_count
        set best {}
        foreach start $kept {
            lassign [refine $spec $kit $prepared $n $groups $f0 $leads $target $start $frame] found evaluated
            incr count $evaluated
            if {[llength $best] == 0 || [lindex $found 0] > [lindex $best 0]} {
                set best $found
            }
        }
        lassign $best best_score values figures
        return [dict create values $values figures $figures score $best_score candidates $count n $n target $target seed $seed]
    }

    # pattern search from one {score values figures}: the best found and the count of candidates it took
    proc refine {spec kit prepared n groups f0 leads target start {frame {}}} {
        variable refine_rounds
        variable first_step
        variable last_step
        set best $start
        set count 0
        set factor $first_step
        for {set round 0} {$round < $refine_rounds} {incr round} {
            set moved 0
            foreach values [neighbours $kit $groups [lindex $best 1] $factor $frame] {
                set figures [judge $spec $prepared $n $values $f0 $leads $target [lindex $best 0]]
                incr count
                if {![dict get $figures pruned]} {
                    set best [list [score $figures $target] $values $figures]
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

    # the design's point: among the results that reach the target, those within gain_resolution_db of the
    # greatest gmax count as equal, and of them the one with the fewest units, which draws the least current,
    # is taken, the greater gmax breaking a tie; where none reaches the target, pick_point's choice
    proc choose_point {results target} {
        variable gain_resolution_db
        set meeting [lmap r $results {
            set f [dict get $r figures]
            expr {min([dict get $f mu_dm], [dict get $f mu_cm]) >= $target ? $r : [continue]}
        }]
        if {[llength $meeting] == 0} {
            return [pick_point $results $target]
        }
        set best [dict get [pick_point $meeting $target] figures gmax_db]
        set chosen {}
        foreach r $meeting {
            set gmax [dict get $r figures gmax_db]
            if {$gmax < $best - $gain_resolution_db} {
                continue
            }
            if {[llength $chosen] == 0 || [dict get $r n] < [dict get $chosen n]
                || ([dict get $r n] == [dict get $chosen n] && $gmax > [dict get $chosen figures gmax_db])} {
                set chosen $r
            }
        }
        return $chosen
    }

    proc all_units {} {
        variable attempts
        set units {}
        dict for {number attempt} $attempts {
            lappend units {*}[dict get $attempt units]
        }
        return [lsort -integer -unique $units]
    }

    # the output in-line values that need an operating-point table of their own at n units, none first
    proc out_line_tables {n} {
        variable attempts
        set lines {}
        foreach number [dict keys $attempts] {
            set a [settings $number]
            if {$n in [dict get $a units]} {
                lappend lines {*}[dict get [frame $a] lines]
            }
        }
        return [list 0 {*}[lsort -real -unique $lines]]
    }

    # a job is one attempt at one lead range, unit count, target and seed: aA-RANGE-nN-muT-sS
    proc job_names {} {
        variable attempts
        set names {}
        foreach number [dict keys $attempts] {
            set a [settings $number]
            foreach range [dict get $a leads] {
                foreach n [dict get $a units] {
                    foreach target [dict get $a targets] {
                        foreach seed [dict get $a seeds] {
                            lappend names a$number-$range-n$n-mu$target-s$seed
                        }
                    }
                }
            }
        }
        return $names
    }

    proc parse_job_name {name} {
        variable attempts
        if {![regexp {^a([0-9]+)-([a-z]+)-n([0-9]+)-mu([0-9.]+)-s([0-9]+)$} $name - number range n target seed]
            || ![dict exists $attempts $number]
            || $range ni [dict get [settings $number] leads] || $n ni [dict get [settings $number] units]
            || $target ni [dict get [settings $number] targets] || $seed ni [dict get [settings $number] seeds]} {
            return -code error "unknown search job [list $name] (see rumble-sizer stabilise jobs)"
        }
        return [list $number $range $n $target $seed]
    }

    # a fixed seed for each job
    proc seed_of {name} {
        variable targets
        lassign [parse_job_name $name] number range n target seed
        set k [lsearch -exact $targets $target]
        return [expr {100000 * $number + 10000 * $seed + 1000 * ($range eq "budget") + 10 * $n + $k}]
    }

    variable value_columns {bypass_ff bypass_ohm bypass_to bypass_kind stab_ohm stab_kind tie_bypass_ff tie_ohm tie_kind
        ce_feed_ohm ce_feed_kind in_damp_ohm in_damp_ff in_damp_kind out_damp_ohm out_damp_ff out_damp_kind
        in_line_ohm in_line_ff in_line_kind out_line_ohm out_line_ff out_line_kind}

    # the columns of search.csv: one row a job
    proc search_columns {} {
        variable value_columns
        return [list chosen attempt range n seed ballast_ohm target gmax_db kind mu_dm mu_cm gmax_case mu_dm_case mu_cm_case \
            candidates {*}$value_columns]
    }

    proc search_row {result chosen} {
        variable value_columns
        set figures [dict get $result figures]
        set values [dict get $result values]
        set row [list $chosen [dict get $result attempt] [dict get $result range] [dict get $result n] [dict get $result seed] \
            [format %.1f [dict get $result ballast_ohm]] [dict get $result target] [format %.3f [dict get $figures gmax_db]] \
            [dict get $figures kind] [format %.4f [dict get $figures mu_dm]] [format %.4f [dict get $figures mu_cm]]]
        foreach key {gmax_db_case mu_dm_case mu_cm_case} {
            lappend row [join [dict get $figures $key] /]
        }
        lappend row [dict get $result candidates]
        foreach key $value_columns {
            set value [dict get $values $key]
            lappend row [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
        }
        return $row
    }

    # one row a job; the chosen one is marked
    proc format_search {generator results chosen} {
        set lines [list "# $generator" [::csv::join [search_columns]]]
        foreach result $results {
            set mark 1
            foreach key {attempt range n target seed} {
                if {[dict get $result $key] ne [dict get $chosen $key]} {
                    set mark 0
                }
            }
            lappend lines [::csv::join [search_row $result $mark]]
        }
        return "[join $lines \n]\n"
    }

    # ngspice half-deck runs for one candidate of a range: both modes at every judged corner and lead case
    proc runs_per_candidate {leads} {
        variable judged_corners
        return [expr {2 * [llength $judged_corners] * [llength [lead_cases $leads]]}]
    }

    # candidates of a grid of grid_values a continuous element, every kind, both places of the bypass, each
    # optional group in or out and every output in-line value, over the attempt's unit counts
    proc grid_candidates {number} {
        variable grid_values
        variable kinds
        set a [settings $number]
        set count [expr {wide($grid_values) ** [dict size [dict get $a ranges]] * 2 * [llength [dict get $a units]] \
            * [llength [dict get [frame $a] lines]]}]
        dict for {name allowed} $kinds {
            set count [expr {$count * [llength $allowed]}]
        }
        return $count
    }

    # the least dm gmax at f0 and least mu of both modes at each judged corner over a range's lead cases
    proc corner_figures {spec prepared n values f0_hz leads} {
        set result {}
        foreach item [dict get $prepared [table_key $prepared $values]] {
            lassign $item corner ce cb devices
            set net [candidate_network $spec $ce $corner $n $values]
            set least {}
            foreach case [lead_cases $leads] {
                set least [least_modes $least [::rumble::predict::evaluate [with_leads $net $leads {*}$case] $devices $f0_hz]]
            }
            dict set result $corner [dict create gmax_db [dict get $least dm gmax_db] \
                mu_dm [dict get $least dm mu_min] mu_cm [dict get $least cm mu_min]]
        }
        return $result
    }

    # one case's figures of both modes folded into the least gmax and the least mu, with its frequency, of each
    proc least_modes {result found} {
        foreach mode {dm cm} {
            set figures [dict get $found $mode]
            if {![dict exists $result $mode gmax_db] || [dict get $figures gmax_db] < [dict get $result $mode gmax_db]} {
                dict set result $mode gmax_db [dict get $figures gmax_db]
            }
            if {![dict exists $result $mode mu_min] || [dict get $figures mu_min] < [dict get $result $mode mu_min]} {
                dict set result $mode mu_min [dict get $figures mu_min]
                dict set result $mode mu_min_ghz [dict get $figures mu_min_ghz]
            }
        }
        return $result
    }

    # the prediction at a corner, least over the lead cases of a range: in each mode the least gmax at f0 and
    # the least mu with its frequency, each from its own case
    proc least_prediction {spec record rows corner leads} {
        set result {}
        foreach case [lead_cases $leads] {
            set result [least_modes $result [::rumble::predict::predict [leaded_spec $spec $leads $case] $record $rows $corner]]
        }
        return $result
    }

    proc format_corners {figures} {
        set lines [list "| corner | least Gmax at f0 (dB) | least mu dm | least mu cm |" "|---|---|---|---|"]
        dict for {corner least} $figures {
            lappend lines [format "| %s | %.2f | %.4f | %.4f |" $corner [dict get $least gmax_db] [dict get $least mu_dm] [dict get $least mu_cm]]
        }
        return [join $lines \n]
    }

    # markdown: the best at each range and target, the chosen point, and the run counts
    proc format_summary {results chosen} {
        variable attempts
        set lines [list "| attempt | lead range | target mu | units | seed | Gmax (dB) | mu dm | mu cm |" "|---|---|---|---|---|---|---|---|"]
        foreach number [dict keys $attempts] {
            set a [settings $number]
            foreach range [dict get $a leads] {
                foreach target [dict get $a targets] {
                    set found [lmap r $results {expr {[dict get $r attempt] == $number && [dict get $r range] eq $range
                        && [dict get $r target] == $target ? $r : [continue]}}]
                    set best [pick_point $found $target]
                    set f [dict get $best figures]
                    lappend lines [format "| %s | %s | %s | %d | %d | %.2f | %.4f | %.4f |" $number $range $target [dict get $best n] \
                        [dict get $best seed] [dict get $f gmax_db] [dict get $f mu_dm] [dict get $f mu_cm]]
                }
            }
        }
        set f [dict get $chosen figures]
        lappend lines "" [format "chosen: attempt %s, %s leads, %d units, target %s, seed %s: Gmax %.2f dB, mu dm %.4f, mu cm %.4f" \
            [dict get $chosen attempt] [dict get $chosen range] [dict get $chosen n] [dict get $chosen target] [dict get $chosen seed] \
            [dict get $f gmax_db] [dict get $f mu_dm] [dict get $f mu_cm]]
        return [join $lines \n]
    }

    # the run counts of each attempt and range: searches, predictor candidates, and the ngspice runs that the
    # same candidates and a grid would take
    proc format_counts {spec results} {
        variable attempts
        set lines [list "| attempt | lead range | searches | predictor candidates | ngspice runs for the same candidates | ngspice runs for a grid |" \
            "|---|---|---|---|---|---|"]
        dict for {number a} $attempts {
            foreach range [dict get $a leads] {
                set count 0
                set searches 0
                foreach r $results {
                    if {[dict get $r attempt] == $number && [dict get $r range] eq $range} {
                        incr count [dict get $r candidates]
                        incr searches
                    }
                }
                set per [runs_per_candidate [lead_range $spec $range]]
                lappend lines [format "| %s | %s | %d | %d | %d | %.3g |" $number $range $searches $count [expr {$count * $per}] \
                    [expr {double([grid_candidates $number]) * $per}]]
            }
        }
        return [join $lines \n]
    }

    proc format_job {attempt range result} {
        return [list attempt $attempt range $range {*}$result]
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
        foreach key {attempt range values score candidates n target seed ballast_ohm} {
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
    # half the resistor to the virtual ground, through the emitter lead as the bypass's current is, and is
    # absent in the common mode. The tie branch is shared, so one half sees twice its resistor, drawn as two in
    # series, and half its capacitor.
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
        lassign $leads cb_ph emitter_ph tie_ph ground_ph
        set at [::rumble::char::cell_corner $corner]
        set net [candidate_network $spec $ce $corner $n $values]
        set base_a [expr {$n * ([dict get $ce ie_ma] - [dict get $ce ic_ma]) * 1e-3}]
        set vbias [expr {[dict get $ce vbe_v] + [dict get $ce ie_ma] * 1e-3 * [dict get $ce ballast_ohm] \
            + $base_a * [dict get $net ce_feed_ohm]}]
        set cb_base_a [expr {$n * ([dict get $cb ie_ma] - [dict get $cb ic_ma]) * 1e-3}]
        set source [expr {$mode eq "cm" ? 2.0 * [dict get $spec cb_source_ohm] : 0.0}]
        set vcb [expr {[::rumble::char::table_cb_base_v $ce $cb] + $cb_base_a * ([dict get $net stab_ohm] + $source)}]
        set params [list vcc=[dict get $at vcc_v] vbias=[format %.6f $vbias] vcb=[format %.6f $vcb] \
            le=${emitter_ph}e-12 lcb=${cb_ph}e-12 lgnd=${ground_ph}e-12 \
            ltie=${tie_ph}e-12 cb_source=[dict get $spec cb_source_ohm] \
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
        set attempts [lmap guess {full devices} {
            list "the $guess guess" [half_include_text $spec $values $ce $cb $corner $n $leads $mode $guess]
        }]
        if {[catch {::rumble::ngspice::run_first $deck_path [file join $folder half.inc] $attempts} log]} {
            return -code error "the half deck in $folder did not converge cleanly from either guess\n$log"
        }
        set op [::rumble::ngspice::read_values $log {ie_ma} "$folder log"]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        if {[catch {::rumble::predict::sweep_figures [::rumble::checks::half_sweep [file join $folder half.dat]] $f0} figures]} {
            return -code error "$folder: $figures"
        }
        return [dict merge $figures [dict create ie_ma [dict get $op ie_ma]]]
    }

    # predictor and ngspice at every lead case of one point: per case figures and the worst of each
    proc confirm_point {spec values ce cb corner n ballast_ohm leads root decks} {
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set net [candidate_network $spec $ce $corner $n $values]
        set devices [::rumble::predict::devices $ce $cb $n]
        set cases {}
        foreach case [lead_cases $leads] {
            set predicted [::rumble::predict::evaluate [with_leads $net $leads {*}$case] $devices $f0]
            set simulated {}
            set four [list {*}$case [dict get $leads tie] [dict get $leads ground]]
            foreach mode {dm cm} {
                dict set simulated $mode [run_half $spec $values $ce $cb $corner $n $ballast_ohm $four $mode \
                    [file join $root [join $case _]_$mode] [dict get $decks $mode]]
            }
            lappend cases [list $case $predicted $simulated]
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
            range {
                if {$field ni {spec budget}} {
                    return "range [list $field] is not spec or budget"
                }
            }
            bypass_kind - stab_kind - tie_kind - ce_feed_kind - in_damp_kind - out_damp_kind - in_line_kind - out_line_kind {
                if {$field ni [::rumble::kit::resistor_kinds]} {
                    return "$name [list $field] is not a resistor kind"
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
        variable value_columns
        set values {}
        foreach key $value_columns {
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

    # the chosen row and, at each target next to its own, the best row of the same lead range and unit count
    # in any attempt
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
            set target [lindex $targets $j]
            set found {}
            foreach row $rows {
                if {[dict get $row range] eq [dict get $chosen range] && [dict get $row n] == [dict get $chosen n]
                    && [dict get $row target] == $target} {
                    lappend found [dict create row $row figures $row]
                }
            }
            if {[llength $found] > 0} {
                lappend near [dict get [pick_point $found $target] row]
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
        stab_rppd {stab_kind rppd stab_ohm 1}
        damping_rppd {in_damp_ohm 300 in_damp_ff 20 in_damp_kind rppd out_damp_kind rppd}
        feed_rhigh {ce_feed_kind rhigh ce_feed_ohm 5000}
    }
    variable element_corners {tt slow_hot}

    # each element case at tt and slow_hot with the longest leads of the design range, in the predictor and in
    # the ngspice half decks, on an ops table of its own record, since an output in-line resistor moves the
    # cb's operating point; run_ops gives that table's rows at a corner
    proc check_elements {spec record root decks run_ops} {
        variable element_cases
        variable element_corners
        variable design_range
        set range [lead_range $spec $design_range]
        set leads [list [lindex [dict get $range cb] end] [lindex [dict get $range emitter] end] [dict get $range tie] [dict get $range ground]]
        set f0 [expr {[dict get $spec f0_ghz] * 1e9}]
        set n [dict get $record n_units_half]
        set figures [dict create n_units_half $n cb_lead_ph [lindex $leads 0] emitter_lead_ph [lindex $leads 1] \
            tie_lead_ph [lindex $leads 2] ground_lead_ph [lindex $leads 3]]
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
                set net [with_leads [candidate_network $spec $ce $corner $n $values] \
                    [dict create tie [lindex $leads 2] ground [lindex $leads 3]] {*}[lrange $leads 0 1]]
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

    # the chosen point and its neighbours at each judged corner and lead case of the design range, and the
    # chosen point at the spec's range, in the predictor and in the ngspice half decks. The record's own
    # table serves the chosen point; tables holds the search's tables of its unit count by output in-line value.
    # within_tolerances holds the design range's points; the chosen point at the spec's range, where it is far
    # from stable, has its own flag, spec_range_within.
    proc confirm {spec record rows tables search root decks} {
        variable judged_corners
        variable design_range
        lassign [neighbour_rows $search] chosen near
        set n [dict get $record n_units_half]
        if {[dict get $chosen n] != $n} {
            return -code error "the chosen search row has [dict get $chosen n] units a half and the record $n"
        }
        set design [lead_range $spec $design_range]
        set points [list chosen [record_values $spec $record] $design $rows]
        foreach row $near {
            set values [row_values $row]
            lappend points mu[dict get $row target] $values $design [dict get $tables [table_key $tables $values]]
        }
        lappend points chosen_spec [record_values $spec $record] [lead_range $spec spec] $rows
        set figures [dict create n_units_half $n ballast_ohm [dict get $record ballast_ohm] \
            chosen_attempt [dict get $chosen attempt] chosen_range [dict get $chosen range] chosen_target [dict get $chosen target]]
        set runs 0
        set pass 1
        set spec_pass 1
        foreach corner $judged_corners {
            foreach {name values leads point_rows} $points {
                set ce [::rumble::predict::unit_ys $point_rows $corner ce]
                set cb [::rumble::predict::unit_ys $point_rows $corner cb]
                set cases [confirm_point $spec $values $ce $cb $corner $n [dict get $record ballast_ohm] $leads \
                    [file join $root ${corner}_$name] $decks]
                incr runs [expr {2 * [llength $cases]}]
                dict for {key value} [compare_cases $cases] {
                    dict set figures ${corner}_${name}_$key $value
                }
                if {$name eq "chosen_spec"} {
                    set spec_pass [expr {$spec_pass && [dict get $figures ${corner}_${name}_within]}]
                } else {
                    set pass [expr {$pass && [dict get $figures ${corner}_${name}_within]}]
                }
            }
        }
        dict set figures ngspice_runs $runs
        dict set figures spec_range_within [expr {$spec_pass ? 1 : 0}]
        dict set figures within_tolerances [expr {$pass ? 1 : 0}]
        return $figures
    }
}
