package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::char::*
namespace import ::math::complexnumbers::complex ::math::complexnumbers::mod

set root [file dirname [file dirname [file normalize [info script]]]]
set table [file join $root char npn13G2.csv]

# h21 = beta/(1 + j f/fbeta) with beta 650 and fT 350 GHz
proc single_pole_h21 {f_ghz} {
    set beta 650.0
    set fbeta [expr {350.0 / $beta}]
    return [mod [::math::complexnumbers::/ [complex $beta 0] [complex 1 [expr {$f_ghz / $fbeta}]]]]
}

proc dec_grid_ghz {per_decade first last} {
    set freqs {}
    set steps [expr {round($per_decade * log10(double($last) / $first))}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend freqs [expr {$first * pow(10.0, double($k) / $per_decade)}]
    }
    return $freqs
}

test char-1.1 "extrapolation from 40 GHz of a single pole gives fT 350 GHz within 1 %" -body {
    within_pct [extrapolated_ghz 40 [single_pole_h21 40]] 350 1
} -result 1

test char-1.2 "unity crossing of the same pole on a 40 a decade grid gives 350 GHz within 1 %" -body {
    set freqs [dec_grid_ghz 40 1 1000]
    set gains [lmap f $freqs {single_pole_h21 $f}]
    within_pct [unity_crossing_ghz $freqs $gains] 350 1
} -result 1

test char-1.3 "a gain that stays above 1 has no crossing and fails" -body {
    unity_crossing_ghz {1 10 100} {30 3 1.2}
} -returnCodes error -match glob -result {*does not fall through 1 between 1 and 100 GHz*}

test char-1.4 "a gain that jumps from above 1 to below 0 is undecided and fails" -body {
    unity_crossing_ghz {1 10 100} {30 3 -0.5}
} -returnCodes error -match glob -result {*not positive, so the crossing is undecided*}

test char-1.5 "a zero gain cannot be extrapolated" -body {
    extrapolated_ghz 40 0
} -returnCodes error -match glob -result {*gain 0 at 40 GHz is not a positive number*}

test char-1.6 "a gain that is not a number cannot be extrapolated" -body {
    extrapolated_ghz 40 8.2x
} -returnCodes error -match glob -result {*gain 8.2x at 40 GHz*}

test char-2.1 "peak pick, rising pair" -body {
    peak_index {300.5 350.2}
} -result 1

test char-2.2 "peak pick, falling pair" -body {
    peak_index {350.2 300.5}
} -result 0

test char-2.3 "peak pick inside a sweep" -body {
    peak_index {98.5 327.6 348.1 340.0}
} -result 2

test char-2.4 "peak pick of nothing fails" -body {
    peak_index {}
} -returnCodes error -result {peak_index: no values}

test char-2.5 "peak pick fails on a value that is not a number" -body {
    peak_index {300 n/a 310}
} -returnCodes error -match glob -result {*n/a at 1 is not a number*}

test char-3.1 "2.999 mA a unit is inside the model's range" -body {
    in_model_range 2.999 1 0.9
} -result 1

test char-3.2 "3.0 mA a unit is outside it" -body {
    in_model_range 3.0 1 0.9
} -result 0

test char-3.3 "the limit is a unit's current: 11.99 mA in nx 4 is inside, 12 mA outside" -body {
    list [in_model_range 11.99 4 0.9] [in_model_range 12.0 4 0.9]
} -result {1 0}

test char-3.4 "vbe 0.65 V is inside, 0.6499 V outside" -body {
    list [in_model_range 1.0 1 0.65] [in_model_range 1.0 1 0.6499]
} -result {1 0}

test char-3.5 "vbe 0.96 V is inside, 0.9601 V outside" -body {
    list [in_model_range 1.0 1 0.96] [in_model_range 1.0 1 0.9601]
} -result {1 0}

test char-4.1 "10 % agreement: 110 against 100 is inside, 110.01 outside" -body {
    list [within_pct 110 100 10] [within_pct 110.01 100 10]
} -result {1 0}

test char-4.2 "10 % agreement: 90 against 100 is inside, 89.99 outside" -body {
    list [within_pct 90 100 10] [within_pct 89.99 100 10]
} -result {1 0}

test char-5.1 "Mason's U of a unilateral y: |y21|^2/(4 g11 g22)" -body {
    # 40 mS, 2 mS and 1 mS give 0.0016/(4 * 0.002 * 0.001) = 200
    set u [mason_u [complex 0.002 0.01] [complex 0 0] [complex 0.04 -0.01] [complex 0.001 0.003]]
    expr {abs($u - (0.04**2 + 0.01**2) / (4 * 0.002 * 0.001)) < 1e-9}
} -result 1

test char-5.2 "U with unbounded gain fails" -body {
    mason_u [complex 0.001 0] [complex 0.001 0] [complex 0.001 0] [complex 0.001 0]
} -returnCodes error -match glob -result {*U is unbounded*}

test char-5.3 "Mason's U is the same with y12 and y21 swapped" -body {
    set a [mason_u [complex 0.002 0.01] [complex -0.0001 -0.001] [complex 0.04 -0.01] [complex 0.001 0.003]]
    set b [mason_u [complex 0.002 0.01] [complex 0.04 -0.01] [complex -0.0001 -0.001] [complex 0.001 0.003]]
    expr {abs($a - $b) < 1e-9 * $a}
} -result 1

test char-5.4 "h21 without feed-through equals h21 when y12 is zero" -body {
    set y11 [complex 0.002 0.01]
    set y21 [complex 0.04 -0.01]
    expr {abs([mod [h21_without_feed $y11 [complex 0 0] $y21]] - [mod [h21 $y11 $y21]]) < 1e-12}
} -result 1

test char-5.5 "h21 without feed-through by hand: (y21 - y12)/(y11 + y12)" -body {
    # (0.04 + 0.001j)/(0.002 + 0.01j - 0.001j) = (0.04 + 0.001j)/(0.002 + 0.009j)
    set h [h21_without_feed [complex 0.002 0.01] [complex 0 -0.001] [complex 0.04 0]]
    set expected [::math::complexnumbers::/ [complex 0.04 0.001] [complex 0.002 0.009]]
    expr {abs([mod [::math::complexnumbers::- $h $expected]]) < 1e-12}
} -result 1

test char-5.6 "sweep gains take a wrdata row in Hz and give GHz" -body {
    set gains [sweep_gains {{4e10 0.002 0.01 0 0 0.04 -0.01 0.001 0.003}}]
    list [lindex $gains 0 0] [expr {abs([lindex $gains 0 1] - [lindex $gains 0 2]) < 1e-12}]
} -result {40.0 1}

test char-6.1 "25 currents from 0.1 to 4 mA" -body {
    set targets [ic_targets_ma]
    list [llength $targets] [lindex $targets 0] [lindex $targets end]
} -result {25 0.1 4}

test char-6.2 "300 points: 6 sweeps of nx 1 and 6 of nx 4, 25 points each" -body {
    llength [points]
} -result 300

test char-6.3 "a point name reads back" -body {
    dict get [parse_point_name hbt_typ_m40c_nx4_p24] temp_c
} -result -40

test char-6.4 "a garbled point name fails naming it" -body {
    parse_point_name hbt_typ_27_nx1
} -returnCodes error -match glob -result {hbt_typ_27_nx1 is not a characterisation point*}

test char-6.5 "a point past the last current fails" -body {
    parse_point_name hbt_typ_27c_nx1_p25
} -returnCodes error -match glob -result {*index 25 is past the last of 25 currents*}

test char-6.6 "a sweep that is not in the plan fails" -body {
    parse_point_name hbt_wcs_125c_nx1_p00
} -returnCodes error -match glob -result {*hbt_wcs at 125 C with nx 1 is not one of the sweeps*}

test char-6.7 "the include sets corner, temperature and bias" -body {
    include_text hbt_wcs 27 4 0.008 1.2
} -result ".lib cornerHBT.lib hbt_wcs\n.temp 27\n.param nx=4 ie=0.008 vce=1.2\n"

test char-7.1 "the committed table names its generator and holds every point" -body {
    llength [read_table $table]
} -result 300

test char-7.2 "every Jc is Ic over nx times 0.063 um2" -body {
    set bad {}
    foreach row [read_table $table] {
        set jc [expr {[dict get $row ic_ma] / ([dict get $row nx] * 0.063)}]
        if {![within_pct [dict get $row jc_ma_um2] $jc 0.01]} {
            lappend bad [dict get $row corner]/[dict get $row ic_ma]
        }
    }
    set bad
} -result {}

test char-7.3 "points outside the model's range are marked" -body {
    set marks {}
    foreach row [read_table $table] {
        set expected [expr {[in_model_range [dict get $row ic_ma] [dict get $row nx] [dict get $row vbe_v]] ? "yes" : "no"}]
        if {$expected ne [dict get $row in_range]} {
            lappend marks [dict get $row corner]/[dict get $row ic_ma]
        }
    }
    set marks
} -result {}

# the kit's table: NPN13G2_FT 300 GHz and NPN13G2_FMAX 400 GHz at least
test char-8.1 "nx 4 at hbt_typ and 27 C reaches the kit's fT and fmax minima" -body {
    foreach peak [peaks [read_table $table]] {
        lassign $peak corner temp_c nx ft fmax
        if {$corner eq "hbt_typ" && $temp_c == 27 && $nx == 4} {
            return [list [expr {[dict get $ft ft_ghz] >= 300}] [expr {[dict get $fmax fmax_ghz] >= 400}]]
        }
    }
    return "no nx 4 sweep at hbt_typ and 27 C"
} -result {1 1}

proc disagreements {figure} {
    set bad {}
    foreach peak [peaks [read_table $::table]] {
        lassign $peak corner temp_c nx ft fmax
        set row [expr {$figure eq "ft" ? $ft : $fmax}]
        set extrapolated [dict get $row ${figure}_ghz]
        set crossing [dict get $row ${figure}_cross_ghz]
        if {![within_pct $extrapolated $crossing 10]} {
            lappend bad "$corner $temp_c C nx $nx: $extrapolated against $crossing GHz"
        }
    }
    return $bad
}

test char-9.1 "fT by extrapolation and by unity crossing agree within 10 % at every peak" -body {
    disagreements ft
} -result {}

test char-9.2 "fmax by extrapolation and by unity crossing agree within 10 % at every peak" -body {
    disagreements fmax
} -result {}

set scratch [makeDirectory char_scratch]

proc table_lines {} {
    set channel [open $::table r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

test char-10.1 "a missing table fails naming it" -body {
    read_table [file join $scratch nothere.csv]
} -returnCodes error -match glob -result {characterisation table */nothere.csv is missing}

test char-10.2 "a table without its generator line fails" -body {
    read_table [write_lines [file join $scratch nogen.csv] [lrange [table_lines] 1 end]]
} -returnCodes error -match glob -result {*does not name its generator}

test char-10.3 "a table without the fmax column fails naming it" -body {
    set lines [table_lines]
    set header [string map {,fmax_ghz, ,fmax_dropped,} [lindex $lines 1]]
    read_table [write_lines [file join $scratch nocol.csv] [lreplace $lines 1 1 $header]]
} -returnCodes error -match glob -result {*column fmax_ghz is missing}

test char-10.4 "a garbled number fails naming the line and column" -body {
    set lines [table_lines]
    set row [split [lindex $lines 2] ,]
    set row [lreplace $row 6 6 98..5]
    read_table [write_lines [file join $scratch garbled.csv] [lreplace $lines 2 2 [join $row ,]]]
} -returnCodes error -match glob -result {*line 3: ft_ghz = 98..5 is not a number}

test char-10.5 "a short row fails" -body {
    set lines [table_lines]
    read_table [write_lines [file join $scratch short.csv] [lreplace $lines 2 2 hbt_typ,27,1]]
} -returnCodes error -match glob -result {*line 3: 3 fields, not *}

test char-11.1 "the table is not written when a point has no result" -body {
    set runs [makeDirectory char_runs]
    set out [file join $scratch partial.csv]
    list [catch {write_table $runs $out test} message] [file exists $out] [file exists $out.partial] \
        [string match "no result for point hbt_typ_27c_nx1_p00 *" $message]
} -result {1 0 0 1}

test char-11.2 "one point run again gives its committed row" -body {
    set runs [makeDirectory char_rerun]
    set name hbt_typ_27c_nx1_p17
    set row [::csv::join [run_point $name $runs [file join $root char npn13G2.sp]]]
    set committed [lindex [split [string trim [join [table_lines] \n]] \n] [expr {2 + [lsearch -exact [points] $name]}]]
    expr {$row eq $committed ? "same" : "row $row\ncommitted $committed"}
} -result same

# the s-parameter bench at the vbe of hbt_typ_27c_nx1_p17
test char-12.1 "the s-parameter bench of studies/char_sparam gives the table's figures within 1 %" -body {
    set channel [open [file join $root studies char_sparam char_sparam.out] r]
    set printed [::rumble::ngspice::read_values [read $channel] \
        {ic_ma ft_ghz fmax_ghz ft_cross_ghz fmax_cross_ghz} char_sparam.out]
    close $channel
    foreach row [read_table $table] {
        if {[dict get $row corner] eq "hbt_typ" && [dict get $row temp_c] == 27 && [dict get $row nx] == 1
                && [dict get $row vbe_v] == 0.8923} {
            break
        }
    }
    set bad {}
    dict for {name value} $printed {
        if {![within_pct [dict get $row $name] $value 1]} {
            lappend bad "$name [dict get $row $name] against $value"
        }
    }
    set bad
} -result {}

test char-12.2 "the peak table of char/README.md is the one the committed table gives" -body {
    set printed [exec [info nameofexecutable] [file join $root bin rumble-sizer] char peaks $table]
    set channel [open [file join $root char README.md] r]
    set readme [read $channel]
    close $channel
    set missing {}
    foreach line [split $printed \n] {
        if {[string first $line $readme] < 0} {
            lappend missing $line
        }
    }
    set missing
} -result {}

cleanupTests
