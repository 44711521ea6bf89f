package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::size::*

set root [file dirname [file dirname [file normalize [info script]]]]
set spec_path [file join $root specs cascode135.tcl]
set table [file join $root char npn13G2.csv]
set record_path [file join $root cells cascode135.size.tcl]
set bias_path [file join $root char cascode135.cb_bias.csv]
set scratch [makeDirectory size_scratch]
set sizer [list [info nameofexecutable] [file join $root bin rumble-sizer]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# class A: 1.8 V peak to peak and 14.02 mA peak to peak
test size-1.1 "class-A power of eq. 1.2: 1.8 V times 14.02 mA over 8 is 3.1545 mW" -body {
    near [class_a_pout_w 3.4 1.6 14.02e-3 0] 3.1545e-3 1e-7
} -result ok

test size-1.2 "optimum load of eq. 1.6: 1.8 V over 14.02 mA is 128.39 ohm" -body {
    near [class_a_ropt_ohm 3.4 1.6 14.02e-3 0] 128.388 0.001
} -result ok

test size-1.3 "half load for 0.9 V peak and 3.1548 mW: 0.81 over 6.3096 mW is 128.38 ohm" -body {
    near [ropt_half_ohm 0.9 3.1548e-3] 128.376 0.001
} -result ok

test size-1.4 "8 dBm is 6.3096 mW" -body {
    near [dbm_to_w 8] 6.3096e-3 1e-7
} -result ok

test size-1.5 "no current swing fails" -body {
    class_a_ropt_ohm 3.4 1.6 5e-3 5e-3
} -returnCodes error -match glob -result {*imax 5e-3 A is not above imin*}

test size-2.1 "the count takes the mismatch term when it is the greatest" -body {
    unit_count 7.0106e-3 1.5094e-3 14.0213e-3 14
} -result {n 14 n_power 5 n_peak 5 n_mismatch 14}

test size-2.2 "the count takes the power term when it is the greatest" -body {
    dict get [unit_count 9.0e-3 1.5e-3 9.0e-3 2] n
} -result 6

test size-2.3 "the count takes the peak term when it is the greatest" -body {
    dict get [unit_count 3.0e-3 1.5e-3 20.0e-3 2] n
} -result 7

test size-2.4 "12.0 mA peak is 4 units at 3.0 mA each, 12.001 mA is 5" -body {
    list [dict get [unit_count 1e-3 1e-3 12.0e-3 1] n_peak] [dict get [unit_count 1e-3 1e-3 12.001e-3 1] n_peak]
} -result {4 5}

test size-2.5 "a quotient that lands on a whole number is not rounded up" -body {
    list [dict get [unit_count 6.0e-3 1.5e-3 1e-3 1] n_power] [dict get [unit_count 1.1e-3 0.1e-3 1e-3 1] n_power]
} -result {4 11}

test size-2.6 "a unit current of 0 fails" -body {
    unit_count 7e-3 0 14e-3 4
} -returnCodes error -match glob -result {unit_count: 0 is not a positive number}

test size-3.1 "Vt at 27 C is 25.865 mV" -body {
    near [thermal_voltage_v 27] 0.025865 1e-6
} -result ok

# f = (28.5 + 16.687)/(28.5 + 16.687 + Rb) at 1.55 mA, sigma = 14.142 f / 2
test size-3.2 "4 units at 1.55 mA: 7.071, 4.250, 3.038 and 2.201 % for 0, 30, 60 and 100 ohm" -body {
    set result {}
    foreach rb {0 30 60 100} expected {7.0711 4.2497 3.0376 2.2008} {
        lappend result [near [mismatch_sigma_pct 4 1.55e-3 $rb 27] $expected 0.0005]
    }
    set result
} -result {ok ok ok ok}

test size-3.3 "the plan's check values 7.07, 4.23, 3.04 and 2.22 % hold within 0.03 points" -body {
    set result {}
    foreach rb {0 30 60 100} quoted {7.07 4.23 3.04 2.22} {
        lappend result [near [mismatch_sigma_pct 4 1.55e-3 $rb 27] $quoted 0.03]
    }
    set result
} -result {ok ok ok ok}

test size-3.4 "1.2 % at 1.5094 mA and 100 ohm needs 14 units: 13 give 1.229 %, 14 give 1.184 %" -body {
    list [units_for_sigma 1.2 1.5094e-3 100 27] [format %.3f [mismatch_sigma_pct 13 1.5094e-3 100 27]] \
        [format %.3f [mismatch_sigma_pct 14 1.5094e-3 100 27]]
} -result {14 1.229 1.184}

test size-3.5 "a sigma target of 0 fails" -body {
    units_for_sigma 0 1.5e-3 100 27
} -returnCodes error -match glob -result {units_for_sigma: 0 is not a positive number}

test size-4.1 "the band from 1 to 200 GHz at 40 a decade holds both ends and 94 points" -body {
    set band [band_hz 1e9 200e9 40]
    list [llength $band] [lindex $band 0] [lindex $band end] [near [lindex $band 40] 10e9 1]
} -result {94 1e9 200e9 ok}

test size-4.2 "Cbe 160 fF allows 3.958 pH over 1-200 GHz, at 200 GHz" -body {
    lassign [cb_lead_max_h 160e-15 [band_hz 1e9 200e9 40]] lead f
    list [near $lead 3.9579e-12 1e-16] $f
} -result {ok 200e9}

test size-4.3 "the least lead is found with the frequencies in either order" -body {
    list [lindex [cb_lead_max_h 160e-15 {200e9 1e9 135e9}] 1] [lindex [cb_lead_max_h 160e-15 {1e9 135e9 200e9}] 1]
} -result {200e9 200e9}

test size-4.4 "at 135 GHz alone the bound is 8.687 pH" -body {
    near [lindex [cb_lead_max_h 160e-15 {135e9}] 0] 8.6867e-12 1e-16
} -result ok

test size-4.5 "6 pH with 160 fF turns eq. 4.3 negative from 162.4 GHz" -body {
    list [near [cb_negative_onset_hz 160e-15 6e-12] 162.437e9 1e6] \
        [expr {[cb_emitter_re_ohm 0.26 160e-15 6e-12 160e9] > 0}] \
        [expr {[cb_emitter_re_ohm 0.26 160e-15 6e-12 165e9] < 0}]
} -result {ok 1 1}

test size-4.6 "eq. 4.2 with 0.26 S, 55 fF and 100 fF at 135 GHz is -65.70 ohm" -body {
    near [cb_base_re_ohm 0.26 55e-15 100e-15 135e9] -65.703 0.001
} -result ok

test size-4.7 "6.4 pH resonates at 334.0 GHz, where 10.735 ohm cancels eq. 4.2" -body {
    list [near [cb_loop_resonance_hz 55e-15 100e-15 6.4e-12] 333.976e9 1e6] \
        [near [cb_series_ohm 0.26 55e-15 100e-15 6.4e-12] 10.7355 0.0001]
} -result {ok ok}

test size-4.8 "a lead bound over no frequency fails" -body {
    cb_lead_max_h 160e-15 {}
} -returnCodes error -result {cb_lead_max_h: no frequency}

# a unit at fT 333.5 GHz, fmax 443.2 GHz and Cbc 1.82 fF
test size-5.1 "eq. 4.5 gives the unit 37.12 ohm of base resistance" -body {
    near [rb_from_fmax_ohm 333.5e9 443.2e9 1.82e-15] 37.118 0.001
} -result ok

test size-5.2 "20 ohm more in the base costs 10 log(57.12/37.12) = 1.872 dB" -body {
    set fmax [fmax_added_hz 333.5e9 443.2e9 1.82e-15 333.5e9 20 0]
    near [gain_penalty_db 443.2e9 $fmax] 1.8719 0.0001
} -result ok

test size-5.3 "100 ohm in the emitter adds 182 fs to the delay of eq. 4.4: fT 241.43 GHz, 1.403 dB" -body {
    set ft [ft_added_hz 333.5e9 1.82e-15 0 100 0 0]
    list [near $ft 241.427e9 1e6] [near [gain_penalty_db 443.2e9 [fmax_added_hz 333.5e9 443.2e9 1.82e-15 $ft 0 0]] 1.4031 0.0001]
} -result {ok ok}

test size-5.4 "added Cbc of 1 fF at 150 ohm of series resistance adds 150 fs" -body {
    set tau [expr {1.0 / (2 * 3.141592653589793 * [ft_added_hz 333.5e9 1.82e-15 150 0 0 1e-15])}]
    near $tau [expr {1.0 / (2 * 3.141592653589793 * 333.5e9) + 150e-15}] 1e-19
} -result ok

test size-5.5 "1 pH of emitter lead at 0.45 S and 135 GHz costs 0.591 dB" -body {
    near [emitter_lead_penalty_db 0.45 1e-12 135e9] 0.5907 0.0001
} -result ok

test size-5.6 "no added parasitic costs nothing" -body {
    near [gain_penalty_db 443.2e9 [fmax_added_hz 333.5e9 443.2e9 1.82e-15 333.5e9 0 0]] 0 1e-12
} -result ok

test size-6.1 "a chain of 1 stage at L = 0.38 and Pout/PDC = 0.2 gives 0.076" -body {
    near [chain_efficiency 1 0.38 0.2 1.0] 0.076 1e-12
} -result ok

test size-6.2 "a chain of 5 stages gives 0.19 x 32/31 x 0.2 = 0.039226" -body {
    near [chain_efficiency 5 0.38 0.2 1.0] 0.0392258 1e-7
} -result ok

test size-7.1 "vcc 2.25 V over 0.9666 + 0.1509 + 0.3 V leaves 0.8325 V" -body {
    set headroom [headroom_v 2.25 0.9666 0.1509 0.3]
    list [near $headroom 0.8325 1e-9] [headroom_ok $headroom]
} -result {ok 1}

test size-7.2 "0.15 V of headroom passes and 0.1499 V fails" -body {
    list [headroom_ok [headroom_v 1.5675 0.9666 0.1509 0.3]] [headroom_ok [headroom_v 1.5674 0.9666 0.1509 0.3]]
} -result {1 0}

test size-7.3 "vdd 1.08 V cannot feed the same stack" -body {
    set headroom [headroom_v 1.08 0.9666 0.1509 0.3]
    list [near $headroom -0.3375 1e-9] [headroom_ok $headroom]
} -result {ok 0}

test size-8.1 "a tie bypass of 15 ohm at 25 GHz is 424.4 fF; a 100 ohm ballast's corner at 2.5 GHz needs 636.6 fF" -body {
    list [near [tie_bypass_f 15 25e9] 424.413e-15 1e-17] [near [ballast_bypass_f 100 25e9] 636.620e-15 1e-17]
} -result {ok ok}

test size-9.1 "interpolation is linear in ln(x)" -body {
    near [interpolate_ln 2.0 {1.0 4.0} {10.0 20.0}] 15.0 1e-12
} -result ok

test size-9.2 "a current outside the sweep fails" -body {
    interpolate_ln 5.0 {1.0 4.0} {10.0 20.0}
} -returnCodes error -result {interpolate_ln: 5.0 lies outside 1.0 to 4.0}

test size-9.3 "points that do not rise fail" -body {
    interpolate_ln 2.0 {4.0 1.0} {10.0 20.0}
} -returnCodes error -match glob -result {*points do not rise*}

test size-9.4 "a sweep the table does not hold fails" -body {
    sweep_of [::rumble::char::read_table $table] hbt_bcs -40 1
} -returnCodes error -result {the table holds 0 rows for hbt_bcs at -40 C with nx 1, not a sweep}

test size-9.5 "a sweep comes back in rising current whatever the row order" -body {
    set rows [lreverse [::rumble::char::read_table $table]]
    set sweep [sweep_of $rows hbt_typ 27 1]
    list [llength $sweep] [dict get [lindex $sweep 0] ic_ma] [expr {[dict get [lindex $sweep 1] ic_ma] > [dict get [lindex $sweep 0] ic_ma]}]
} -result {25 0.099878 1}

test size-10.1 "the record of the committed spec: 5 units at 0.6 of the peak-fmax current, held to 1.2 % by a 195 ohm ballast" -body {
    set record [record [::rumble::spec::read_spec $spec_path] [::rumble::char::read_table $table]]
    list [dict get $record n_units_half] [dict get $record n_mismatch] [format %.4f [dict get $record iunit_ma]] \
        [format %.2f [dict get $record ropt_half_ohm]] [format %.3f [dict get $record sigma_pct]]
} -result {5 5 1.5094 128.38 1.199}

test size-10.2 "a cold supply just past the headroom fails the record" -body {
    set spec [::rumble::spec::read_spec $spec_path]
    set rows [::rumble::char::read_table $table]
    set record [record $spec $rows]
    set stack [expr {[dict get $record headroom_vbe_v] + [dict get $record ballast_drop_v] + 0.3}]
    dict set spec vcc_min_v [expr {$stack + 0.1501}]
    set passed [dict get [record $spec $rows] n_units_half]
    dict set spec vcc_min_v [expr {$stack + 0.1499}]
    list $passed [catch {record $spec $rows} message] [string match {*headroom at hbt_wcs and -40 C, under 0.15 V} $message]
} -result {5 1 1}

test size-10.3 "a unit current past 3.0 mA at the top of the swing fails the record" -body {
    set spec [::rumble::spec::read_spec $spec_path]
    dict set spec jc_fraction 1
    dict set spec sigma_design_pct 5
    record $spec [::rumble::char::read_table $table]
} -returnCodes error -match glob -result {*mA a unit at the top of the swing is past 3.0 mA with * units a half}

test size-10.4 "a current density outside the model's range fails the record" -body {
    set spec [::rumble::spec::read_spec $spec_path]
    dict set spec size_corner hbt_wcs
    dict set spec jc_fraction 1
    record $spec [::rumble::char::read_table $table]
} -returnCodes error -match glob -result {the unit at * mA (hbt_wcs, 27 C) has vbe 0.9654 V, outside the model's stated range}

test size-10.5 "a record without a key cannot be written" -body {
    format_record {n_units_half 14} test
} -returnCodes error -result {format_record: the record has no n_power}

test size-11.1 "rumble-sizer size writes the committed record" -body {
    set out [file join $scratch record.tcl]
    exec {*}$sizer size $spec_path $table $out
    set channel [open $out r]
    set written [read $channel]
    close $channel
    set channel [open $record_path r]
    set committed [read $channel]
    close $channel
    expr {$written eq $committed ? "same" : "differs"}
} -result same

test size-11.2 "a missing characterisation table fails and leaves no record" -body {
    set out [file join $scratch none.tcl]
    list [catch {exec {*}$sizer size $spec_path [file join $scratch missing.csv] $out 2>@1} message] \
        [string match "*characterisation table *missing.csv is missing*" $message] [file exists $out] [file exists $out.partial]
} -result {1 1 0 0}

test size-11.3 "a garbled spec fails and leaves no record" -body {
    set bad [write_lines [file join $scratch bad_spec.tcl] {{set f0_ghz 135} {puts oops}}]
    set out [file join $scratch bad.tcl]
    list [catch {exec {*}$sizer size $bad $table $out 2>@1} message] [string match {*line 2: invalid command name "puts"*} $message] \
        [file exists $out] [file exists $out.partial]
} -result {1 1 0 0}

test size-11.4 "a record that fails its checks leaves no file" -body {
    set lines {}
    foreach line [split [string trim [::rumble::ngspice::read_file $spec_path]] \n] {
        lappend lines [expr {[string match {set vcc_min_v *} $line] ? {set vcc_min_v 1.2} : $line}]
    }
    set low [write_lines [file join $scratch low_vcc.tcl] $lines]
    set out [file join $scratch low.tcl]
    list [catch {exec {*}$sizer size $low $table $out $bias_path 2>@1} message] [string match {*under 0.15 V*} $message] [file exists $out]
} -result {1 1 0}

test size-11.5 "the committed record reads back with bypass_to a place, kinds, the clamp's points and every other key a number" -body {
    set record [::rumble::checks::read_record $record_path]
    list [dict size $record] [dict get $record bypass_to] [dict get $record stab_kind] [dict get $record cb_clamped_at]
} -result {84 pair rsil slow_hot/-40,slow_hot/27}

test size-11.6 "a spec without its cb bias table fails naming the table and leaves no record" -body {
    set other [file join $scratch other.tcl]
    file copy -force $spec_path $other
    set out [file join $scratch other_record.tcl]
    list [catch {exec {*}$sizer size $other $table $out 2>@1} message] \
        [string match "*cb bias table *other.cb_bias.csv is missing*" $message] [file exists $out]
} -result {1 1 0}

# the cb base law: tt and slow_hot at 27 C from the committed bias table, vr 0.05 V
test size-12.1 "the law at tt: 0.9019 + 0.2947 + 0.8980 + 0.05 = 2.1446 V; the ce sits at Vbc -0.05 V" -body {
    set point [cb_bias_point 2.5 0.9019 0.8980 0.2947 0.05 0.9 0]
    list [near [dict get $point law_v] 2.1446 1e-9] [near [dict get $point vcb_v] 2.1446 1e-9] [dict get $point clamped] \
        [near [dict get $point vbc_ce_v] -0.05 1e-9] [near [dict get $point vce_ce_v] 0.9519 1e-9]
} -result {ok ok 0 ok ok}

test size-12.2 "at tt the cb's emitter sits at 2.1446 - 0.8980 = 1.2466 V: Vce 1.2534 V, and 0.3534 V at the trough of 0.9 V, under 0.4 V" -body {
    set point [cb_bias_point 2.5 0.9019 0.8980 0.2947 0.05 0.9 0]
    list [near [dict get $point vce_cb_v] 1.2534 1e-9] [near [dict get $point trough_v] 0.3534 1e-9] [dict get $point short]
} -result {ok ok 1}

test size-12.3 "slow_hot at -40 C asks 0.9714 + 0.3197 + 0.9674 + 0.05 = 2.3085 V, clamped to 2.25 - 0.15 = 2.10 V, leaving the ce at Vbc +0.1585 V" -body {
    set point [cb_bias_point 2.25 0.9714 0.9674 0.3197 0.05 0.9 0]
    list [near [dict get $point law_v] 2.3085 1e-9] [near [dict get $point vcb_v] 2.10 1e-9] [dict get $point clamped] \
        [near [dict get $point vbc_ce_v] 0.1585 1e-9]
} -result {ok ok 1 ok}

test size-12.4 "slow_hot at 125 C: 0.8478 + 0.3194 + 0.8461 + 0.05 = 2.0633 V, under the clamp" -body {
    set point [cb_bias_point 2.25 0.8478 0.8461 0.3194 0.05 0.9 0]
    list [near [dict get $point vcb_v] 2.0633 1e-9] [dict get $point clamped] [near [dict get $point trough_v] 0.1328 1e-9]
} -result {ok 0 ok}

test size-12.5 "a law of 2.1000 V at vcc 2.25 V is not clamped, 2.1001 V is" -body {
    list [cb_base_v 2.1 2.25] [cb_base_v 2.1001 2.25]
} -result {{2.1 0} {2.1 1}}

test size-12.6 "a reverse bias just under 0 fails, 0 passes" -body {
    list [catch {cb_base_law_v 0.9 0.3 0.9 -0.001} message] $message [near [cb_base_law_v 0.9 0.3 0.9 0] 2.1 1e-12]
} -result {1 {cb_base_law_v: the reverse bias Vr -0.001 V is not a number at or above 0} ok}

test size-12.7 "a trough of 0.3999 V is under the model's 0.4 V, 0.4001 V is not" -body {
    lmap vcc {2.4999 2.5001} {dict get [cb_bias_point $vcc 0.9 0.9 0.3 0.0 0.9 0] short}
} -result {1 0}

test size-12.8 "an output resistor's drop of 7.5468 mA x 20 ohm = 0.1509 V moves the cb's Vce and trough down by as much and leaves the ce alone" -body {
    set without [cb_bias_point 2.5 0.9019 0.8980 0.2947 0.05 0.9 0]
    set with [cb_bias_point 2.5 0.9019 0.8980 0.2947 0.05 0.9 [expr {7.5468e-3 * 20}]]
    list [near [expr {[dict get $without vce_cb_v] - [dict get $with vce_cb_v]}] 0.150936 1e-9] \
        [near [expr {[dict get $without trough_v] - [dict get $with trough_v]}] 0.150936 1e-9] \
        [expr {[dict get $with vbc_ce_v] == [dict get $without vbc_ce_v]}]
} -result {ok ok 1}

test size-12.9 "the ops deck's output drop is the half's current through the output resistor at the corner: 20 ohm rppd at slow_hot" -body {
    set kit [::rumble::kit::load]
    set record [::rumble::checks::read_record $record_path]
    dict set record out_line_ohm 20
    set bias [ops_bias $kit [::rumble::spec::read_spec $spec_path] $record slow_hot 125]
    set r [::rumble::kit::corner_ohm $kit rppd 20 res_wcs 125]
    list [near [dict get $bias vout_drop] [expr {7.5468e-3 * $r}] 1e-12] [near $r 20.9 0.5] [dict get $bias vclamp] [dict get $bias vr]
} -result {ok ok 2.1 0.05}

# a bias row of fifteen measured points, each with its own vcc, the deck's cb base at the law
proc bias_rows {{skip {}} {offset 0.0}} {
    set rows {}
    foreach point [bias_points] {
        lassign $point corner temp_c
        if {$point eq $skip} {
            continue
        }
        set vbe [expr {0.9 - 0.001 * $temp_c}]
        set vcc [dict get [::rumble::char::cell_corner $corner] vcc_v]
        set law [expr {2 * $vbe + 0.3 + 0.05}]
        set vcb [expr {min($law, $vcc - 0.15) + $offset}]
        lappend rows [dict create corner $corner temp_c $temp_c vcc_v $vcc vbe_ce_v $vbe vbe_cb_v $vbe drop_v 0.3 out_drop_v 0 vcb_v $vcb]
    }
    return $rows
}

test size-12.10 "the bias table holds fifteen points; at slow_hot and -40 C the law 2.29 V is clamped at 2.10 V" -body {
    set table [bias_table [bias_rows] 0.05 0.9]
    set cold [lindex $table [lsearch -exact [bias_points] {slow_hot -40}]]
    list [llength $table] [dict get $cold clamped] [near [dict get $cold vcb_v] 2.1 1e-9]
} -result {15 1 ok}

test size-12.11 "a bias table without tt at 27 C fails naming the point" -body {
    bias_table [bias_rows {tt 27}] 0.05 0.9
} -returnCodes error -result {the cb bias table holds 0 rows for tt at 27 C, not 1}

test size-12.12 "a deck whose cb base is 0.2 mV off the law fails" -body {
    bias_table [bias_rows {} 0.0002] 0.05 0.9
} -returnCodes error -match glob -result {the cb bias table gives the cb base * V at tt and -40 C, not the law's * V}

# the least trough is slow_hot at 27 C: a Vbe of 0.873 V asks 2.096 V, under the clamp, so the trough is
# 2.25 - (2.096 - 0.873) - 0.9 = 0.127 V against 0.19 V at -40 C, where the clamp holds 2.10 V
test size-12.13 "the least trough and its point, with the points in either order; where the clamp acts and the trough falls short" -body {
    set table [bias_table [bias_rows] 0.05 0.9]
    set forward [bias_summary $table]
    set backward [bias_summary [lreverse $table]]
    list [dict get $forward cb_trough_least_at] [dict get $backward cb_trough_least_at] \
        [near [dict get $forward cb_trough_least_v] [dict get $backward cb_trough_least_v] 0] \
        [dict get $forward cb_clamped_at] [dict get $forward cb_trough_short_points]
} -result {slow_hot/27 slow_hot/27 ok slow_hot/-40 9}

test size-12.14 "a summary of no point fails" -body {
    bias_summary {}
} -returnCodes error -result {bias_summary: no point}

test size-12.15 "a garbled cb bias table fails naming its line and column" -body {
    set lines [split [string trim [::rumble::ngspice::read_file $bias_path]] \n]
    set fields [split [lindex $lines 2] ,]
    set path [write_lines [file join $scratch garbled_bias.csv] [lreplace $lines 2 2 [join [lreplace $fields 4 4 x] ,]]]
    ::rumble::char::read_bias_table $path
} -returnCodes error -match glob -result {*garbled_bias.csv line 3: vbe_ce_v = x is not a number}

test size-12.16 "the committed record: the law's terms at tt, 2.1444 V, and the points where the clamp acts and the trough falls short" -body {
    set record [::rumble::checks::read_record $record_path]
    list [dict get $record cb_vr_v] [dict get $record cb_base_tt_v] [dict get $record cb_vbc_ce_tt_v] \
        [dict get $record cb_clamped_points] [dict get $record cb_trough_least_at] [dict get $record cb_trough_short_points]
} -result {0.050 2.1444 -0.0500 2 slow_hot/125 10}

# the table, not the law, is held: Vbc of every ce row of the committed ops table
test size-12.17 "the ce's Vbc in the committed ops table is at or under -Vr + 5 mV at every corner" -body {
    set rows [::rumble::char::read_ops_table [file join $root char cascode135.ops.csv]]
    set vr [dict get [::rumble::spec::read_spec $spec_path] cb_vr_v]
    set over {}
    foreach corner [dict keys $::rumble::char::cell_corners] {
        set ce [::rumble::predict::unit_ys $rows $corner ce]
        set vbc [expr {[dict get $ce vbe_v] - [dict get $ce vce_v]}]
        if {$vbc > -$vr + 0.005} {
            lappend over "$corner $vbc"
        }
    }
    set over
} -result {}

# a one-unit reference at the core's density draws 1/5 of the half's base current, so 5 x 1000 ohm drops the same
test size-13.1 "the ce feed's replica for a one-unit reference branch is n times the feed, and a unit count under 1 fails" -body {
    list [ce_feed_replica_ohm 5 1000] [ce_feed_replica_ohm 6 150.5] [catch {ce_feed_replica_ohm 0 1000} m] $m
} -result {5000.0 903.0 1 {unit count 0 is not a whole number of at least 1}}

cleanupTests
