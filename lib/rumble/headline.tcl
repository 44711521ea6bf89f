namespace eval ::rumble::headline {
    namespace export record_number record_rows corner_rows format_headline

    proc record_number {record key} {
        if {![dict exists $record $key]} {
            return -code error "the sizing record has no $key"
        }
        set value [dict get $record $key]
        if {![string is double -strict $value]} {
            return -code error "the sizing record's $key is not a number: [list $value]"
        }
        return $value
    }

    proc record_text {record key} {
        if {![dict exists $record $key]} {
            return -code error "the sizing record has no $key"
        }
        return [dict get $record $key]
    }

    # {figure value} of the record, in the order a designer reads them
    proc record_rows {record} {
        set n [record_number $record n_units_half]
        set counts [lmap key {n_power n_peak n_mismatch} {format %d [record_number $record $key]}]
        return [list \
            [list "units a half" [format %d $n]] \
            [list "units for power, peak current, mismatch" [join $counts {, }]] \
            [list "unit current" [format "%.3f mA" [record_number $record iunit_ma]]] \
            [list "Jc of the unit" [format "%.2f mA/um2" [record_number $record jc_ma_um2]]] \
            [list "Jc at peak fmax" [format "%.2f mA/um2" [record_number $record jc_peak_fmax_ma_um2]]] \
            [list "Vbe of the unit" [format "%.4f V" [record_number $record vbe_v]]] \
            [list "fT / fmax of the unit" [format "%.1f / %.1f GHz" [record_number $record ft_ghz] [record_number $record fmax_ghz]]] \
            [list "ballast" [format "%.1f ohm" [record_number $record ballast_ohm]]] \
            [list "ballast drop" [format "%.4f V" [record_number $record ballast_drop_v]]] \
            [list "sigma of the current mismatch between halves" [format "%.3f %%" [record_number $record sigma_pct]]] \
            [list "quiescent current of the core" [format "%.3f mA" [expr {2.0 * [record_number $record idc_half_ma]}]]] \
            [list "power of the core's collectors from vcc, without the bias cell" [format "%.2f mW" [record_number $record pdc_mw]]] \
            [list "collector efficiency of the core at Psat" [format "%.2f %%" [record_number $record efficiency_pct]]] \
            [list "Ropt a half" [format "%.2f ohm" [record_number $record ropt_half_ohm]]] \
            [list "CB base at tt" [format "%.4f V" [record_number $record cb_base_tt_v]]] \
            [list "least CB trough" [format "%.4f V at %s" [record_number $record cb_trough_least_v] [record_text $record cb_trough_least_at]]] \
            [list "mirror headroom from vcc min, slow and cold" [format "%.4f V" [record_number $record headroom_vcc_v]]]]
    }

    proc prediction_number {predictions corner mode key} {
        if {![dict exists $predictions $corner]} {
            return -code error "the predictions have no corner $corner"
        }
        if {![dict exists $predictions $corner $mode]} {
            return -code error "the prediction at $corner has no $mode mode"
        }
        if {![dict exists $predictions $corner $mode $key]} {
            return -code error "the $mode prediction at $corner has no $key"
        }
        set value [dict get $predictions $corner $mode $key]
        if {![string is double -strict $value]} {
            return -code error "the $mode prediction at $corner has $key [list $value], not a number"
        }
        return $value
    }

    # one row a corner: Gmax at f0 and the least mu with its frequency, dm then cm
    proc corner_rows {predictions corners} {
        set rows {}
        foreach corner $corners {
            set cells [list $corner]
            foreach mode {dm cm} {
                lappend cells [format %.2f [prediction_number $predictions $corner $mode gmax_db]] \
                    [format %.4f [prediction_number $predictions $corner $mode mu_min]] \
                    [format %.1f [prediction_number $predictions $corner $mode mu_min_ghz]]
            }
            lappend rows $cells
        }
        return $rows
    }

    proc spec_value {spec key} {
        if {![dict exists $spec $key]} {
            return -code error "the spec has no $key"
        }
        return [dict get $spec $key]
    }

    proc format_headline {spec record predictions corners} {
        set f0 [spec_value $spec f0_ghz]
        set band "[spec_value $spec band_low_ghz]-[spec_value $spec band_high_ghz] GHz"
        set lines [list "| figure | value |" "|---|---|"]
        foreach row [record_rows $record] {
            lappend lines "| [join $row { | }] |"
        }
        lappend lines "" \
            "| corner | dm Gmax at $f0 GHz (dB) | dm least mu, $band | at (GHz) | cm Gmax at $f0 GHz (dB) | cm least mu, $band | at (GHz) |" \
            "|---|---|---|---|---|---|---|"
        foreach row [corner_rows $predictions $corners] {
            lappend lines "| [join $row { | }] |"
        }
        return [join $lines \n]
    }
}
