package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
namespace import ::rumble::biasbench::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [temporaryDirectory] biasbench_scratch]
file mkdir $scratch

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# printed values of one point, halves equal
set printed {ia_ma 7.5 ib_ma 7.4 idd_ma 0.09 icc_ma 18.1 vcc_v 2.5
    n_bias_ce 1.21 n_bias_cb 2.15 n_er 0.29
    n_base_p 1.19 n_emit_p 0.29 n_mid_p 1.24 n_bcb_p 2.15
    n_base_n 1.19 n_emit_n 0.29 n_mid_n 1.25 n_bcb_n 2.15}

proc mos {name model} {
    dict create name $name d d g g s s b b model $model
}

proc hbt {name c b} {
    dict create name $name c $c b $b e e bn sub model npn13g2
}

proc row {device kind value} {
    dict create point op device $device model m kind $kind value_v $value
}

set cell_hbt [list [hbt xbias_xqs nh vdd] [hbt xbias_xqr bias_ce nbr] [hbt xcore_xce_p1_xq1 xcore_mid_p xcore_base_p] \
    [hbt xcore_xcb_p1 outn xcore_bcb_p]]

# one operating point
test biasbench-1.1 "current, error against the nominal, the law at the unit's voltages, the CE's Vbc and the headrooms" -body {
    set figures [point_figures $printed 15.0 0.05 0.3]
    list [near [dict get $figures ic_ma] 14.9 1e-12] [near [dict get $figures ic_err_pct] [expr {100.0 * (14.9 / 15.0 - 1)}] 1e-9] \
        [near [dict get $figures vcb_law_v] 2.15 1e-12] [dict get $figures vcb_clamped] [near [dict get $figures vcb_err_mv] 0 1e-9] \
        [near [dict get $figures vbc_ce_p_v] -0.05 1e-12] [near [dict get $figures vbc_ce_n_v] -0.06 1e-12] \
        [near [dict get $figures v_headroom_v] [expr {2.5 - 1.21 - 0.3}] 1e-12] [near [dict get $figures vcb_headroom_v] 0.35 1e-12]
} -result {ok ok ok 0 ok ok ok ok ok}

# law 0.9 + 0.29 + 0.91 + 0.05 = 2.15 V; at 2.29 V of vcc the clamp is 2.14 V
test biasbench-1.2 "the law just over vcc - 0.15 V is clamped there, and the error is taken from the clamp" -body {
    set figures [point_figures [dict replace $printed vcc_v 2.29] 15.0 0.05 0.3]
    list [near [dict get $figures vcb_law_v] 2.14 1e-9] [dict get $figures vcb_clamped] [near [dict get $figures vcb_err_mv] 10.0 1e-6]
} -result {ok 1 ok}

test biasbench-1.3 "a value that was not printed fails naming it" -body {
    point_figures [dict remove $printed n_mid_n] 15.0 0.05 0.3
} -returnCodes error -result {no value printed for n_mid_n}

test biasbench-1.4 "a printed value that is no number fails naming the log" -body {
    printed_values "ia_ma = 7.5\nib_ma = nan\n" op.log
} -returnCodes error -result {op.log: ib_ma = nan is not a number}

# the ratings' figures
test biasbench-2.1 "hbts of the bias cell by their bases, the core's by their collectors" -body {
    hbt_groups $cell_hbt
} -result {hbt xbias_xqr shield xbias_xqs ce xcore_xce_p1_xq1 cb xcore_xcb_p1}

test biasbench-2.2 "a cell without a shield fails naming the group" -body {
    hbt_groups [lrange $cell_hbt 1 end]
} -returnCodes error -result {the cell has no npn13G2 of group shield}

test biasbench-2.3 "the largest magnitude of each class, with the rows in either order" -body {
    set devices [list [mos xa sg13_lv_nmos] [mos xb sg13_lv_pmos] [mos xh sg13_hv_pmos]]
    set rows {}
    foreach device {xa xb xh} value {1.1 -1.3 -2.2} {
        foreach kind {vgs vds vgd vgb vdb vsb} {
            lappend rows [row $device $kind $value]
        }
    }
    set hbt_rows [list [row xbias_xqs vce 2.7] [row xbias_xqs vcb 2.7] [row xbias_xqr vce 0.8] [row xbias_xqr vcb 2.9] \
        [row xcore_xce_p1_xq1 vce 0.9] [row xcore_xce_p1_xq1 vcb 0.1] [row xcore_xcb_p1 vce 1.3] [row xcore_xcb_p1 vcb 0.6]]
    set groups [hbt_groups $cell_hbt]
    set forward [rating_figures $rows $hbt_rows $devices $groups]
    set backward [rating_figures [lreverse $rows] [lreverse $hbt_rows] $devices $groups]
    list [expr {$forward eq $backward}] [dict get $forward vgs_lv_v] [dict get $forward vdb_hv_v] [dict get $forward vce_hbt_v] \
        [dict get $forward vce_shield_v] [dict get $forward vcb_hbt_v] [dict get $forward vce_cb_dc_v]
} -result {1 {1.3 xb} {2.2 xh} {0.8 xbias_xqr} {2.7 xbias_xqs} {2.9 xbias_xqr} {1.3 xcore_xcb_p1}}

test biasbench-2.4 "a cell without hv devices fails" -body {
    rating_figures [list [row xa vgs 1.0]] {} [list [mos xa sg13_lv_nmos]] [hbt_groups $cell_hbt]
} -returnCodes error -match glob -result {no value of vds for xa}

test biasbench-2.5 "the hottest junction, in either order" -body {
    set values {t_xa 20.5 t_xb 30.25}
    list [::rumble::biasbench::thermal_rise $values [list [hbt xa c b] [hbt xb c b]]] \
        [::rumble::biasbench::thermal_rise $values [list [hbt xb c b] [hbt xa c b]]]
} -result {{30.25 xb} {30.25 xb}}

test biasbench-2.6 "a missing thermal node fails naming it" -body {
    ::rumble::biasbench::thermal_rise {t_xa 20.5} [list [hbt xa c b] [hbt xb c b]]
} -returnCodes error -result {no value printed for t_xb}

# reports of signoff sim runs
set point_text "ic_ma = 15.1\nic_err_pct = 0.1\nvcb_v = 2.15\ndtj_k = 21.4\nvdb_hv_v = 0.9\n# vdb_hv_v at xbias_xh1c\n"

test biasbench-3.1 "signoff's folder names" -body {
    list [run_name tt 27 on] [run_name fast_cold -40 off] [run_name slow_hot 125 on]
} -result {tt_temp_27 fast_cold_temp_-40_vdd_0 slow_hot_temp_125}

test biasbench-3.2 "a point reads back with the device at its largest" -body {
    read_point [write_scratch point.log $point_text]
} -result {figures {ic_ma 15.1 ic_err_pct 0.1 vcb_v 2.15 dtj_k 21.4 vdb_hv_v 0.9} devices {vdb_hv_v xbias_xh1c}}

test biasbench-3.3 "a missing output, a garbled line and a missing figure each fail naming the file" -body {
    list [catch {read_point [file join $scratch none.log]} one] $one \
        [catch {read_point [write_scratch garbled.log "$point_text\nvcb_v = 2.1x\n"]} two] [string map [list $scratch S] $two] \
        [catch {read_point [write_scratch short.log [string map {"dtj_k = 21.4\n" ""} $point_text]]} three] \
        [string map [list $scratch S] $three] \
        [catch {read_point [write_scratch stray.log "$point_text\nngspice stopped\n"]} four] [string map [list $scratch S] $four] \
        [catch {read_point [write_scratch nan.log "$point_text\nvsb_hv_v = nan\n"]} five] [string map [list $scratch S] $five]
} -match glob -result {1 {bias bench output */none.log is missing} 1 {S/garbled.log line 8: vcb_v = 2.1x is not a number} 1 {S/short.log holds no dtj_k} 1 {S/stray.log line 8: {ngspice stopped} is not a line of the bias bench} 1 {S/nan.log line 8: vsb_hv_v = nan is not a number}}

proc fake_run {values} {
    set run {}
    foreach {corner temp mode ic vdb} $values {
        dict set run [list $corner $temp $mode] [dict create figures [dict create ic_ma $ic vdb_hv_v $vdb] devices [dict create vdb_hv_v x$corner]]
    }
    return $run
}

test biasbench-3.4 "against the study: 0.1 % apart passes, just past it does not, in both senses" -body {
    set run [fake_run {tt 27 on 15.0149 1.0 tt 27 off 0 2.0 fs_res_wcs 27 on 12.9871 1.0 slow_hot 125 on 12.9869 1.0
        fast_cold -40 on 17.0171 1.1}]
    set study {{tt 27} 15.0 {fs_res_wcs 27} 13.0 {slow_hot 125} 13.0 {fast_cold -40} 17.0}
    lmap row [compare $run $study] {list [lindex $row 0] [format %.4f [lindex $row 4]] [lindex $row 5]}
} -result {{tt 0.0993 1} {fs_res_wcs -0.0992 1} {slow_hot -0.1008 0} {fast_cold 0.1006 0}}

test biasbench-3.5 "a point the study lacks fails naming it" -body {
    compare [fake_run {sf_res_bcs 27 on 16.0 1.0}] {{tt 27} 15.0}
} -returnCodes error -result {the study has no current of top at sf_res_bcs and 27 C}

test biasbench-3.6 "the study's table: the emitted cell's rows only, and a garbled current fails" -body {
    set path [write_scratch results.csv "# generated by test\ndeck,corner,temp_c,icore_ma\nbandgap,tt,27,15.1\ntop,tt,27,15.073\ntop,tt,-40,15.18\n"]
    set bad [write_scratch bad.csv "# generated by test\ndeck,corner,temp_c,icore_ma\ntop,tt,27,15.0.3\n"]
    list [::rumble::biasbench::study_currents $path] [catch {::rumble::biasbench::study_currents $bad} message] \
        [string map [list $scratch S] $message]
} -result {{{tt 27} 15.073 {tt -40} 15.18} 1 {S/bad.csv line 3: icore_ma 15.0.3 is not a number}}

test biasbench-3.7 "the worst of each mode, in either order, and the ratings past their limit" -body {
    set values {tt 27 on 15 1.2 fast_cold 125 on 17 1.5 tt 27 off 0 1.61 fast_cold 125 off 0 1.4}
    set run [fake_run $values]
    set reversed [fake_run [concat {*}[lreverse [lmap {a b c d e} $values {list $a $b $c $d $e}]]]]
    set limits {vdb_hv_v {1.6 what source}}
    set rows [::rumble::biasbench::rating_rows $run $limits]
    list $rows [expr {$rows eq [::rumble::biasbench::rating_rows $reversed $limits]}] [::rumble::biasbench::past_limits $rows] \
        [::rumble::biasbench::past_limits [::rumble::biasbench::rating_rows [fake_run {tt 27 on 15 1.6 tt 27 off 0 1.6}] $limits]]
} -result {{{vdb_hv_v 1.6 1.5 fast_cold/125 xfast_cold 1.61 tt/27 xtt}} 1 vdb_hv_v {}}

test biasbench-3.8 "a run without its vdd-off points fails" -body {
    ::rumble::biasbench::rating_rows [fake_run {tt 27 on 15 1.2}] {vdb_hv_v {1.6 what source}}
} -returnCodes error -result {no run with vdd off}

test biasbench-3.9 "the shields against the card's vce_max, above it with vdd off only" -body {
    ::rumble::biasbench::card_lines {{vce_shield_v 3.8 1.47 fast_cold/-40 xq 2.75 fast_cold/125 xq}} 3.8 1.6
} -result {{The shields' Vce exceeds the npn13G2 card's vce_max of 1.6 V with vdd at 0 V (2.750 V at fast_cold/125), under the row's 3.8 V.} {}}

# the committed run
test biasbench-4.1 "every point of the committed report within 0.1 % of the study, and no rating past its limit" -body {
    set rows [::rumble::char::read_generated [file join $root benches bias.csv] "the bias bench's table" {corner temp_c study_diff_pct} \
        {apply {{name field} {}}}]
    list [llength $rows] [lmap row $rows {if {abs([dict get $row study_diff_pct]) <= 0.1} continue; dict get $row corner}] \
        [regexp {\| vdb_hv_v \| 1.6 \|} [::rumble::ngspice::read_file [file join $root benches bias.md]]]
} -result {15 {} 1}

file delete -force $scratch
cleanupTests
