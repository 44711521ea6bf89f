package require math::complexnumbers
package require csv

namespace eval ::rumble::char {
    namespace export ic_targets_ma runs points point_name parse_point_name include_text \
        h21 h21_without_feed sweep_gains mason_u extrapolated_ghz unity_crossing_ghz peak_index \
        jc_ma_um2 in_model_range within_pct columns spot_ys extrapolated_pair point_row read_sweep \
        run_point write_whole write_table read_table peaks cell_corner ops_include_text ops_columns \
        ops_lines ops_rows run_ops run_ops_point read_ops_table bias_columns bias_row read_bias_table table_bias table_cb_base_v

    variable corners {hbt_typ hbt_bcs hbt_wcs}
    variable vce_v 1.2
    # the kit's mask emitter of one unit, 0.07 um by 0.9 um
    variable unit_area_um2 0.063
    variable extrapolate_ghz 40
    variable spot_ghz {1 10 40 100 135 200}
    variable wrdata_header {frequency y11 y11 y12 y12 y21 y21 y22 y22}

    # the corners of signoff/cascode135.limits.toml, with the kit's section of each model
    variable cell_corners {
        tt {hbt hbt_typ res res_typ cap cap_typ temp_c 27 vcc_v 2.5}
        slow_hot {hbt hbt_wcs res res_wcs cap cap_wcs temp_c 125 vcc_v 2.25}
        fast_cold {hbt hbt_bcs res res_bcs cap cap_bcs temp_c -40 vcc_v 2.75}
        sf_res_bcs {hbt hbt_typ res res_bcs cap cap_typ temp_c 27 vcc_v 2.5}
        fs_res_wcs {hbt hbt_typ res res_wcs cap cap_typ temp_c 27 vcc_v 2.5}
    }
    variable ops_header [list frequency ce_y11 ce_y11 ce_y12 ce_y12 ce_y13 ce_y13 ce_y21 ce_y21 ce_y22 ce_y22 \
        ce_y23 ce_y23 ce_y31 ce_y31 ce_y32 ce_y32 ce_y33 ce_y33 cb_y11 cb_y11 cb_y12 cb_y12 cb_y13 cb_y13 \
        cb_y21 cb_y21 cb_y22 cb_y22 cb_y23 cb_y23 cb_y31 cb_y31 cb_y32 cb_y32 cb_y33 cb_y33]
    # starting guesses of the emitters in V, tried in turn until one run logs no problem; the model's
    # internal collector node can leave a singular matrix from one guess and converge from the next
    variable ops_guesses {-0.85 -0.8 -0.9 -0.75}
    variable ops_values {ce_ic_ma ce_vbe_v ce_vce_v ce_vcs_v cb_ic_ma cb_vbe_v cb_vce_v cb_vcs_v ballast_ohm feed_ohm stab_ohm vcb_v drop_v}

    # 25 log-spaced collector currents a unit, 0.1 to 4 mA
    proc ic_targets_ma {} {
        set targets {}
        for {set k 0} {$k <= 24} {incr k} {
            lappend targets [format %.4g [expr {0.1 * pow(40.0, $k / 24.0)}]]
        }
        return $targets
    }

    # corner, temperature and nx of each sweep
    proc runs {} {
        set runs {}
        variable corners
        foreach nx {1 4} {
            foreach corner $corners {
                lappend runs [list $corner 27 $nx]
            }
            lappend runs [list hbt_typ -40 $nx] [list hbt_typ 125 $nx] [list hbt_wcs -40 $nx]
        }
        return $runs
    }

    proc point_name {corner temp_c nx index} {
        set temp [string map {- m} $temp_c]
        return [format %s_%sc_nx%d_p%02d $corner $temp $nx $index]
    }

    proc parse_point_name {name} {
        if {![regexp {^(hbt_[a-z]+)_(m?[0-9]+)c_nx([0-9]+)_p([0-9]{2})$} $name -> corner temp nx index]} {
            return -code error "[list $name] is not a characterisation point (like hbt_typ_27c_nx1_p00)"
        }
        set index [scan $index %d]
        set targets [ic_targets_ma]
        if {$index >= [llength $targets]} {
            return -code error "point $name: index $index is past the last of [llength $targets] currents"
        }
        set temp_c [string map {m -} $temp]
        if {[list $corner $temp_c [scan $nx %d]] ni [runs]} {
            return -code error "point $name: $corner at $temp_c C with nx $nx is not one of the sweeps"
        }
        return [dict create corner $corner temp_c $temp_c nx [scan $nx %d] index $index \
            ic_target_ma [lindex $targets $index]]
    }

    proc points {} {
        set names {}
        foreach run [runs] {
            lassign $run corner temp_c nx
            for {set k 0} {$k < [llength [ic_targets_ma]]} {incr k} {
                lappend names [point_name $corner $temp_c $nx $k]
            }
        }
        return $names
    }

    proc include_text {corner temp_c nx ie_a vce_v} {
        return [join [list \
            ".lib cornerHBT.lib $corner" \
            ".temp $temp_c" \
            ".param nx=$nx ie=$ie_a vce=$vce_v" ""] \n]
    }

    # two-port figures from y-parameters, each a complex {re im}
    proc h21 {y11 y21} {
        return [::math::complexnumbers::/ $y21 $y11]
    }

    proc mason_u {y11 y12 y21 y22} {
        set numerator [expr {[::math::complexnumbers::mod [::math::complexnumbers::- $y21 $y12]] ** 2}]
        set denominator [expr {4.0 * ([lindex $y11 0] * [lindex $y22 0] - [lindex $y12 0] * [lindex $y21 0])}]
        if {$denominator == 0.0} {
            return -code error "mason_u: Re(y11) Re(y22) equals Re(y12) Re(y21), so U is unbounded"
        }
        return [expr {$numerator / $denominator}]
    }

    # h21 with the current fed through the base-collector admittance taken out
    proc h21_without_feed {y11 y12 y21} {
        return [::math::complexnumbers::/ [::math::complexnumbers::- $y21 $y12] [::math::complexnumbers::+ $y11 $y12]]
    }

    # {f_ghz |h21| |h21 without feed| U} over a wrdata sweep
    proc sweep_gains {sweep} {
        set result {}
        foreach row $sweep {
            lassign [row_ys $row] f y11 y12 y21 y22
            lappend result [list $f [::math::complexnumbers::mod [h21 $y11 $y21]] \
                [::math::complexnumbers::mod [h21_without_feed $y11 $y12 $y21]] [mason_u $y11 $y12 $y21 $y22]]
        }
        return $result
    }

    # unity-gain frequency from one gain magnitude at -20 dB a decade
    proc extrapolated_ghz {f_ghz gain} {
        if {![string is double -strict $gain] || $gain <= 0} {
            return -code error "extrapolated_ghz: gain [list $gain] at $f_ghz GHz is not a positive number"
        }
        return [expr {$f_ghz * $gain}]
    }

    # first fall of gain through 1, interpolated in log f and log gain
    proc unity_crossing_ghz {freqs_ghz gains} {
        if {[llength $freqs_ghz] != [llength $gains] || [llength $gains] < 2} {
            return -code error "unity_crossing_ghz: [llength $freqs_ghz] frequencies against [llength $gains] gains"
        }
        for {set k 1} {$k < [llength $gains]} {incr k} {
            set g0 [lindex $gains $k-1]
            set g1 [lindex $gains $k]
            if {$g0 >= 1.0 && $g1 < 1.0} {
                set f0 [lindex $freqs_ghz $k-1]
                set f1 [lindex $freqs_ghz $k]
                if {$g1 <= 0.0} {
                    return -code error "unity_crossing_ghz: gain $g1 at $f1 GHz is not positive, so the crossing is undecided"
                }
                set t [expr {log($g0) / (log($g0) - log($g1))}]
                return [expr {exp(log($f0) + $t * (log($f1) - log($f0)))}]
            }
        }
        return -code error "unity_crossing_ghz: gain does not fall through 1 between [lindex $freqs_ghz 0] and [lindex $freqs_ghz end] GHz"
    }

    # index of the greatest value, the first where equal
    proc peak_index {values} {
        if {[llength $values] == 0} {
            return -code error "peak_index: no values"
        }
        set best 0
        for {set k 0} {$k < [llength $values]} {incr k} {
            set value [lindex $values $k]
            if {![string is double -strict $value]} {
                return -code error "peak_index: value [list $value] at $k is not a number"
            }
            if {$value > [lindex $values $best]} {
                set best $k
            }
        }
        return $best
    }

    proc jc_ma_um2 {ic_ma nx} {
        variable unit_area_um2
        return [expr {$ic_ma / ($nx * $unit_area_um2)}]
    }

    # the model's stated range: ic under 3 mA a unit, vbe 0.65 to 0.96 V
    proc in_model_range {ic_ma nx vbe_v} {
        return [expr {$ic_ma / $nx < 3.0 && $vbe_v >= 0.65 && $vbe_v <= 0.96}]
    }

    proc within_pct {a b pct} {
        return [expr {abs($a - $b) <= $pct / 100.0 * abs($b)}]
    }

    proc columns {} {
        variable spot_ghz
        set names {corner temp_c nx vbe_v ic_ma jc_ma_um2 ft_ghz fmax_ghz ft_cross_ghz fmax_cross_ghz in_range}
        foreach f $spot_ghz {
            foreach y {y11 y12 y21 y22} {
                lappend names ${y}_re_ms_${f}ghz ${y}_im_ms_${f}ghz
            }
        }
        return $names
    }

    # {f_ghz y11 y12 y21 y22} from one wrdata row
    proc row_ys {row} {
        lassign $row f r11 i11 r12 i12 r21 i21 r22 i22
        return [list [expr {$f / 1e9}] [list $r11 $i11] [list $r12 $i12] [list $r21 $i21] [list $r22 $i22]]
    }

    # f_ghz -> {y11 y12 y21 y22} of a spot table that must hold each of freqs_ghz
    proc spot_ys {spot freqs_ghz} {
        set ys_at {}
        foreach row $spot {
            lassign [row_ys $row] f y11 y12 y21 y22
            dict set ys_at [format %g $f] [list $y11 $y12 $y21 $y22]
        }
        foreach f $freqs_ghz {
            if {![dict exists $ys_at $f]} {
                return -code error "no y-parameters at $f GHz in the spot table"
            }
        }
        return $ys_at
    }

    # fT and fmax in GHz extrapolated from the y-parameters at the extrapolation frequency
    proc extrapolated_pair {ys} {
        variable extrapolate_ghz
        lassign $ys y11 y12 y21 y22
        set ft [extrapolated_ghz $extrapolate_ghz [::math::complexnumbers::mod [h21 $y11 $y21]]]
        set u [mason_u $y11 $y12 $y21 $y22]
        if {$u <= 0} {
            return -code error "U = $u at $extrapolate_ghz GHz is not positive"
        }
        return [list $ft [extrapolated_ghz $extrapolate_ghz [expr {sqrt($u)}]]]
    }

    # one table row from the op values and the two wrdata tables
    proc point_row {point op sweep spot} {
        variable extrapolate_ghz
        variable spot_ghz
        set ic_ma [dict get $op ic_ma]
        set vbe_v [dict get $op vbe_v]
        set nx [dict get $point nx]

        set ys_at [spot_ys $spot $spot_ghz]
        lassign [extrapolated_pair [dict get $ys_at $extrapolate_ghz]] ft fmax

        set freqs {}
        set h21s {}
        set us {}
        foreach gains [sweep_gains $sweep] {
            lassign $gains f h21 - u
            lappend freqs $f
            lappend h21s $h21
            lappend us $u
        }
        set ft_cross [unity_crossing_ghz $freqs $h21s]
        set fmax_cross [unity_crossing_ghz $freqs $us]

        set row [list [dict get $point corner] [dict get $point temp_c] $nx \
            [format %.4f $vbe_v] [format %.5g $ic_ma] [format %.5g [jc_ma_um2 $ic_ma $nx]] \
            [format %.1f $ft] [format %.1f $fmax] [format %.1f $ft_cross] [format %.1f $fmax_cross] \
            [expr {[in_model_range $ic_ma $nx $vbe_v] ? "yes" : "no"}]]
        foreach f $spot_ghz {
            foreach y [dict get $ys_at $f] {
                lappend row [format %.6g [expr {1e3 * [lindex $y 0]}]] [format %.6g [expr {1e3 * [lindex $y 1]}]]
            }
        }
        return $row
    }

    proc read_sweep {folder} {
        variable wrdata_header
        return [::rumble::ngspice::read_wrdata [file join $folder sweep.dat] $wrdata_header]
    }

    # runs one point in root/NAME and writes its row.csv there
    proc run_point {name root deck} {
        variable vce_v
        variable wrdata_header
        set point [parse_point_name $name]
        set folder [file join $root $name]
        set deck_path [::rumble::ngspice::prepare $folder $deck]
        set ie_a [format %.6g [expr {[dict get $point ic_target_ma] * [dict get $point nx] * 1e-3}]]
        write_file [file join $folder point.inc] \
            [include_text [dict get $point corner] [dict get $point temp_c] [dict get $point nx] $ie_a $vce_v]
        set log [::rumble::ngspice::run $deck_path]
        set op [::rumble::ngspice::read_values $log {ic_ma vbe_v vce_v} "$folder log"]
        if {abs([dict get $op vce_v] - $vce_v) > 1e-6} {
            return -code error "point $name: vce is [dict get $op vce_v] V, not $vce_v V"
        }
        set sweep [read_sweep $folder]
        set spot [::rumble::ngspice::read_wrdata [file join $folder spot.dat] $wrdata_header]
        if {[catch {point_row $point $op $sweep $spot} row]} {
            return -code error "point $name: $row"
        }
        write_file [file join $folder row.csv] "[::csv::join $row]\n"
        return $row
    }

    proc write_file {path text} {
        set channel [open $path w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
    }

    # written through a partial file, so a failure leaves no file
    proc write_whole {path text} {
        set partial $path.partial
        try {
            write_file $partial $text
            file rename -force $partial $path
        } on error {message} {
            file delete -force $partial
            return -code error $message
        }
    }

    # the table in point order from root/*/row.csv; written whole or not at all
    proc write_table {root path generator} {
        set lines [list "# $generator" [::csv::join [columns]]]
        set width [llength [columns]]
        foreach name [points] {
            set row_path [file join $root $name row.csv]
            if {![file isfile $row_path]} {
                return -code error "no result for point $name ($row_path is missing)"
            }
            set row [::csv::split [string trim [::rumble::ngspice::read_file $row_path]]]
            if {[llength $row] != $width} {
                return -code error "$row_path: [llength $row] fields, not $width"
            }
            lappend lines [::csv::join $row]
        }
        write_whole $path "[join $lines \n]\n"
        return [expr {[llength $lines] - 2}]
    }

    # rows of a generated csv as dicts keyed by column; each field that field_fault names fails its line
    proc read_generated {path what columns field_fault} {
        if {![file isfile $path]} {
            return -code error "$what $path is missing"
        }
        set lines [split [string trim [::rumble::ngspice::read_file $path]] \n]
        if {![string match {# generated by *} [lindex $lines 0]]} {
            return -code error "$path: the first line does not name its generator"
        }
        set header [::csv::split [lindex $lines 1]]
        foreach name $columns {
            if {$name ni $header} {
                return -code error "$path: column $name is missing"
            }
        }
        set rows {}
        set number 2
        foreach line [lrange $lines 2 end] {
            incr number
            set fields [::csv::split $line]
            if {[llength $fields] != [llength $header]} {
                return -code error "$path line $number: [llength $fields] fields, not [llength $header]"
            }
            set row {}
            foreach name $header field $fields {
                set fault [{*}$field_fault $name $field]
                if {$fault ne ""} {
                    return -code error "$path line $number: $fault"
                }
                dict set row $name $field
            }
            lappend rows $row
        }
        if {[llength $rows] == 0} {
            return -code error "$path holds no data row"
        }
        return $rows
    }

    proc table_fault {name field} {
        if {$name ni {corner in_range} && ![string is double -strict $field]} {
            return "$name = [list $field] is not a number"
        }
        return ""
    }

    proc read_table {path} {
        return [read_generated $path "characterisation table" [columns] [namespace code table_fault]]
    }

    # peak ft and fmax of each sweep: {corner temp_c nx ft_row fmax_row}
    proc peaks {rows} {
        set result {}
        foreach run [runs] {
            lassign $run corner temp_c nx
            set sweep {}
            foreach row $rows {
                if {[dict get $row corner] eq $corner && [dict get $row temp_c] == $temp_c && [dict get $row nx] == $nx} {
                    lappend sweep $row
                }
            }
            if {[llength $sweep] == 0} {
                return -code error "no rows for $corner at $temp_c C with nx $nx"
            }
            set ft_values {}
            set fmax_values {}
            foreach row $sweep {
                lappend ft_values [dict get $row ft_ghz]
                lappend fmax_values [dict get $row fmax_ghz]
            }
            lappend result [list $corner $temp_c $nx \
                [lindex $sweep [peak_index $ft_values]] [lindex $sweep [peak_index $fmax_values]]]
        }
        return $result
    }

    proc cell_corner {name} {
        variable cell_corners
        if {![dict exists $cell_corners $name]} {
            return -code error "unknown corner [list $name] (one of [join [dict keys $cell_corners] {, }])"
        }
        return [dict get $cell_corners $name]
    }

    # the ce feed and the stabilising resistor of the record, each in its kind, on the ops deck's nodes
    proc ops_lines {kit record} {
        return [list \
            [::rumble::netlist::resistor_line $kit [dict get $record ce_feed_kind] xfeed nfeed 0 0 [dict get $record ce_feed_ohm]] \
            [::rumble::netlist::resistor_line $kit [dict get $record stab_kind] xstab nstab 0 0 [dict get $record stab_ohm]]]
    }

    # the ops deck's include: bias holds vr, vclamp and vout_drop in V, ball the drawn ballast {w l} in um, and
    # lines the drawn ce feed and stabilising resistor on nfeed and nstab
    proc ops_include_text {corner temp_c ie_a bias f0_hz ball lines nodeset_v} {
        set at [cell_corner $corner]
        set guesses {}
        for {set k 1} {$k <= 6} {incr k} {
            lappend guesses v(e$k)=$nodeset_v
        }
        set params [list ie=$ie_a vcc=[dict get $at vcc_v]]
        foreach name {vr vclamp vout_drop} {
            lappend params $name=[format %.6f [dict get $bias $name]]
        }
        lappend params ball_w=[format %.4fe-6 [lindex $ball 0]] ball_l=[format %.4fe-6 [lindex $ball 1]]
        return [join [list \
            ".lib cornerHBT.lib [dict get $at hbt]" \
            ".lib cornerRES.lib [dict get $at res]" \
            ".temp $temp_c" \
            ".param [join $params]" \
            ".csparam fzero=$f0_hz" \
            ".nodeset [join $guesses]" \
            {*}$lines ""] \n]
    }

    proc ops_columns {} {
        set names [list corner temp_c role ie_ma ic_ma vbe_v vce_v vcs_v ballast_ohm feed_ohm stab_ohm f_ghz]
        foreach y {y11 y12 y13 y21 y22 y23 y31 y32 y33} {
            lappend names ${y}_re_ms ${y}_im_ms
        }
        return $names
    }

    # table rows of one corner, ce then cb, each in the grid's order
    proc ops_rows {corner ie_ma op grid} {
        set temp_c [dict get [cell_corner $corner] temp_c]
        set rows {}
        foreach role {ce cb} offset {1 19} {
            foreach row $grid {
                set line [list $corner $temp_c $role [format %.6g $ie_ma] \
                    [format %.6g [dict get $op ${role}_ic_ma]] [format %.6f [dict get $op ${role}_vbe_v]] \
                    [format %.6f [dict get $op ${role}_vce_v]] [format %.6f [dict get $op ${role}_vcs_v]] \
                    [format %.4f [dict get $op ballast_ohm]] [format %.4f [dict get $op feed_ohm]] \
                    [format %.4f [dict get $op stab_ohm]] [format %.6g [expr {[lindex $row 0] / 1e9}]]]
                foreach value [lrange $row $offset [expr {$offset + 17}]] {
                    lappend line [format %.6g [expr {1e3 * $value}]]
                }
                lappend rows $line
            }
        }
        return $rows
    }

    # the unit at the cascode's two operating points of one corner, in root/CORNER
    proc run_ops {corner root deck ie_ma bias f0_hz ball lines} {
        set temp_c [dict get [cell_corner $corner] temp_c]
        lassign [run_ops_point $corner $temp_c [file join $root $corner] $deck $ie_ma $bias $f0_hz $ball $lines] op grid
        return [ops_rows $corner $ie_ma $op $grid]
    }

    # the operating point and the y-parameter grid of one corner at one temperature: {op grid}
    proc run_ops_point {corner temp_c folder deck ie_ma bias f0_hz ball lines} {
        variable ops_header
        variable ops_values
        variable ops_guesses
        set deck_path [::rumble::ngspice::prepare $folder $deck]
        set attempts [lmap guess $ops_guesses {
            list "$guess V" [ops_include_text $corner $temp_c [format %.6g [expr {$ie_ma * 1e-3}]] $bias $f0_hz $ball $lines $guess]
        }]
        if {[catch {::rumble::ngspice::run_first $deck_path [file join $folder ops.inc] $attempts} log]} {
            return -code error "the operating points at $corner and $temp_c C did not converge cleanly from any starting guess\n$log"
        }
        set op [::rumble::ngspice::read_values $log $ops_values "$folder log"]
        set grid [::rumble::ngspice::read_wrdata [file join $folder grid.dat] $ops_header]
        return [list $op $grid]
    }

    proc ops_fault {name field} {
        switch -- $name {
            corner {
                if {[catch {cell_corner $field} message]} {
                    return $message
                }
            }
            role {
                if {$field ni {ce cb}} {
                    return "role [list $field] is not ce or cb"
                }
            }
            default {
                if {![regexp {^-?[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?$} $field]} {
                    return "$name = [list $field] is not a number"
                }
            }
        }
        return ""
    }

    proc read_ops_table {path} {
        return [read_generated $path "operating-point table" [ops_columns] [namespace code ops_fault]]
    }

    # the cb base that a corner's ce and cb rows imply: the ce's collector sits vcs_v over ground, because
    # its substrate is at ground, and the cb base a vbe above it
    proc table_cb_base_v {ce cb} {
        return [expr {[dict get $ce vcs_v] + [dict get $cb vbe_v]}]
    }

    # the cb base, the ce's Vbc and the output drop of a corner's rows; the cb's collector sits vcs_v over ground
    proc table_bias {ce cb vcc_v} {
        return [dict create vcb_v [table_cb_base_v $ce $cb] vbc_ce_v [expr {[dict get $ce vbe_v] - [dict get $ce vce_v]}] \
            out_drop_v [expr {$vcc_v - [dict get $cb vcs_v]}]]
    }

    # the bias row's table: the measured terms of the cb base's law at each point
    proc bias_columns {} {
        return {corner temp_c vcc_v ie_ma vbe_ce_v vbe_cb_v drop_v out_drop_v vcb_v vce_ce_v vce_cb_v}
    }

    proc bias_row {corner temp_c ie_ma bias op} {
        set at [cell_corner $corner]
        return [list $corner $temp_c [dict get $at vcc_v] [format %.6g $ie_ma] \
            [format %.6f [dict get $op ce_vbe_v]] [format %.6f [dict get $op cb_vbe_v]] [format %.6f [dict get $op drop_v]] \
            [format %.6f [dict get $bias vout_drop]] [format %.6f [dict get $op vcb_v]] \
            [format %.6f [dict get $op ce_vce_v]] [format %.6f [dict get $op cb_vce_v]]]
    }

    proc bias_fault {name field} {
        if {$name eq "corner"} {
            if {[catch {cell_corner $field} message]} {
                return $message
            }
        } elseif {![regexp {^-?[0-9]+(\.[0-9]+)?(e[-+]?[0-9]+)?$} $field]} {
            return "$name = [list $field] is not a number"
        }
        return ""
    }

    proc read_bias_table {path} {
        return [read_generated $path "cb bias table" [bias_columns] [namespace code bias_fault]]
    }
}
