namespace eval ::rumble::spec {
    namespace export read_sets read_checked check_signs read_spec

    # each key and its kind: number, names (a comma list such as slow_hot/125,tt/27), or the list of names
    # it may take
    variable spec_keys {
        f0_ghz number
        p1db_dbm number
        psat_dbm number
        vcc_v number
        vcc_min_v number
        vdd_v number
        vdd_min_v number
        swing_pk_v number
        jc_fraction number
        size_corner {hbt_typ hbt_bcs hbt_wcs}
        size_temp_c number
        ballast_ohm number
        sigma_design_pct number
        mirror_vsat_v number
        band_low_ghz number
        band_high_ghz number
        mu_dip_low_ghz number
        cb_vr_v number
        ce_feed_ohm number
        ce_feed_kind {rppd rsil rhigh}
        cb_source_ohm number
        cb_source_ff number
        emitter_lead_ph number
        cb_lead_ph number
        tie_lead_ph number
        ground_lead_ph number
        budget_cb_lead_ph number
        budget_emitter_lead_ph number
        budget_tie_lead_ph number
        budget_ground_lead_ph number
        bypass_ff number
        bypass_ohm number
        bypass_to {ground pair}
        bypass_kind {rppd rsil rhigh}
        stab_ohm number
        stab_kind {rppd rsil rhigh}
        tie_bypass_ff number
        tie_ohm number
        tie_kind {rppd rsil rhigh}
        in_damp_ohm number
        in_damp_ff number
        in_damp_kind {rppd rsil rhigh}
        out_damp_ohm number
        out_damp_ff number
        out_damp_kind {rppd rsil rhigh}
        in_line_ohm number
        in_line_ff number
        in_line_kind {rppd rsil rhigh}
        out_line_ohm number
        out_line_ff number
        out_line_kind {rppd rsil rhigh}
        bias_topology {bandgap betamult}
        bias_trim number
    }

    variable taken {}

    # the only command a settings file may run
    proc take {key args} {
        variable taken
        if {[llength $args] != 1} {
            return -code error "set $key needs exactly one value"
        }
        if {[dict exists $taken $key]} {
            return -code error "key $key is set twice"
        }
        dict set taken $key [lindex $args 0]
        return [lindex $args 0]
    }

    # an interpreter with no command but set; namespaced commands go with their namespaces
    proc sandbox {} {
        set child [interp create -safe]
        set commands [$child eval {info commands}]
        set spaces [$child eval {namespace children ::}]
        foreach command $commands {
            $child hide $command
        }
        $child invokehidden namespace delete {*}$spaces
        $child alias set ::rumble::spec::take
        return $child
    }

    # key-value dict from a file of set commands, one command evaluated at a time
    proc read_sets {path} {
        variable taken
        if {![file isfile $path]} {
            return -code error "settings file $path is missing"
        }
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
        set taken {}
        set child [sandbox]
        try {
            set chunk ""
            set first 0
            set number 0
            foreach line [split $text \n] {
                incr number
                if {$chunk eq ""} {
                    set first $number
                }
                append chunk $line \n
                if {![info complete $chunk]} {
                    continue
                }
                if {[catch {$child eval $chunk} message]} {
                    return -code error "$path line $first: $message (a settings file holds only set KEY VALUE)"
                }
                set chunk ""
            }
            if {[string trim $chunk] ne ""} {
                return -code error "$path line $first: command not complete at the end of the file"
            }
            return $taken
        } finally {
            interp delete $child
            set taken {}
        }
    }

    # a finite decimal number; a leading zero would read as octal, so it is refused
    proc is_number {value} {
        if {![regexp {^[-+]?(0|[1-9][0-9]*)?(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]
            || ![regexp {^[-+]?\.?[0-9]} $value]} {
            return 0
        }
        if {[catch {expr {abs(double($value)) < Inf}} finite]} {
            return 0
        }
        return $finite
    }

    # the values of path, each key checked against its kind
    proc read_checked {path kinds} {
        set values [read_sets $path]
        dict for {key value} $values {
            if {![dict exists $kinds $key]} {
                return -code error "$path: unknown key $key"
            }
        }
        dict for {key kind} $kinds {
            if {![dict exists $values $key]} {
                return -code error "$path: key $key is missing"
            }
            set value [dict get $values $key]
            if {$kind eq "number"} {
                if {![is_number $value]} {
                    return -code error "$path: $key = [list $value] is not a number"
                }
            } elseif {$kind eq "names"} {
                if {![regexp {^[a-z][a-z0-9_]*(/-?[0-9]+)?(,[a-z][a-z0-9_]*(/-?[0-9]+)?)*$} $value]} {
                    return -code error "$path: $key = [list $value] is not a list of names such as slow_hot/125,tt/27"
                }
            } elseif {$value ni $kind} {
                return -code error "$path: $key = [list $value] is not one of [join $kind {, }]"
            }
        }
        return $values
    }

    # keys above 0, keys not below 0, each damping network's resistor and capacitor both 0 or both above, and
    # no in-line capacitor without its resistor
    proc check_signs {path values above not_below} {
        foreach key $above {
            if {[dict get $values $key] <= 0} {
                return -code error "$path: $key = [dict get $values $key] must be above 0"
            }
        }
        foreach key $not_below {
            if {[dict get $values $key] < 0} {
                return -code error "$path: $key = [dict get $values $key] must not be below 0"
            }
        }
        foreach side {in out} {
            if {([dict get $values ${side}_damp_ohm] > 0) != ([dict get $values ${side}_damp_ff] > 0)} {
                return -code error "$path: ${side}_damp_ohm and ${side}_damp_ff make one network and are both 0 or both above 0"
            }
            if {[dict exists $values ${side}_line_ohm]
                && [dict get $values ${side}_line_ohm] == 0 && [dict get $values ${side}_line_ff] > 0} {
                return -code error "$path: ${side}_line_ff = [dict get $values ${side}_line_ff] stands across no resistor, because ${side}_line_ohm is 0"
            }
        }
    }

    proc read_spec {path} {
        variable spec_keys
        set spec [read_checked $path $spec_keys]
        foreach {low high} {vcc_min_v vcc_v vdd_min_v vdd_v band_low_ghz band_high_ghz} {
            if {[dict get $spec $low] > [dict get $spec $high]} {
                return -code error "$path: $low = [dict get $spec $low] is above $high = [dict get $spec $high]"
            }
        }
        check_signs $path $spec {f0_ghz swing_pk_v jc_fraction ballast_ohm sigma_design_pct band_low_ghz mu_dip_low_ghz
            ce_feed_ohm bypass_ff stab_ohm tie_bypass_ff cb_source_ohm bias_trim} {bypass_ohm in_damp_ohm in_damp_ff out_damp_ohm out_damp_ff
            cb_vr_v cb_source_ff tie_ohm in_line_ohm in_line_ff out_line_ohm out_line_ff}
        if {[dict get $spec jc_fraction] > 1} {
            return -code error "$path: jc_fraction = [dict get $spec jc_fraction] is past the peak-fmax current (at most 1)"
        }
        return $spec
    }
}
