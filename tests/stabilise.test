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

test stabilise-2.1 "the lead cases: cb base 0, 2 and 5 pH, each with an emitter return of 0.5 and 1 pH" -body {
    lead_cases
} -result {{0 0.5} {0 1} {2 0.5} {2 1} {5 0.5} {5 1}}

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

test stabilise-3.4 "no results fail" -body {
    pick_point {} 1.05
} -returnCodes error -result {pick_point: no results}

set values [dict create bypass_ff 220 bypass_ohm 0.0 bypass_to pair stab_ohm 1.0 tie_bypass_ff 250 ce_feed_ohm 1000 \
    in_damp_ohm 0.0 in_damp_ff 0.0 out_damp_ohm 750 out_damp_ff 1050]

test stabilise-4.1 "steps hold the ranges and skip absent elements: stab 1 ohm and feed 1000 ohm go one way only" -body {
    set found [::rumble::stabilise::neighbours $values 1.5]
    set stabs [lsort -real -unique [lmap v $found {dict get $v stab_ohm}]]
    set feeds [lsort -real -unique [lmap v $found {dict get $v ce_feed_ohm}]]
    list [llength $found] $stabs $feeds [lsort -unique [lmap v $found {dict get $v in_damp_ff}]] \
        [llength [lmap v $found {expr {[dict get $v bypass_to] eq "ground" ? 1 : [continue]}}]]
} -result {11 {1.0 1.5} {666.6666666666666 1000} 0.0 1}

test stabilise-5.1 "job names: 4 searches of attempt 1 and 20 of each other, each with its own seed" -body {
    set names [job_names]
    list [llength $names] [lindex $names 0] [llength [lsort -unique [lmap name $names {seed_of $name}]]] \
        [parse_job_name a3-n8-mu1.05]
} -result {44 a1-n14-mu0.95 44 {3 8 1.05}}

test stabilise-5.2 "a job name that is garbled, of an unknown attempt or of a count its attempt does not search fails" -body {
    list [catch {parse_job_name a3-n8} m1] $m1 [catch {parse_job_name a4-n8-mu1.05} m2] [catch {parse_job_name a1-n8-mu1.05} m3] $m3
} -result {1 {unknown search job a3-n8 (see rumble-sizer stabilise jobs)} 1 1 {unknown search job a1-n8-mu1.05 (see rumble-sizer stabilise jobs)}}

test stabilise-5.3 "a grid of 5 values an element: 5^5 x 2 places for attempt 1, 5^9 x 2 x 5 counts for attempt 3" -body {
    list [grid_candidates 1] [grid_candidates 3] [runs_per_candidate]
} -result {6250 19531250 36}

test stabilise-6.1 "a missing job result fails naming it" -body {
    read_job [file join $scratch none.txt]
} -returnCodes error -match glob -result {search result */none.txt is missing}

test stabilise-6.2 "a job result that is not a dict, or lacks a key, fails naming it" -body {
    write_lines [file join $scratch odd.txt] {{attempt 3 values}}
    write_lines [file join $scratch short.txt] {{attempt 3 values {} figures {mu_cm 1} score 1 n 8 target 1.05}}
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
} -result {44 5 1 1.05 {1.0 1.1}}

test stabilise-7.4 "the spec holds the chosen row's values, rounded within 2 %, and the record its unit count" -body {
    lassign [neighbour_rows [read_search [file join $folder search.csv]]] chosen
    set found [record_values $spec $record]
    set off {}
    dict for {key value} [row_values $chosen] {
        set held [dict get $found $key]
        if {$key eq "bypass_to" ? $held ne $value : abs($held - $value) > 0.02 * abs($value)} {
            lappend off "$key $held, not $value"
        }
    }
    list $off [dict get $record n_units_half]
} -result {{} 5}

test stabilise-7.2 "a search table without its chosen column or with a garbled place fails naming the line" -body {
    list [catch {read_search [search_with nocolumn chosen, picked,]} m1] [string match {*column chosen is missing} $m1] \
        [catch {read_search [search_with garbled ,pair, ,paired,]} m2] [string match {*line *: bypass_to paired is not ground or pair} $m2]
} -result {1 1 1 1}

test stabilise-7.3 "no chosen row, or two, fails" -body {
    set rows [read_search [file join $folder search.csv]]
    set none [lmap row $rows {dict replace $row chosen 0}]
    set two [lmap row $rows {dict replace $row chosen 1}]
    list [catch {neighbour_rows $none} m1] $m1 [catch {neighbour_rows $two} m2] $m2
} -result {1 {the search table marks 0 chosen rows, not one} 1 {the search table marks 44 chosen rows, not one}}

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

test stabilise-9.1 "a paired bypass is twice the capacitor through half the resistor in dm, and absent in cm" -body {
    set pair [search_values $spec [dict create bypass_ff 500 bypass_ohm 10 bypass_to pair in_damp_ohm 0 in_damp_ff 0 \
        out_damp_ohm 750 out_damp_ff 1050]]
    set dm [split [string trim [half_units_text 1 145 $pair dm]] \n]
    set cm [split [string trim [half_units_text 1 145 $pair cm]] \n]
    list [llength $dm] [lindex $dm 1] [string match {xrbyp1 e1 nbyp1 0 rppd *} [lindex $dm 2]] \
        [string match {xcbyp1 nbyp1 rail cap_cmim w=25.7*} [lindex $dm 3]] [llength $cm] \
        [llength [lsearch -all -glob $cm {xcdout ndout 0 cap_cmim *}]] [lsearch -all -inline -glob $cm v*]
} -result {11 {xrb1 e1 rail 0 rppd w=2.0000e-6 l=0.8500e-6 b=0} 1 1 10 1 {{vlin pin bce dc 0} {vlout out pout dc 0}}}

test stabilise-9.2 "a bypass to ground without a resistor is the capacitor alone from emitter to rail, in both modes" -body {
    set ground [search_values $spec [dict create bypass_ff 500 bypass_ohm 0 bypass_to ground in_damp_ohm 0 in_damp_ff 0 \
        out_damp_ohm 0 out_damp_ff 0]]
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

test stabilise-9.3 "the cell deck joins paired emitters across the halves, and half a alone takes twice the capacitor to its rail" -body {
    set pair [candidate_record $spec 2 [dict create bypass_ff 500 bypass_ohm 0 bypass_to pair in_damp_ohm 0 in_damp_ff 0 \
        out_damp_ohm 0 out_damp_ff 0]]
    set both [split [string trim [::rumble::checks::cell_units_text 2 $pair]] \n]
    set one [split [string trim [::rumble::checks::cell_units_text 1 $pair a]] \n]
    list [llength $both] [lsearch -all -inline -glob $both xcbyp*] [lindex $one 1] [lindex $both end] [llength $one]
} -result {19 {{xcbyp1 ea1 eb1 cap_cmim w=18.205u l=18.205u} {xcbyp2 ea2 eb2 cap_cmim w=18.205u l=18.205u}} {xcbypa1 ea1 rail_a cap_cmim w=25.765u l=25.765u} {xtie ntie 0 cap_cmim w=11.495u l=11.495u} 7}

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

test stabilise-10.2 "a half deck that converges from neither guess fails naming both" -body {
    set rows [::rumble::char::read_ops_table [file join $root char cascode135.ops.csv]]
    set ce [::rumble::predict::unit_ys $rows tt ce]
    set cb [::rumble::predict::unit_ys $rows tt cb]
    set deck [write_lines [file join $scratch broken_half.sp] {{broken half deck} {.include half.inc} {.include units.inc} \
        {xq9 c b e s nomodel} {.control} {op} {.endc} {.end}}]
    list [catch {run_half $spec [record_values $spec $record] $ce $cb tt 5 195 {0 1} dm [file join $scratch broken_half] $deck} message] \
        [string match "the half deck in *broken_half did not converge cleanly from either guess\n*" $message] \
        [regexp -all -line {^from the (full|devices) guess: } $message]
} -result {1 1 2}

test stabilise-11.1 "a job without its output file, and a report of a folder with no results, fail naming what is missing" -body {
    set spec_path [file join $root specs cascode135.tcl]
    list [catch {exec {*}$sizer stabilise job $spec_path a3-n5-mu1.05 2>@1} m1] \
        [string match "rumble-sizer: stabilise job needs a spec file, a job name and an output file*" $m1] \
        [catch {exec {*}$sizer stabilise report $spec_path [file join $scratch nojobs] 2>@1} m2] \
        [string match "rumble-sizer: search result */nojobs/a1-n14-mu0.95.txt is missing*" $m2]
} -result {1 1 1 1}

test stabilise-11.2 "a record whose unit count is not the chosen row's fails before any run" -body {
    set rows [::rumble::char::read_ops_table [file join $root char cascode135.ops.csv]]
    confirm $spec [dict replace $record n_units_half 6] $rows [read_search [file join $folder search.csv]] \
        [file join $scratch confirm] {dm none cm none}
} -returnCodes error -result {the chosen search row has 5 units a half and the record 6}

cleanupTests
