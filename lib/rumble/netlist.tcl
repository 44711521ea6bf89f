namespace eval ::rumble::netlist {
    namespace export core_values unit_ballast_ohm resistor_line rppd_line cmim_line series_rc_lines damping_lines inline_lines \
        tie_lines core_text write_core bias_values reference_lines mirror_lines bias_text top_text

    variable cell cascode135_core
    variable ports {inp inn outp outn bias_ce bias_cb rail sub}
    # each half by its ce base and cb collector; the collector of the inp half is outn, so the core is
    # non-inverting from (inp, inn) to (outp, outn)
    variable halves {p {inp outn} n {inn outp}}
    variable ballast_tolerance_pct 1.0
    variable positive_keys {ballast_ohm ballast_bypass_ff stab_ohm tie_bypass_ff ce_feed_ohm}
    variable other_keys {bypass_ohm in_damp_ohm in_damp_ff out_damp_ohm out_damp_ff tie_ohm in_line_ohm in_line_ff out_line_ohm out_line_ff}
    variable kind_keys {bypass_kind stab_kind tie_kind ce_feed_kind in_damp_kind out_damp_kind in_line_kind out_line_kind}

    variable bias_cell cascode135_bias
    variable bias_ports {vdd vcc bias_ce bias_cb gnd sub}
    variable top_cell cascode135
    variable top_ports {inp inn outp outn vcc vdd gnd sub}
    variable bias_keys {bias_topology bias_r0_ohm bias_r1_ohm bias_rb_ohm bias_vr_ohm ce_feed_replica_ohm ballast_ohm}
    # resistors that each reference uses; the other's key stays 0 in the record
    variable reference_keys {bandgap {bias_r0_ohm bias_r1_ohm} betamult {bias_rb_ohm}}

    # the record's values that the core is built from, checked; source names the record in errors
    proc core_values {record source} {
        variable positive_keys
        variable other_keys
        variable kind_keys
        set keys [list n_units_half bypass_to {*}$kind_keys {*}$positive_keys {*}$other_keys]
        foreach key $keys {
            if {![dict exists $record $key]} {
                return -code error "$source: key $key is missing"
            }
        }
        set values [dict filter $record script {key value} {expr {$key in $keys}}]
        foreach key [list {*}$positive_keys {*}$other_keys] {
            if {![::rumble::spec::is_number [dict get $values $key]]} {
                return -code error "$source: $key = [list [dict get $values $key]] is not a number"
            }
        }
        set n [dict get $values n_units_half]
        if {![string is integer -strict $n] || $n < 1} {
            return -code error "$source: n_units_half = [list $n] must be a whole number of at least 1"
        }
        if {[dict get $values bypass_to] ni {ground pair}} {
            return -code error "$source: bypass_to = [list [dict get $values bypass_to]] is not one of ground, pair"
        }
        foreach key $kind_keys {
            if {[dict get $values $key] ni [::rumble::kit::resistor_kinds]} {
                return -code error "$source: $key = [list [dict get $values $key]] is not one of [join [::rumble::kit::resistor_kinds] {, }]"
            }
        }
        ::rumble::spec::check_signs $source $values $positive_keys $other_keys
        return $values
    }

    # resistance of the one rppd instance in a unit cell's netlist, at res_typ
    proc unit_ballast_ohm {kit text source} {
        set found {}
        foreach line [split $text \n] {
            set words [split [string trim $line]]
            if {[string match {[xX]*} [lindex $words 0]] && [lsearch -exact $words rppd] > 0} {
                lappend found $line
            }
        }
        if {[llength $found] != 1} {
            return -code error "$source: [llength $found] rppd instances, not 1"
        }
        set line [lindex $found 0]
        set given [::rumble::kit::assignments $line]
        set size {}
        foreach name {w l b} {
            if {![dict exists $given $name]} {
                return -code error "$source: the rppd has no $name: [list $line]"
            }
            dict set size $name [::rumble::kit::spice_number [dict get $given $name]]
        }
        return [::rumble::kit::rppd_ohm $kit [expr {[dict get $size w] * 1e6}] [expr {[dict get $size l] * 1e6}] \
            [expr {round([dict get $size b]) + 1}]]
    }

    proc resistor_line {kit kind name a b bulk r_ohm} {
        set size [::rumble::kit::resistor_geometry $kit $kind $r_ohm]
        return [format "%s %s %s %s %s w=%.3fu l=%.3fu b=%d" $name $a $b $bulk $kind \
            [dict get $size w_um] [dict get $size l_um] [expr {[dict get $size bars] - 1}]]
    }

    proc rppd_line {kit name a b bulk r_ohm} {
        return [resistor_line $kit rppd $name $a $b $bulk $r_ohm]
    }

    proc cmim_line {kit name a b c_f} {
        set size [::rumble::kit::cmim_geometry $kit $c_f]
        return [format "%s %s %s cap_cmim w=%.3fu l=%.3fu" $name $a $b [dict get $size w_um] [dict get $size l_um]]
    }

    # a resistor of its kind in series with a capacitor from a to b; the capacitor alone where r is 0
    proc series_rc_lines {kit name a b bulk kind r_ohm c_f} {
        if {$r_ohm <= 0} {
            return [list [cmim_line $kit xc$name $a $b $c_f]]
        }
        return [list [resistor_line $kit $kind xr$name $a n$name $bulk $r_ohm] [cmim_line $kit xc$name n$name $b $c_f]]
    }

    # the damping networks of a half from its base node and its collector node to ground, from a dict that
    # holds the damping keys in the spec's units
    proc damping_lines {kit values base collector ground bulk suffix} {
        set lines {}
        foreach side {in out} node [list $base $collector] {
            if {[dict get $values ${side}_damp_ff] > 0} {
                lappend lines {*}[series_rc_lines $kit d$side$suffix $node $ground $bulk [dict get $values ${side}_damp_kind] \
                    [dict get $values ${side}_damp_ohm] [expr {[dict get $values ${side}_damp_ff] * 1e-15}]]
            }
        }
        return $lines
    }

    # an in-line element, a resistor of its kind with any capacitor across it, from a to b; none where its
    # resistor is 0, and the caller then joins a and b
    proc inline_lines {kit values side a b bulk suffix} {
        set r [dict get $values ${side}_line_ohm]
        if {$r <= 0} {
            return {}
        }
        set lines [list [resistor_line $kit [dict get $values ${side}_line_kind] xl$side$suffix $a $b $bulk $r]]
        if {[dict get $values ${side}_line_ff] > 0} {
            lappend lines [cmim_line $kit xcl$side$suffix $a $b [expr {[dict get $values ${side}_line_ff] * 1e-15}]]
        }
        return $lines
    }

    # the tie node's bypass with any series resistor, from the tie node to the rail
    proc tie_lines {kit values tie rail bulk} {
        set c [expr {[dict get $values tie_bypass_ff] * 1e-15}]
        if {[dict get $values tie_ohm] <= 0} {
            return [list [cmim_line $kit xtie $tie $rail $c]]
        }
        return [series_rc_lines $kit tie $tie $rail $bulk [dict get $values tie_kind] [dict get $values tie_ohm] $c]
    }

    # emitter units of one half, which the layout of the core reads too
    proc units_of_half {values half} {
        return [dict get $values n_units_half]
    }

    # the core subcircuit from checked values
    proc core_text {kit values generator} {
        variable cell
        variable ports
        variable halves
        set bypass_f [expr {[dict get $values ballast_bypass_ff] * 1e-15}]
        set bypass_ohm [dict get $values bypass_ohm]
        set bypass_kind [dict get $values bypass_kind]
        set lines [list "* $generator" ".subckt $cell [join $ports]"]

        # each half's ce base and cb collector, inside its in-line elements where it has them
        set inline {}
        set inner {}
        dict for {half nodes} $halves {
            lassign $nodes port_in port_out
            set base [expr {[dict get $values in_line_ohm] > 0 ? "base_$half" : $port_in}]
            set collector [expr {[dict get $values out_line_ohm] > 0 ? "coll_$half" : $port_out}]
            dict set inner $half [list $base $collector]
            lappend inline {*}[inline_lines $kit $values in $port_in $base sub _$half] \
                {*}[inline_lines $kit $values out $collector $port_out sub _$half]
        }

        lappend lines "* ce row"
        dict for {half nodes} $inner {
            for {set k 1} {$k <= [units_of_half $values $half]} {incr k} {
                lappend lines "xce_$half$k mid_$half [lindex $nodes 0] emit_$half$k rail sub hbt_unit"
            }
        }

        # a paired capacitor joins a unit of each half
        lappend lines "* ballast bypass"
        if {[dict get $values bypass_to] eq "pair"} {
            set pairs [expr {min([units_of_half $values p], [units_of_half $values n])}]
            for {set k 1} {$k <= $pairs} {incr k} {
                lappend lines {*}[series_rc_lines $kit byp_$k emit_p$k emit_n$k sub $bypass_kind $bypass_ohm $bypass_f]
            }
        } else {
            dict for {half nodes} $halves {
                for {set k 1} {$k <= [units_of_half $values $half]} {incr k} {
                    lappend lines {*}[series_rc_lines $kit byp_$half$k emit_$half$k rail sub $bypass_kind $bypass_ohm $bypass_f]
                }
            }
        }

        lappend lines "* cb row"
        dict for {half nodes} $inner {
            for {set k 1} {$k <= [units_of_half $values $half]} {incr k} {
                lappend lines "xcb_$half$k [lindex $nodes 1] bcb_$half mid_$half sub npn13G2 Nx=1"
            }
        }

        lappend lines "* cb bases to the tie node"
        dict for {half nodes} $halves {
            lappend lines [resistor_line $kit [dict get $values stab_kind] xstab_$half bcb_$half bias_cb sub [dict get $values stab_ohm]]
        }
        lappend lines {*}[tie_lines $kit $values bias_cb rail sub]

        lappend lines "* ce base feed"
        dict for {half nodes} $inner {
            lappend lines [resistor_line $kit [dict get $values ce_feed_kind] xfeed_$half bias_ce [lindex $nodes 0] sub \
                [dict get $values ce_feed_ohm]]
        }

        set damping {}
        dict for {half nodes} $inner {
            lappend damping {*}[damping_lines $kit $values {*}$nodes rail sub _$half]
        }
        if {[llength $damping] > 0} {
            lappend lines "* damping" {*}$damping
        }
        if {[llength $inline] > 0} {
            lappend lines "* in-line elements" {*}$inline
        }
        lappend lines ".ends $cell"
        return "[join $lines \n]\n"
    }

    # the core from a record file, against the drawn unit's ballast; a failure writes no file
    proc write_core {kit record_path unit_path out generator} {
        variable ballast_tolerance_pct
        set values [core_values [::rumble::checks::read_record $record_path] $record_path]
        set drawn [unit_ballast_ohm $kit [::rumble::ngspice::read_file $unit_path] $unit_path]
        set wanted [dict get $values ballast_ohm]
        if {![::rumble::char::within_pct $drawn $wanted $ballast_tolerance_pct]} {
            return -code error "$unit_path: its ballast is [format %.2f $drawn] ohm, not within $ballast_tolerance_pct % of the record's $wanted ohm"
        }
        ::rumble::char::write_whole $out [core_text $kit $values $generator]
        return $values
    }

    # the record's values that the bias cell is built from, checked; source names the record in errors
    proc bias_values {record source} {
        variable bias_keys
        variable reference_keys
        foreach key $bias_keys {
            if {![dict exists $record $key]} {
                return -code error "$source: key $key is missing"
            }
        }
        set values [dict filter $record script {key value} {expr {$key in $bias_keys}}]
        set topology [dict get $values bias_topology]
        if {![dict exists $reference_keys $topology]} {
            return -code error "$source: bias_topology = [list $topology] is not one of [join [dict keys $reference_keys] {, }]"
        }
        foreach key [lsearch -all -inline -not -exact $bias_keys bias_topology] {
            if {![::rumble::spec::is_number [dict get $values $key]]} {
                return -code error "$source: $key = [list [dict get $values $key]] is not a number"
            }
        }
        foreach key [list {*}[dict get $reference_keys $topology] bias_vr_ohm ce_feed_replica_ohm ballast_ohm] {
            if {[dict get $values $key] <= 0} {
                return -code error "$source: $key = [dict get $values $key] must be above 0"
            }
        }
        return $values
    }

    # the reference of the record's topology as in its study deck, the meter source's two nodes joined in na
    proc reference_lines {kit values} {
        if {[dict get $values bias_topology] eq "betamult"} {
            return [list "* beta multiplier core" \
                "xp1 na gp vdd vdd sg13_lv_pmos w=10u l=2u" \
                "xp2 gp gp vdd vdd sg13_lv_pmos w=10u l=2u" \
                "xm1 na na gnd sub sg13_lv_nmos w=10u l=2u" \
                "xm2 gp na nsb sub sg13_lv_nmos w=10u l=2u m=4" \
                [rppd_line $kit xrb nsb gnd sub [dict get $values bias_rb_ohm]] \
                "" \
                "* start-up" \
                "xs2 ns gnd vdd vdd sg13_lv_pmos w=0.2u l=10u" \
                "xs3 ns na gnd sub sg13_lv_nmos w=2u l=0.5u" \
                "xs1 gp ns gnd sub sg13_lv_nmos w=0.5u l=1u"]
        }
        set r1 [dict get $values bias_r1_ohm]
        set lines [list "* bandgap core" \
            "xp1 na gp vdd vdd sg13_lv_pmos w=10u l=2u" \
            "xp2 nb gp vdd vdd sg13_lv_pmos w=10u l=2u" \
            "xq1 na na gnd sub npn13G2 Nx=1"]
        foreach unit {a b c d e f g h} {
            lappend lines "xq2$unit nc nc gnd sub npn13G2 Nx=1"
        }
        lappend lines [rppd_line $kit xr1a na gnd sub $r1] [rppd_line $kit xr1b nb gnd sub $r1] \
            [rppd_line $kit xr0 nb nc sub [dict get $values bias_r0_ohm]] \
            "" \
            "* amplifier" \
            "xp4 ntl gp vdd vdd sg13_lv_pmos w=5u l=2u" \
            "xnb ntl ntl gnd sub sg13_lv_nmos w=2u l=2u" \
            "xn0 nt ntl gnd sub sg13_lv_nmos w=2u l=2u" \
            "xn1 gp na nt sub sg13_lv_nmos w=4u l=1u" \
            "xn2 nl nb nt sub sg13_lv_nmos w=4u l=1u" \
            "xpl1 gp nl vdd vdd sg13_lv_pmos w=2.5u l=2u" \
            "xpl2 nl nl vdd vdd sg13_lv_pmos w=2.5u l=2u" \
            "xcc gp vdd cap_cmim w=30u l=30u" \
            "" \
            "* start-up" \
            "xs3 nsp na gnd sub npn13G2 Nx=1" \
            "xs5 nsp nsp vdd vdd sg13_lv_pmos w=2u l=1u" \
            "xs6 nsm nsp vdd vdd sg13_lv_pmos w=2u l=1u" \
            "xs7 nsm nsm gnd sub sg13_lv_nmos w=1u l=1u" \
            "xs8 ns nsm gnd sub sg13_lv_nmos w=1u l=1u" \
            "xs2 ns gnd vdd vdd sg13_lv_pmos w=0.15u l=20u" \
            "xs4 ns gp vdd vdd sg13_lv_pmos w=0.625u l=2u" \
            "xs1 gp ns gnd sub sg13_lv_nmos w=0.5u l=1u"
        return $lines
    }

    # the study's mirror.inc without its supplies, meter sources and nodeset, each source's two nodes joined
    proc mirror_lines {kit values} {
        set k_pmos $::rumble::bias::k_pmos
        set k_hv $::rumble::bias::k_hv
        lassign [::rumble::size::ballast_geometry $kit [dict get $values ballast_ohm]] ballast_w ballast_l
        return [list "* lv copy" \
            "xp3 nr gp vdd vdd sg13_lv_pmos w=10u l=2u m=$k_pmos" \
            "xnd nr nr nsd sub sg13_lv_nmos w=90u l=6u" \
            "xno nsh nr nso sub sg13_lv_nmos w=90u l=6u" \
            [rppd_line $kit xrsd nsd gnd sub $::rumble::bias::degen_ohm] \
            [rppd_line $kit xrso nso gnd sub $::rumble::bias::degen_ohm] \
            "" \
            "* npn shields" \
            "xqs nh vdd nsh sub npn13G2 Nx=4" \
            "xqs2 nh vdd nsh sub npn13G2 Nx=4" \
            "" \
            "* hv pmos mirror" \
            "xhd nh nh vcc vcc sg13_hv_pmos w=200u l=1u" \
            "xh1 nk nh vcc vcc sg13_hv_pmos w=200u l=1u m=$k_hv" \
            "xh1c bias_ce ncas nk nk sg13_hv_pmos w=200u l=1u m=$k_hv" \
            "xh2 bias_cb nh vcc vcc sg13_hv_pmos w=200u l=1u m=$k_hv" \
            "" \
            "* cascode bias from vcc" \
            "xhc1 nc1 nc1 vcc vcc sg13_hv_pmos w=50u l=1u" \
            "xhc2 ncas ncas nc1 nc1 sg13_hv_pmos w=50u l=1u" \
            [resistor_line $kit rhigh xrcas ncas gnd sub $::rumble::bias::cascode_bias_ohm] \
            "" \
            "* ce mirror reference unit" \
            "xqr bias_ce nbr er sub npn13G2 Nx=1" \
            [rppd_line $kit xrrep bias_ce nbr sub [dict get $values ce_feed_replica_ohm]] \
            [format "xrbr er gnd sub rppd w=%gu l=%gu b=0" $ballast_w $ballast_l] \
            "xcx bias_ce gnd cap_cmim w=30u l=30u" \
            "" \
            "* cb base generator" \
            "xqg2 nq2 nq2 nm sub npn13G2 Nx=1" \
            "xqg1 nm nm eg sub npn13G2 Nx=1" \
            [rppd_line $kit xrvr bias_cb nq2 sub [dict get $values bias_vr_ohm]] \
            "xqpu npu npu nq2 sub npn13G2 Nx=1" \
            [rppd_line $kit xrpu vcc npu sub $::rumble::bias::pullup_ohm] \
            [format "xrbg eg gnd sub rppd w=%gu l=%gu b=0" $ballast_w $ballast_l]]
    }

    # the bias cell from checked values: the study's reference and mirror with the record's values
    proc bias_text {kit values generator} {
        variable bias_cell
        variable bias_ports
        set lines [list "* $generator" ".subckt $bias_cell [join $bias_ports]" \
            {*}[reference_lines $kit $values] "" {*}[mirror_lines $kit $values] ".ends $bias_cell"]
        return "[join $lines \n]\n"
    }

    # the cell: the bias cell feeding the core
    proc top_text {generator} {
        variable top_cell
        variable top_ports
        variable bias_cell
        variable bias_ports
        variable cell
        set lines [list "* $generator" ".subckt $top_cell [join $top_ports]" \
            "xbias [join $bias_ports] $bias_cell" \
            "xcore inp inn outp outn bias_ce bias_cb gnd sub $cell" \
            ".ends $top_cell"]
        return "[join $lines \n]\n"
    }
}
