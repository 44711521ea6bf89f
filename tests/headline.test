package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
namespace import ::rumble::headline::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sizer [list [info nameofexecutable] [file join $root bin rumble-sizer]]
set spec {f0_ghz 135 band_low_ghz 1 band_high_ghz 200}
set corners {tt slow_hot}

set record {
    n_units_half 6 n_power 4 n_peak 6 n_mismatch 5 iunit_ma 1.25 jc_ma_um2 19.84 jc_peak_fmax_ma_um2 33.07
    vbe_v 0.8912 ft_ghz 310.2 fmax_ghz 420.07 ballast_ohm 180 ballast_drop_v 0.225 sigma_pct 1.0504
    idc_half_ma 7.5 pdc_mw 37.5 efficiency_pct 16.83 ropt_half_ohm 128.38 cb_base_tt_v 2.1 cb_trough_least_v 0.15
    cb_trough_least_at slow_hot/125 headroom_vcc_v 0.7
}

proc mode {gmax mu mu_ghz} {
    dict create gmax_db $gmax kind MAG mu_min $mu mu_min_ghz $mu_ghz
}

set predictions [dict create \
    tt [dict create corner tt dm [mode 11.184 1.06283 1.0] cm [mode 9.2949 1.0617 1.0]] \
    slow_hot [dict create corner slow_hot dm [mode 5.7551 1.07689 1.0] cm [mode 4.8111 0.98766 43.26]]]

test headline-1.1 "hand figures give the two tables" -body {
    format_headline $spec $record $predictions $corners
} -result [join {
    "| figure | value |"
    "|---|---|"
    "| units a half | 6 |"
    "| units for power, peak current, mismatch | 4, 6, 5 |"
    "| unit current | 1.250 mA |"
    "| Jc of the unit | 19.84 mA/um2 |"
    "| Jc at peak fmax | 33.07 mA/um2 |"
    "| Vbe of the unit | 0.8912 V |"
    "| fT / fmax of the unit | 310.2 / 420.1 GHz |"
    "| ballast | 180.0 ohm |"
    "| ballast drop | 0.2250 V |"
    "| sigma of the current mismatch between halves | 1.050 % |"
    "| quiescent current of the core | 15.000 mA |"
    "| power of the core's collectors from vcc, without the bias cell | 37.50 mW |"
    "| collector efficiency of the core at Psat | 16.83 % |"
    "| Ropt a half | 128.38 ohm |"
    "| CB base at tt | 2.1000 V |"
    "| least CB trough | 0.1500 V at slow_hot/125 |"
    "| mirror headroom from vcc min, slow and cold | 0.7000 V |"
    ""
    "| corner | dm Gmax at 135 GHz (dB) | dm least mu, 1-200 GHz | at (GHz) | cm Gmax at 135 GHz (dB) | cm least mu, 1-200 GHz | at (GHz) |"
    "|---|---|---|---|---|---|---|"
    "| tt | 11.18 | 1.0628 | 1.0 | 9.29 | 1.0617 | 1.0 |"
    "| slow_hot | 5.76 | 1.0769 | 1.0 | 4.81 | 0.9877 | 43.3 |"
} \n]

test headline-1.2 "the corners come in the order asked, not the predictions' order" -body {
    lmap row [corner_rows $predictions {slow_hot tt}] {lindex $row 0}
} -result {slow_hot tt}

test headline-1.3 "a record without a key fails naming it" -body {
    format_headline $spec [dict remove $record cb_base_tt_v] $predictions $corners
} -returnCodes error -result {the sizing record has no cb_base_tt_v}

test headline-1.4 "a record value that is not a number fails naming its key" -body {
    record_rows [dict replace $record iunit_ma 1.25mA]
} -returnCodes error -result {the sizing record's iunit_ma is not a number: 1.25mA}

test headline-1.5 "predictions without a corner fail naming it" -body {
    format_headline $spec $record $predictions {tt slow_hot fast_cold}
} -returnCodes error -result {the predictions have no corner fast_cold}

test headline-1.6 "a prediction without the cm mode fails naming the corner and mode" -body {
    corner_rows [dict set predictions slow_hot [dict remove [dict get $predictions slow_hot] cm]] $corners
} -returnCodes error -result {the prediction at slow_hot has no cm mode}

test headline-1.7 "a mode without its least mu fails naming it" -body {
    corner_rows [dict set predictions tt dm [dict remove [dict get $predictions tt dm] mu_min]] $corners
} -returnCodes error -result {the dm prediction at tt has no mu_min}

test headline-2.1 "the command prints a row for each corner of the specification, in its order" -body {
    set text [exec {*}$sizer headline]
    lmap line [split $text \n] {
        if {![regexp {^\| ([a-z_]+) \| -?[0-9.]+ \|} $line -> corner]} {
            continue
        }
        set corner
    }
} -result [dict keys $::rumble::char::cell_corners]

test headline-2.2 "the command refuses a second argument" -body {
    exec {*}$sizer headline specs/cascode135.tcl extra
} -returnCodes error -match glob -result {rumble-sizer: headline takes one spec file at most*}

cleanupTests
