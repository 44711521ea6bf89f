package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::stabilise::*

set root [file dirname [file dirname [file normalize [info script]]]]
set spec [::rumble::spec::read_spec [file join $root specs cascode135.tcl]]
set record [::rumble::checks::read_record [file join $root cells cascode135.size.tcl]]
set folder [file join $root studies stabilisation]
set scratch [makeDirectory stabilise_scratch]
set kit [::rumble::kit::load]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# figures of one lead case as evaluate gives them
proc case_figures {gmax kind mu_dm mu_cm} {
    dict create dm [dict create gmax_db $gmax kind $kind mu_min $mu_dm] cm [dict create gmax_db 0 kind MAG mu_min $mu_cm]
}

proc result {attempt n target gmax mu_dm mu_cm} {
    dict create attempt $attempt n $n target $target values {} score 0 candidates 1 \
        figures [dict create gmax_db $gmax mu_dm $mu_dm mu_cm $mu_cm]
}

test stabilise-1.1 "14 units hold 1.2 % on the spec's 100 ohm; 8 need 145 ohm, since 144 ohm gives 1.2033 %" -body {
    set spec100 [dict replace $spec sigma_design_pct 1.2 size_temp_c 27]
    list [ballast_for_units $spec100 1.5094e-3 14] [ballast_for_units $spec100 1.5094e-3 8] \
        [format %.4f [::rumble::size::mismatch_sigma_pct 8 1.5094e-3 144 27]] \
        [ballast_for_units $spec100 1.5094e-3 7]
} -result {100 145 1.2033 158}

test stabilise-1.2 "no ballast up to 64 times the floor holds 0.01 %" -body {
    ballast_for_units [dict replace $spec sigma_design_pct 0.01] 1.5094e-3 8
} -returnCodes error -result {no ballast up to 6400 ohm holds sigma 0.01 % with 8 units}

test stabilise-2.1 "the spec's lead cases: cb base 0, 2 and 5 pH, each with an emitter return of 0.5 and 1 pH, tie 5 pH, ground 2 pH" -body {
    set leads [lead_range $spec spec]
    list [lead_cases $leads] [dict get $leads tie] [dict get $leads ground]
} -result {{{0 0.5} {0 1} {2 0.5} {2 1} {5 0.5} {5 1}} 5 2}

test stabilise-2.4 "the budget's lead cases: cb base 0, half the budget and the budget, the emitter at 0.5 pH and the budget, and its tie and ground" -body {
    set leads [lead_range [dict replace $spec budget_cb_lead_ph 1 budget_emitter_lead_ph 0.8 budget_tie_lead_ph 2 budget_ground_lead_ph 1.5] budget]
    list [lead_cases $leads] [dict get $leads tie] [dict get $leads ground]
} -result {{{0 0.5} {0 0.8} {0.5 0.5} {0.5 0.8} {1 0.5} {1 0.8}} 2 1.5}

test stabilise-2.5 "an unknown lead range fails naming it" -body {
    lead_range $spec layout
} -returnCodes error -result {unknown lead range layout (spec or budget)}

test stabilise-2.6 "leads go into the network in henry, the tie branch and ground return from the range" -body {
    set net [with_leads {cb_lead_h 0 emitter_lead_h 0 tie_lead_h 0 ground_lead_h 0} {tie 2 ground 1} 0.5 1]
    lmap key {cb_lead_h emitter_lead_h tie_lead_h ground_lead_h} {format %.3g [dict get $net $key]}
} -result {5e-13 1e-12 2e-12 1e-12}

test stabilise-2.2 "the worst of two cases takes each least from its own case, in either order, and gmax at slow_hot alone" -body {
    set one [list {slow_hot 0 1} [case_figures 7.0 MAG 1.2 1.01]]
    set two [list {fast_cold 5 0.5} [case_figures 6.0 MSG 0.98 1.3]]
    set three [list {slow_hot 2 1} [case_figures 7.5 MAG 1.1 1.02]]
    set a [worst_of [list $one $two $three]]
    set b [worst_of [list $three $two $one]]
    set same [lmap key {gmax_db kind gmax_db_case mu_dm mu_dm_case mu_cm mu_cm_case} {expr {[dict get $a $key] eq [dict get $b $key]}}]
    list [dict get $a gmax_db] [dict get $a kind] [dict get $a gmax_db_case] [dict get $a mu_dm] [dict get $a mu_dm_case] \
        [dict get $a mu_cm_case] $same
} -result {7.0 MAG {slow_hot 0 1} 0.98 {fast_cold 5 0.5} {slow_hot 0 1} {1 1 1 1 1 1 1}}

test stabilise-2.3 "cases without the gain corner fail" -body {
    worst_of [list [list {tt 0 1} [case_figures 7.0 MAG 1.2 1.01]]]
} -returnCodes error -result {worst_of: no case at the gain corner, slow_hot}

test stabilise-3.1 "the score is gmax where both modes reach the target, and 100 a unit of mu less just short of it" -body {
    set at [dict create gmax_db 7.4 mu_dm 1.05 mu_cm 1.2]
    set short [dict create gmax_db 7.4 mu_dm 1.2 mu_cm 1.0499]
    list [score $at 1.05] [near [score $short 1.05] 7.39 1e-9]
} -result {7.4 ok}

test stabilise-3.2 "the pick is the greatest gmax among those that reach the target, in either order" -body {
    set low [result 3 8 1.05 7.4 1.05 1.08]
    set high [result 3 6 1.05 8.0 1.06 1.05]
    set unstable [result 2 5 1.05 9.5 1.049 1.2]
    list [dict get [pick_point [list $low $high $unstable] 1.05] n] [dict get [pick_point [list $unstable $high $low] 1.05] n]
} -result {6 6}

test stabilise-3.3 "where none reaches the target the greatest score is picked, in either order" -body {
    set near [result 2 5 1.05 7.0 1.04 1.2]
    set far [result 2 6 1.05 9.0 1.0 1.2]
    list [dict get [pick_point [list $near $far] 1.05] n] [dict get [pick_point [list $far $near] 1.05] n]
} -result {5 5}

test stabilise-3.5 "the design's pick takes the fewest units among gains within 0.1 dB of the greatest, in either order" -body {
    set five [result 4 5 1.05 8.06 1.0502 1.0509]
    set eight [result 6 8 1.05 8.07 1.0500 1.0572]
    set unstable [result 4 5 1.05 9.3 1.0499 1.1]
    list [dict get [choose_point [list $five $eight $unstable] 1.05] n] [dict get [choose_point [list $unstable $eight $five] 1.05] n]
} -result {5 5}

test stabilise-3.6 "a gain just past 0.1 dB over the fewest units' is taken with its units" -body {
    set five [result 4 5 1.05 8.06 1.0502 1.0509]
    set eight [result 6 8 1.05 8.1601 1.0500 1.0572]
    list [dict get [choose_point [list $five $eight] 1.05] n] [dict get [choose_point [list $eight $five] 1.05] n]
} -result {8 8}

test stabilise-3.7 "among equal counts within the resolution the greater gain is taken; none at the target falls to the greatest score" -body {
    set low [result 4 5 1.05 8.00 1.06 1.06]
    set high [result 7 5 1.05 8.05 1.06 1.06]
    set short [result 4 5 1.05 9.0 1.04 1.06]
    list [dict get [choose_point [list $low $high] 1.05] attempt] [dict get [choose_point [list $high $low] 1.05] attempt] \
        [dict get [choose_point [list $short] 1.05] attempt]
} -result {7 7 4}

test stabilise-3.4 "no results fail" -body {
    pick_point {} 1.05
} -returnCodes error -result {pick_point: no results}

set values [search_values $spec [dict create bypass_ff 220 bypass_ohm 0.0 bypass_to pair stab_ohm 15 stab_kind rsil tie_bypass_ff 250 \
    ce_feed_ohm 1000 in_damp_ohm 0.0 in_damp_ff 0.0 out_damp_ohm 750 out_damp_ff 1050 out_damp_kind rppd \
    in_line_ohm 0 in_line_ff 0 out_line_ohm 10 out_line_ff 500 tie_ohm 0]]

# present: bypass, stab, tie bypass, feed, out damp (2), out line cap each two ways less stab and feed at their ceilings: 12;
# out line 5 and 20 ohm: 2; kinds of stab and out damp: 2; the bypass's place: 1; six groups in or out: 6
test stabilise-4.1 "steps hold the ranges and skip absent elements; the output in-line resistor steps to its listed values" -body {
    set found [neighbours $kit {bypass_r tie_r in_damp out_damp in_line out_line} $values 1.5]
    set stabs [lsort -real -unique [lmap v $found {dict get $v stab_ohm}]]
    set feeds [lsort -real -unique [lmap v $found {dict get $v ce_feed_ohm}]]
    list [llength $found] $stabs $feeds [lsort -real -unique [lmap v $found {dict get $v out_line_ohm}]] \
        [lsort -unique [lmap v $found {dict get $v stab_kind}]] \
        [llength [lmap v $found {expr {[dict get $v bypass_to] eq "ground" ? 1 : [continue]}}]] \
        [lsort -real -unique [lmap v $found {dict get $v in_line_ff}]]
} -result {23 {10.0 15} {666.6666666666666 1000} {0.0 5 10 20} {rppd rsil} 1 {0 707.1067811865476}}

test stabilise-4.2 "groups outside the attempt are neither added nor drawn" -body {
    set found [neighbours $kit {} $values 1.5]
    expr {srand(5)}
    set drawn [lmap k {1 2 3 4 5 6 7 8} {draw $kit {}}]
    list [llength $found] [lsort -unique [concat {*}[lmap v $drawn {lmap key {bypass_ohm tie_ohm in_damp_ohm out_damp_ff in_line_ff out_line_ohm} {dict get $v $key}}]]]
} -result {17 0.0}

# rppd ends 35 ohm um: 6 x 35 / 42 = 5 ohm; rsil ends 4.5 ohm um: 6 x 4.5 / 210 = 0.1286 ohm
test stabilise-4.3 "a resistor is raised to the least value its kind draws within its width, and one just above stays" -body {
    set low [drawable $kit [dict create bypass_ohm 4.99 bypass_kind rppd stab_ohm 0.12 stab_kind rsil tie_ohm 0 tie_kind rppd]]
    set high [drawable $kit [dict create bypass_ohm 5.01 bypass_kind rppd stab_ohm 0.13 stab_kind rsil tie_ohm 0 tie_kind rppd]]
    list [format %.4f [dict get $low bypass_ohm]] [format %.4f [dict get $low stab_ohm]] [dict get $low tie_ohm] \
        [dict get $high bypass_ohm] [dict get $high stab_ohm] \
        [dict get [::rumble::kit::resistor_geometry $kit rppd [dict get $low bypass_ohm]] w_um]
} -result {5.0000 0.1286 0 5.01 0.13 42.0}

test stabilise-4.7 "a value past the kit's widest drawing is raised too, rather than failing" -body {
    format %.4f [dict get [drawable $kit [dict create tie_ohm 0.2 tie_kind rppd]] tie_ohm]
} -result 1.0000

test stabilise-4.4 "every draw lies in its ranges and draws within its widths" -body {
    expr {srand(11)}
    set off {}
    for {set k 0} {$k < 50} {incr k} {
        set v [draw $kit {bypass_r tie_r in_damp out_damp in_line out_line}]
        dict for {key range} $::rumble::stabilise::ranges {
            set value [dict get $v $key]
            if {$value != 0 && ($value < [lindex $range 0] * 0.999999 || $value > [lindex $range 1] * 1.000001)} {
                lappend off "$key $value"
            }
        }
        dict for {name widest} $::rumble::stabilise::widest_um {
            if {[dict get $v ${name}_ohm] > 0
                && [dict get [::rumble::kit::resistor_geometry $kit [dict get $v ${name}_kind] [dict get $v ${name}_ohm]] w_um] > $widest} {
                lappend off "$name too wide"
            }
        }
    }
    set off
} -result {}

set n5 [dict create 0 [::rumble::char::read_ops_table [file join $folder ops_n5.csv]]]

test stabilise-4.5 "judging stops once the score cannot pass the floor: a floor just under the full score leaves it whole, one just over prunes it" -body {
    set prepared [prepare $n5 5]
    set values [search_values $spec [dict create out_line_ohm 0]]
    set leads [lead_range $spec budget]
    set full [judge $spec $prepared 5 $values 135e9 $leads 1.05]
    set whole [judge $spec $prepared 5 $values 135e9 $leads 1.05 [expr {[score $full 1.05] - 1e-6}]]
    set cut [judge $spec $prepared 5 $values 135e9 $leads 1.05 [expr {[score $full 1.05] + 1e-6}]]
    list [dict get $full pruned] [dict get $whole pruned] [expr {[dict get $whole mu_cm] == [dict get $full mu_cm]}] \
        [dict get $cut pruned] [expr {[score $cut 1.05] <= [score $full 1.05] + 1e-6}]
} -result {0 0 1 1 1}

test stabilise-4.6 "a candidate whose output in-line value has no table fails naming it" -body {
    table_key $n5 [dict create out_line_ohm 7]
} -returnCodes error -result {no operating-point table for an output in-line resistor of 7 ohm}

test stabilise-5.4 "an attempt's settings: attempt 5 takes its own targets, seeds, draws and starts and a wider bypass, attempt 4 the defaults" -body {
    set five [settings 5]
    set four [settings 4]
    list [dict get $five targets] [dict get $five seeds] [dict get $five random_count] [dict get $five starts] \
        [dict get $five ranges bypass_ff] [dict get $five ranges stab_ohm] [dict get $four targets] [dict get $four random_count] \
        [dict get $four ranges bypass_ff] [catch {settings 9} m] $m
} -result {1.05 {1 2 3} 1500 8 {20 10000} {0.5 15} {0.95 1.0 1.05 1.1} 600 {20 3000} 1 {unknown attempt 9 (one of 4, 5, 6, 7)}}

test stabilise-5.5 "the output in-line tables of each count: 5 units take attempt 7's 40 and 80 ohm too, 7 units the default three" -body {
    list [out_line_tables 5] [out_line_tables 7] [dict get [frame [settings 7]] lines] [dict get [frame] lines]
} -result {{0 5 10 20 40 80} {0 5 10 20} {5 10 20 40 80} {5 10 20}}

test stabilise-5.6 "the design spec takes the budget's longest leads into the spec's lead keys" -body {
    set design [design_spec [dict replace $spec budget_cb_lead_ph 1 budget_emitter_lead_ph 0.8 budget_tie_lead_ph 2 budget_ground_lead_ph 1.5]]
    lmap key {cb_lead_ph emitter_lead_ph tie_lead_ph ground_lead_ph} {dict get $design $key}
} -result {1 0.8 2 1.5}

test stabilise-5.7 "the least prediction over the budget's cases takes each mode's least Gmax and least mu, whatever the order of the cases" -body {
    set rows [::rumble::char::read_ops_table [file join $root char cascode135.ops.csv]]
    set leads [lead_range $spec budget]
    set least [least_prediction $spec $record $rows slow_hot $leads]
    set found {}
    foreach case [lreverse [lead_cases $leads]] {
        lassign $case cb_ph emitter_ph
        set p [::rumble::predict::predict [dict replace $spec cb_lead_ph $cb_ph emitter_lead_ph $emitter_ph tie_lead_ph 2 ground_lead_ph 1] \
            $record $rows slow_hot]
        foreach mode {dm cm} {
            dict lappend found ${mode}_gmax [dict get $p $mode gmax_db]
            dict lappend found ${mode}_mu [dict get $p $mode mu_min]
        }
    }
    lmap {mode key} {dm gmax_db dm mu_min cm gmax_db cm mu_min} {
        expr {[dict get $least $mode $key] == [tcl::mathfunc::min {*}[dict get $found ${mode}_[expr {$key eq "gmax_db" ? "gmax" : "mu"}]]]}
    }
} -result {1 1 1 1}

test stabilise-5.8 "the least of each mode over two cases takes each figure from its own case, in either order" -body {
    set a {dm {gmax_db 8.0 mu_min 1.06 mu_min_ghz 40.0} cm {gmax_db 3.0 mu_min 1.2 mu_min_ghz 1.0}}
    set b {dm {gmax_db 8.2 mu_min 1.05 mu_min_ghz 1.0} cm {gmax_db 2.9 mu_min 1.3 mu_min_ghz 25.1}}
    set one [least_modes [least_modes {} $a] $b]
    set two [least_modes [least_modes {} $b] $a]
    list [expr {$one eq $two || [lsort -stride 2 [dict get $one dm]] eq [lsort -stride 2 [dict get $two dm]]}] \
        [dict get $one dm gmax_db] [dict get $one dm mu_min] [dict get $one dm mu_min_ghz] [dict get $one cm gmax_db] [dict get $one cm mu_min_ghz] \
        [dict get $two dm mu_min_ghz] [dict get $two cm mu_min]
} -result {1 8.0 1.05 1.0 2.9 1.0 1.0 1.2}

test stabilise-5.1 "job names: 2 ranges x 2 counts x 4 targets x 2 seeds in attempt 4, and 3, 8 and 4 in attempts 5 to 7, each with its own seed" -body {
    set names [job_names]
    list [llength $names] [lindex $names 0] [llength [lsort -unique [lmap name $names {seed_of $name}]]] \
        [parse_job_name a4-budget-n6-mu1.05-s2]
} -result {47 a4-spec-n5-mu0.95-s1 47 {4 budget 6 1.05 2}}

test stabilise-5.2 "a job name that is garbled, of an unknown attempt, range, count or seed fails" -body {
    lmap name {a4-budget-n5 a9-budget-n5-mu1.05-s1 a4-layout-n5-mu1.05-s1 a4-budget-n8-mu1.05-s1 a4-budget-n5-mu1.05-s3 a4-budget-n5-mu1.07-s1} {
        expr {[catch {parse_job_name $name} m] && $m eq "unknown search job $name (see rumble-sizer stabilise jobs)"}
    }
} -result {1 1 1 1 1 1}

# 13 continuous elements, two places, two counts, three output in-line values, and two kinds of six resistors:
# 5^13 x 2 x 2 x 3 x 2^6
test stabilise-5.3 "a grid of 5 values an element and every kind; 60 runs a candidate at either range" -body {
    list [grid_candidates 4] [runs_per_candidate [lead_range $spec spec]] [runs_per_candidate [lead_range $spec budget]]
} -result {937500000000 60 60}

test stabilise-6.1 "a missing job result fails naming it" -body {
    read_job [file join $scratch none.txt]
} -returnCodes error -match glob -result {search result */none.txt is missing}

test stabilise-6.2 "a job result that is not a dict, or lacks a key, fails naming it" -body {
    write_lines [file join $scratch odd.txt] {{attempt 3 values}}
    write_lines [file join $scratch short.txt] {{attempt 4 range budget values {} figures {mu_cm 1} score 1 n 8 target 1.05 seed 1 ballast_ohm 145}}
    list [catch {read_job [file join $scratch odd.txt]} m1] [string match *odd.txt* $m1] \
        [catch {read_job [file join $scratch short.txt]} m2] [string match {*short.txt has no candidates} $m2]
} -result {1 1 1 1}

# the committed search table with one change
proc search_with {name from to} {
    set channel [open [file join $::folder search.csv] r]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name.csv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test stabilise-7.1 "the committed search table marks one chosen row, which the record's unit count follows" -body {
    set rows [read_search [file join $folder search.csv]]
    lassign [neighbour_rows $rows] chosen near
    list [llength $rows] [dict get $chosen n] [expr {[dict get $chosen n] == [dict get $record n_units_half]}] \
        [dict get $chosen target] [lsort -real [lmap row $near {dict get $row target}]]
} -result {47 5 1 1.05 {1.0 1.1}}

test stabilise-7.4 "the spec holds the chosen row's values, rounded within 2 %, and the kind of each resistor it has, and the record its unit count" -body {
    lassign [neighbour_rows [read_search [file join $folder search.csv]]] chosen
    set found [record_values $spec $record]
    set values [row_values $chosen]
    set off {}
    dict for {key value} $values {
        set held [dict get $found $key]
        if {[string match *_kind $key]} {
            set differs [expr {[dict get $values [string map {_kind _ohm} $key]] > 0 && $held ne $value}]
        } elseif {$key eq "bypass_to"} {
            set differs [expr {$held ne $value}]
        } else {
            set differs [expr {abs($held - $value) > 0.02 * abs($value)}]
        }
        if {$differs} {
            lappend off "$key $held, not $value"
        }
    }
    list $off [dict get $record n_units_half]
} -result {{} 5}

test stabilise-7.2 "a search table without its chosen column or with a garbled place fails naming the line" -body {
    list [catch {read_search [search_with nocolumn chosen, picked,]} m1] [string match {*column chosen is missing} $m1] \
        [catch {read_search [search_with garbled ,pair, ,paired,]} m2] [string match {*line *: bypass_to paired is not ground or pair} $m2]
} -result {1 1 1 1}

test stabilise-7.5 "a search table with a resistor kind the kit lacks or an unknown lead range fails naming the line" -body {
    list [catch {read_search [search_with nokind ,rsil, ,nokit_poly,]} m1] [string match {*line *: *_kind nokit_poly is not a resistor kind} $m1] \
        [catch {read_search [search_with norange ,budget, ,layout,]} m2] [string match {*line *: range layout is not spec or budget} $m2]
} -result {1 1 1 1}

test stabilise-7.6 "the run counts add each range's searches and candidates, and 60 ngspice runs a candidate" -body {
    set results [list [dict create attempt 4 range budget candidates 10] [dict create attempt 4 range budget candidates 20] \
        [dict create attempt 4 range spec candidates 7]]
    set lines [split [format_counts $spec $results] \n]
    list [lsearch -inline -glob $lines {| 4 | spec |*}] [lsearch -inline -glob $lines {| 4 | budget |*}] [lsearch -inline -glob $lines {| 5 | budget |*}]
} -result {{| 4 | spec | 1 | 7 | 420 | 5.62e+13 |} {| 4 | budget | 2 | 30 | 1800 | 5.62e+13 |} {| 5 | budget | 0 | 0 | 0 | 2.81e+13 |}}

test stabilise-7.7 "the chosen point's figures at a corner are the least over the range's cases, whatever their order" -body {
    set prepared [prepare $n5 5]
    set values [search_values $spec [dict create out_line_ohm 0]]
    set leads [lead_range $spec spec]
    set figures [dict get [corner_figures $spec $prepared 5 $values 135e9 $leads] fast_cold]
    set item [lsearch -inline -index 0 [dict get $prepared 0] fast_cold]
    lassign $item corner ce cb devices
    set net [candidate_network $spec $ce fast_cold 5 $values]
    set mus {}
    foreach case [lreverse [lead_cases $leads]] {
        lappend mus [dict get [::rumble::predict::evaluate [with_leads $net $leads {*}$case] $devices 135e9] cm mu_min]
    }
    expr {[dict get $figures mu_cm] == [tcl::mathfunc::min {*}$mus] && [llength [lsort -unique $mus]] > 1}
} -result 1

test stabilise-7.3 "no chosen row, or two, fails" -body {
    set rows [read_search [file join $folder search.csv]]
    set none [lmap row $rows {dict replace $row chosen 0}]
    set two [lmap row $rows {dict replace $row chosen 1}]
    list [catch {neighbour_rows $none} m1] $m1 [catch {neighbour_rows $two} m2] $m2
} -result {1 {the search table marks 0 chosen rows, not one} 1 {the search table marks 47 chosen rows, not one}}

# a case of predictor and ngspice figures
proc compared {leads gmax_p gmax_s mu_p mu_s} {
    list $leads [case_figures $gmax_p MAG $mu_p 1.1] [case_figures $gmax_s MAG $mu_s 1.1]
}

test stabilise-8.1 "a gap of 0.5 dB in one case holds, 0.5001 dB fails; the worst of each side is its own least" -body {
    set holds [compare_cases [list [compared {0 1} 7.4 7.9 1.06 1.07] [compared {5 0.5} 9.0 8.9 1.05 1.04]]]
    set fails [compare_cases [list [compared {5 0.5} 9.0 8.9 1.05 1.04] [compared {0 1} 7.4 7.9001 1.06 1.07]]]
    list [dict get $holds within] [dict get $holds gmax_db_pred] [dict get $holds gmax_db_sim] [dict get $holds mu_dm_sim] \
        [dict get $fails within] [dict get $fails gmax_db_largest_gap]
} -result {1 7.40 7.90 1.0400 0 0.50}

test stabilise-8.2 "a mu gap of 0.0301 in one case fails" -body {
    dict get [compare_cases [list [compared {0 1} 7.4 7.4 1.06 1.0299]]] within
} -result 0

test stabilise-9.1 "a paired bypass is twice the capacitor through half the resistor to the rail in dm, and absent in cm" -body {
    set pair [search_values $spec [dict create bypass_ff 500 bypass_ohm 10 bypass_to pair in_damp_ohm 0 in_damp_ff 0 \
        out_damp_ohm 750 out_damp_ff 1050 in_line_ohm 0 in_line_ff 0 out_line_ohm 0 out_line_ff 0]]
    set dm [split [string trim [half_units_text 1 145 $pair dm]] \n]
    set cm [split [string trim [half_units_text 1 145 $pair cm]] \n]
    list [llength $dm] [lindex $dm 1] [string match {xrbyp1 e1 nbyp1 0 rppd *} [lindex $dm 2]] \
        [string match {xcbyp1 nbyp1 rail cap_cmim w=25.7*} [lindex $dm 3]] [llength $cm] \
        [llength [lsearch -all -glob $cm {xcdout ndout 0 cap_cmim *}]] [lsearch -all -inline -glob $cm v*]
} -result {11 {xrb1 e1 rail 0 rppd w=4.0000e-6 l=1.9650e-6 b=0} 1 1 10 1 {{vlin pin bce dc 0} {vlout out pout dc 0}}}

test stabilise-9.2 "a bypass to ground without a resistor is the capacitor alone from emitter to rail, in both modes" -body {
    set ground [search_values $spec [dict create bypass_ff 500 bypass_ohm 0 bypass_to ground in_damp_ohm 0 in_damp_ff 0 \
        out_damp_ohm 0 out_damp_ff 0 in_line_ohm 0 in_line_ff 0 out_line_ohm 0 out_line_ff 0]]
    list [lindex [split [half_units_text 1 145 $ground cm] \n] 2] [llength [split [string trim [half_units_text 2 145 $ground dm]] \n]]
} -result {{xcbyp1 e1 rail cap_cmim w=18.205u l=18.205u} 12}

# rsil of 5 ohm: 6 x 4.5/5 = 5.4, so 5.5 um wide, (5 - 9/5.5) x 5.52/7 = 2.6525 um long
test stabilise-9.4 "in cm the shared tie branch is twice its resistor, drawn as two in series, and half its capacitor; dm has no tie branch" -body {
    set values [search_values $spec [dict create tie_ohm 5 tie_kind rsil tie_bypass_ff 400]]
    set cm [split [string trim [half_units_text 1 195 $values cm]] \n]
    set dm [split [string trim [half_units_text 1 195 $values dm]] \n]
    list [lsearch -all -inline -glob $cm {xrtie*}] [string match {xctie ntie2 0 cap_cmim w=11.495u *} [lindex $cm end]] \
        [llength [lsearch -all -glob $dm *tie*]]
} -result {{{xrtie1 ntie ntie1 0 rsil w=5.500u l=2.650u b=0} {xrtie2 ntie1 ntie2 0 rsil w=5.500u l=2.650u b=0}} 1 1}

# rsil of 100 ohm: (100 - 18) x 0.52/7 = 6.091 um at 0.5 um; rppd of 20 ohm: 6 x 35/20 = 10.5 um wide,
# (20 - 70/10.5) x 10.512/260 = 0.539 um long
test stabilise-9.5 "in-line elements: a resistor of its kind with its capacitor across, from pin to bce and from out to pout" -body {
    set values [search_values $spec [dict create in_line_ohm 100 in_line_ff 100 in_line_kind rsil out_line_ohm 20 out_line_ff 500]]
    set lines [split [string trim [half_units_text 1 195 $values dm]] \n]
    list [lsearch -all -inline -glob $lines {xl*}] [llength [lsearch -all -glob $lines {xcl*}]] [llength [lsearch -all -glob $lines {vl*}]]
} -result {{{xlin pin bce 0 rsil w=0.500u l=6.090u b=0} {xlout out pout 0 rppd w=10.500u l=0.540u b=0}} 2 0}

test stabilise-9.3 "the cell deck joins paired emitters across the halves through n times the emitter lead on each side, and half a alone takes twice the capacitor to its rail" -body {
    set pair [candidate_record $spec 2 [dict create bypass_ff 500 bypass_ohm 0 bypass_to pair in_damp_ohm 0 in_damp_ff 0 \
        out_damp_ohm 0 out_damp_ff 0 in_line_ohm 0 in_line_ff 0 out_line_ohm 0 out_line_ff 0 tie_bypass_ff 200 tie_ohm 0]]
    set both [split [string trim [::rumble::checks::cell_units_text 2 $pair]] \n]
    set one [split [string trim [::rumble::checks::cell_units_text 1 $pair a]] \n]
    list [llength $both] [lsearch -all -inline -glob $both xcbyp*] [lindex $one 1] [lindex $both end] [llength $one] \
        [lsearch -all -inline -glob $both lbyp*1*]
} -result {23 {{xcbyp1 nlea1 nleb1 cap_cmim w=18.205u l=18.205u} {xcbyp2 nlea2 nleb2 cap_cmim w=18.205u l=18.205u}} {xcbypa1 ea1 rail_a cap_cmim w=25.765u l=25.765u} {xtie ntie 0 cap_cmim w=11.495u l=11.495u} 7 {{lbyp_a1 ea1 nlea1 {2*le}} {lbyp_b1 eb1 nleb1 {2*le}}}}

test stabilise-10.1 "the committed check: predictor and ngspice half decks agree at every lead case within the tolerances" -body {
    set channel [open [file join $folder confirm.out] r]
    set text [read $channel]
    close $channel
    regexp -line {^within_tolerances = (\d)$} $text - within
    list [string match {# generated by bin/rumble-sizer stabilise confirm *} $text] $within
} -result {1 1}

set sizer [list [info nameofexecutable] [file join $root bin rumble-sizer]]

test stabilise-10.3 "the committed elements check: every new element agrees within the tolerances, and 20 ohm out of line drops 7.5468 mA x 20 ohm = 0.151 V at tt" -body {
    set text [::rumble::ngspice::read_file [file join $folder elements.out]]
    set values [::rumble::ngspice::read_values $text {within_tolerances ngspice_runs out_line_tt_out_drop_v tie_tt_out_drop_v} elements.out]
    list [string match {# generated by bin/rumble-sizer stabilise elements *} $text] [dict get $values within_tolerances] \
        [dict get $values ngspice_runs] [expr {abs([dict get $values out_line_tt_out_drop_v] - 0.150936) < 0.002}] \
        [dict get $values tie_tt_out_drop_v]
} -result {1 1 24 1 0.0000}

test stabilise-10.4 "the committed check of the chosen point at the spec's leads: predictor and ngspice agree within the tolerances" -body {
    set text [::rumble::ngspice::read_file [file join $folder confirm.out]]
    dict get [::rumble::ngspice::read_values $text {spec_range_within} confirm.out] spec_range_within
} -result 1

test stabilise-10.2 "a half deck that converges from neither guess fails naming both" -body {
    set rows [::rumble::char::read_ops_table [file join $root char cascode135.ops.csv]]
    set ce [::rumble::predict::unit_ys $rows tt ce]
    set cb [::rumble::predict::unit_ys $rows tt cb]
    set deck [write_lines [file join $scratch broken_half.sp] {{broken half deck} {.include half.inc} {.include units.inc} \
        {xq9 c b e s nomodel} {.control} {op} {.endc} {.end}}]
    list [catch {run_half $spec [record_values $spec $record] $ce $cb tt 5 195 {0 1 2 1} dm [file join $scratch broken_half] $deck} message] \
        [string match "the half deck in *broken_half did not converge cleanly from either guess\n*" $message] \
        [regexp -all -line {^from the (full|devices) guess: } $message]
} -result {1 1 2}

test stabilise-11.1 "a job without its output file, and a report of a folder with no results, fail naming what is missing" -body {
    set spec_path [file join $root specs cascode135.tcl]
    list [catch {exec {*}$sizer stabilise job $spec_path a4-budget-n5-mu1.05-s1 2>@1} m1] \
        [string match "rumble-sizer: stabilise job needs a spec file, a job name and an output file*" $m1] \
        [catch {exec {*}$sizer stabilise report $spec_path [file join $scratch nojobs] 2>@1} m2] \
        [string match "rumble-sizer: search result */nojobs/a4-spec-n5-mu0.95-s1.txt is missing*" $m2]
} -result {1 1 1 1}

test stabilise-11.2 "a record whose unit count is not the chosen row's fails before any run" -body {
    set rows [::rumble::char::read_ops_table [file join $root char cascode135.ops.csv]]
    confirm $spec [dict replace $record n_units_half 6] $rows {} [read_search [file join $folder search.csv]] \
        [file join $scratch confirm] {dm none cm none}
} -returnCodes error -result {the chosen search row has 5 units a half and the record 6}

cleanupTests
