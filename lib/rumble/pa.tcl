package require cmdline
package require csv

namespace eval ::rumble::pa {
    variable instance xdut
    variable low_dbm -20
    variable top_dbm 10
    variable sweep_step_db 1
    variable window_periods 40
    # a search pass is shorter, as its last ten periods give the sinks just as well
    variable search_periods 20
    variable steps_per_period 64
    # the mean currents under drive are a small part of the rf currents, and ngspice's default reltol of 1e-3
    # moves them by tens of percent (design review, F15)
    variable reltol 1e-5
    variable source_ohm 50.0
    variable load_ohm 50.0
    variable compression_db 1.0

    # passes toward the driven mean bias, and how close a sink must come to what its pass measured
    variable max_passes 12
    variable converge_ratio 1e-2
    variable converge_a 0.5e-6

    # the cell's outputs are its third and fourth ports, inp inn outp outn vcc vdd gnd sub
    variable output_ports {2 3}

    variable figure_names {p1db_dbm psat_dbm gain_db vce_cb_peak vce_ce_peak ic_unit_avg_ma ic_unit_peak_ma settle_db
        efficiency_pct bias_step_mv base_step_mv ic_step_pct passes}

    proc sweep_drive_dbm {} {
        variable low_dbm
        variable top_dbm
        variable sweep_step_db
        set points {}
        for {set step 0} {$low_dbm + $step * $sweep_step_db <= $top_dbm + 1e-9} {incr step} {
            lappend points [expr {$low_dbm + $step * $sweep_step_db}]
        }
        return $points
    }

    proc period_s {f0_hz} {
        if {![string is double -strict $f0_hz] || $f0_hz <= 0} {
            return -code error "f0 [list $f0_hz] is not a frequency above 0"
        }
        return [expr {1.0 / $f0_hz}]
    }

    # peak amplitude of each side of the differential source whose available power is p_dbm
    proc drive_amplitude_v {p_dbm source_ohm} {
        if {![string is double -strict $p_dbm] || ![string is double -strict $source_ohm] || $source_ohm <= 0} {
            return -code error "drive [list $p_dbm] dBm from [list $source_ohm] ohm a side is not a drive"
        }
        set p_w [expr {1e-3 * 10 ** ($p_dbm / 10.0)}]
        return [expr {sqrt(4.0 * $source_ohm * $p_w)}]
    }

    # netlist

    # each lead of the table at the largest of its values, the case in which an oscillation shows first
    proc longest_leads {table} {
        return [lmap row $table {
            foreach column {l_ph r_ohm} {
                dict set row $column [::tcl::mathfunc::max {*}[dict get $row $column]]
            }
            set row
        }]
    }

    # the core's hbts by row: a cb unit has its collector on an output of the cell, a ce unit on a cb emitter
    proc core_units {flat} {
        variable output_ports
        set ports [dict get $flat ports]
        set outputs [lmap index $output_ports {lindex $ports $index}]
        set hbt {}
        foreach item [dict get $flat elements] {
            lassign $item name nodes tail
            if {[string tolower [lindex $tail 0]] eq "npn13g2"} {
                if {[llength $nodes] != 4} {
                    return -code error "$name of npn13G2 has [llength $nodes] nodes, not the four c b e bn"
                }
                lappend hbt [list $name {*}[lrange $nodes 0 2]]
            }
        }
        set units {}
        set cb_emitters {}
        foreach device $hbt {
            lassign $device name c b e
            if {$c in $outputs} {
                lappend units [dict create name $name role cb c $c b $b e $e]
                lappend cb_emitters $e
            }
        }
        foreach device $hbt {
            lassign $device name c b e
            if {$c ni $outputs && $c in $cb_emitters} {
                lappend units [dict create name $name role ce c $c b $b e $e]
            }
        }
        foreach role {cb ce} {
            if {[llength [lsearch -all -index 3 $units $role]] == 0} {
                return -code error "no $role unit in the netlist: no npn13G2 has its collector on\
                    [expr {$role eq "cb" ? "an output ([join $outputs {, }])" : "the emitter of a cb unit"}]"
            }
        }
        return $units
    }

    # a 0 V source in each unit's collector, and in each ce unit's base, named vic_ or vib_ and the unit's name, so
    # that their currents are the unit's own
    proc with_ammeters {flat units} {
        set names [lmap item [dict get $flat elements] {lindex $item 0}]
        set nets [::rumble::leads::nets $flat]
        set elements {}
        set added {}
        foreach item [dict get $flat elements] {
            lassign $item name nodes tail
            set found [lsearch -exact -index 1 $units $name]
            if {$found < 0} {
                lappend elements $item
                continue
            }
            set kinds [expr {[dict get [lindex $units $found] role] eq "ce" ? {c b} : {c}}]
            foreach kind $kinds {
                set position [expr {$kind eq "c" ? 0 : 1}]
                set ammeter vi${kind}_$name
                set inner ${name}_$kind
                if {$ammeter in $names || $inner in $nets} {
                    return -code error "the ammeter of $name clashes with $ammeter or $inner in the netlist"
                }
                lappend added [list $ammeter [list [lindex $nodes $position] $inner] {dc 0}]
                lset nodes $position $inner
            }
            lappend elements [list $name $nodes $tail]
        }
        dict set flat elements [concat $elements $added]
        return $flat
    }

    # the bias cell's outputs, each split into the bias cell's side and the core's side by an ammeter vi_ and the
    # net's name; the bias cell's elements are those flattened from its instance, xbias
    variable interface_nets {bias_ce bias_cb}
    variable bias_prefix xbias_

    proc with_interface {flat} {
        variable interface_nets
        variable bias_prefix
        set names [lmap item [dict get $flat elements] {lindex $item 0}]
        set nets [::rumble::leads::nets $flat]
        set elements [dict get $flat elements]
        foreach net $interface_nets {
            set core ${net}_core
            if {"vi_$net" in $names || $core in $nets} {
                return -code error "the ammeter of $net clashes with vi_$net or $core in the netlist"
            }
            set sides {0 0}
            set moved {}
            foreach item $elements {
                lassign $item name nodes tail
                set on [lsearch -all -exact $nodes $net]
                if {[llength $on] > 0} {
                    if {[string match $bias_prefix* $name]} {
                        lset sides 0 1
                    } else {
                        lset sides 1 1
                        foreach position $on {
                            lset nodes $position $core
                        }
                    }
                }
                lappend moved [list $name $nodes $tail]
            }
            if {$sides ne {1 1}} {
                return -code error "net $net does not join the bias cell ($bias_prefix*) to the core"
            }
            set elements [linsert $moved end [list vi_$net [list $net $core] {dc 0}]]
        }
        dict set flat elements $elements
        return $flat
    }

    # the nodes that hold the bias: the bias cell's outputs, and the ce bases, whose feeds and dc blocks would
    # otherwise carry the change of base current under drive for hundreds of periods
    proc sink_nodes {units} {
        variable interface_nets
        set nodes $interface_nets
        foreach unit $units {
            if {[dict get $unit role] eq "ce" && [dict get $unit b] ni $nodes} {
                lappend nodes [dict get $unit b]
            }
        }
        return $nodes
    }

    # the start from the driven mean bias: a sink on each node that holds the bias carries the difference between
    # the mean current drawn from it under drive and the current drawn at the operating point, so that the operating
    # point holds the bias where the drive will hold it; each steps to 0 in the first picosecond, as the drive takes over
    proc with_sinks {flat sinks} {
        set names [lmap item [dict get $flat elements] {lindex $item 0}]
        set elements [dict get $flat elements]
        dict for {node value} $sinks {
            if {"is_$node" in $names} {
                return -code error "sink is_$node is in the netlist already"
            }
            set value [format %.8g $value]
            lappend elements [list is_$node [list $node 0] [list dc $value pwl(0 $value 1e-12 0)]]
        }
        dict set flat elements $elements
        return $flat
    }

    # every hbt held at the rise of its thermal node at the quiescent point, so that its temperature stays put
    # through a transient far shorter than its thermal time constant
    proc held_flat {flat rises} {
        set held 0
        set elements {}
        foreach item [dict get $flat elements] {
            lassign $item name nodes tail
            if {[string tolower [lindex $tail 0]] eq "npn13g2"} {
                if {![dict exists $rises $name]} {
                    return -code error "no thermal rise for $name"
                }
                if {[lsearch -glob $tail {selft=*}] >= 0 || [lsearch -glob $tail {dtemp=*}] >= 0} {
                    return -code error "$name sets selft or dtemp already"
                }
                lappend tail selft=0 dtemp=[format %.6g [dict get $rises $name]]
                incr held
            }
            lappend elements [list $name $nodes $tail]
        }
        if {$held == 0} {
            return -code error "no npn13G2 to hold"
        }
        dict set flat elements $elements
        return $flat
    }

    # analysis

    proc rise_lines {flat} {
        variable instance
        set lines [list .control op]
        set names {}
        foreach item [dict get $flat elements] {
            lassign $item name nodes tail
            if {[string tolower [lindex $tail 0]] eq "npn13g2"} {
                lappend lines "let t_$name = v($instance.$name.t)"
                lappend names t_$name
            }
        }
        for {set first 0} {$first < [llength $names]} {incr first 6} {
            lappend lines "print [join [lrange $names $first [expr {$first + 5}]]]"
        }
        lappend lines .endc
        return $lines
    }

    proc read_rises {log flat source} {
        set printed [::rumble::biasbench::printed_values $log $source]
        set rises {}
        foreach item [dict get $flat elements] {
            lassign $item name nodes tail
            if {[string tolower [lindex $tail 0]] eq "npn13g2"} {
                set vector t_[string tolower $name]
                if {![dict exists $printed $vector]} {
                    return -code error "$source: no thermal rise printed for $name"
                }
                dict set rises $name [dict get $printed $vector]
            }
        }
        return $rises
    }

    # the saved vectors, column name -> ngspice expression: the load, both collectors, each unit's collector,
    # emitter and current, the drain feed, and the bias nodes
    proc wave_columns {units} {
        variable instance
        set columns [dict create w_out v(out) w_outp v(outp) w_outn v(outn) w_inp v(inp) w_inn v(inn) w_feed i(vfeed) w_vcc v(nvcc)]
        foreach unit $units {
            set name [dict get $unit name]
            foreach terminal {c e} {
                dict set columns w_${terminal}_$name [node_vector [dict get $unit $terminal]]
            }
            dict set columns w_ic_$name i(v.$instance.vic_$name)
            if {[dict get $unit role] eq "ce"} {
                dict set columns w_ib_$name i(v.$instance.vib_$name)
            }
        }
        foreach net $::rumble::pa::interface_nets {
            dict set columns w_if_$net i(v.$instance.vi_$net)
        }
        foreach node [bias_nodes $units] {
            dict set columns w_bias_$node [node_vector $node]
        }
        return $columns
    }

    # the top cell's ports are the bench's own nodes
    proc node_vector {node} {
        variable instance
        if {$node in {outp outn inp inn}} {
            return v($node)
        }
        return v($instance.$node)
    }

    proc bias_nodes {units} {
        set nodes {bias_ce bias_cb}
        foreach unit $units {
            set base [dict get $unit b]
            if {$base ni $nodes} {
                lappend nodes $base
            }
        }
        return $nodes
    }

    # .param and .control lines of one pass at a drive point: window_periods periods from the operating point,
    # steps_per_period samples a period
    proc point_lines {p_dbm columns f0_hz {periods ""}} {
        variable window_periods
        variable steps_per_period
        variable source_ohm
        variable reltol
        if {$periods eq ""} {
            set periods $window_periods
        }
        set period [period_s $f0_hz]
        set step [expr {$period / $steps_per_period}]
        set lines [list ".param amp_v=[format %.6g [drive_amplitude_v $p_dbm $source_ohm]]" ".options reltol=$reltol" .control \
            "save [join [lsort -unique [dict values $columns]]]" \
            [format "tran %.6g %.12g 0 %.6g" $step [expr {$periods * $period}] $step]]
        dict for {name expression} $columns {
            lappend lines "let $name = $expression"
        }
        lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata wave.dat [join [dict keys $columns]]" .endc
        return $lines
    }

    # figures

    proc column {waves name} {
        if {![dict exists $waves $name]} {
            return -code error "no waveform $name"
        }
        return [dict get $waves $name]
    }

    proc difference {a b} {
        return [lmap x $a y $b {expr {$x - $y}}]
    }


    # linear interpolation at t inside the samples
    proc value_at {times values t} {
        set k [::rumble::fourier::segment_index $times $t]
        if {$k >= [llength $times] - 1} {
            return [lindex $values end]
        }
        set ta [lindex $times $k]
        set tb [lindex $times $k+1]
        set va [lindex $values $k]
        return [expr {$va + ([lindex $values $k+1] - $va) * ($t - $ta) / ($tb - $ta)}]
    }

    # largest and least of a waveform in [t1, t2], the ends taken by interpolation
    proc window_extremes {times values t1 t2} {
        ::rumble::fourier::check_samples $times $values
        if {$t1 < [lindex $times 0] || $t2 > [lindex $times end] || $t2 <= $t1} {
            return -code error "window \[$t1, $t2\] s is not inside the samples \[[lindex $times 0], [lindex $times end]\] s"
        }
        set low [set high [value_at $times $values $t1]]
        set end [value_at $times $values $t2]
        set low [expr {min($low, $end)}]
        set high [expr {max($high, $end)}]
        foreach t $times v $values {
            if {$t > $t1 && $t < $t2} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        return [list $low $high]
    }

    # mean of each of count periods from t0, in one pass; a period's ends are interpolated
    proc period_means {times values t0 period count} {
        ::rumble::fourier::check_samples $times $values
        if {![string is integer -strict $count] || $count < 1} {
            return -code error "period count [list $count] is not 1 or more"
        }
        set stop [expr {$t0 + $count * $period}]
        # wrdata keeps nine digits, so the last sample may fall a rounding short of the run's end
        if {$t0 < [lindex $times 0] || $stop > [lindex $times end] * (1 + 1e-8)} {
            return -code error "$count periods from $t0 s run past the samples \[[lindex $times 0], [lindex $times end]\] s"
        }
        set means {}
        set k [::rumble::fourier::segment_index $times $t0]
        set last [expr {[llength $times] - 1}]
        for {set index 0} {$index < $count} {incr index} {
            set start [expr {$t0 + $index * $period}]
            set end [expr {$start + $period}]
            set area 0.0
            set t $start
            set v [value_at $times $values $start]
            while {$k < $last && [lindex $times $k+1] < $end} {
                set next [lindex $times $k+1]
                if {$next > $t} {
                    set w [lindex $values $k+1]
                    set area [expr {$area + 0.5 * ($v + $w) * ($next - $t)}]
                    set t $next
                    set v $w
                }
                incr k
            }
            set w [value_at $times $values $end]
            set area [expr {$area + 0.5 * ($v + $w) * ($end - $t)}]
            lappend means [expr {$area / $period}]
        }
        return $means
    }

    # the last window_periods periods of the samples; a start within a rounding of the first sample is the first
    proc window_start {times f0_hz} {
        variable window_periods
        set t0 [expr {[lindex $times end] - $window_periods * [period_s $f0_hz]}]
        set first [lindex $times 0]
        if {$t0 < $first && $first - $t0 < 1e-6 * [period_s $f0_hz]} {
            return $first
        }
        return $t0
    }

    # figures of one drive point from its waveforms; the window is the last window_periods periods, the power and
    # means are taken over its last ten, and the settling compares its periods 31-35 with 36-40
    proc point_figures {waves units p_dbm f0_hz} {
        variable window_periods
        variable load_ohm
        set times [column $waves time]
        set period [period_s $f0_hz]
        set t0 [window_start $times $f0_hz]
        lassign [::rumble::fourier::periods_window $t0 $f0_hz 31 35] a1 a2
        lassign [::rumble::fourier::periods_window $t0 $f0_hz 36 40] b1 b2
        set out [column $waves w_out]

        set early_w [::rumble::fourier::power_w $times $out $f0_hz $a1 $a2 $load_ohm]
        set late_w [::rumble::fourier::power_w $times $out $f0_hz $b1 $b2 $load_ohm]
        set pout_w [::rumble::fourier::power_w $times $out $f0_hz $a1 $b2 $load_ohm]
        set pout_dbm [::rumble::fourier::dbm_of_w $pout_w]
        set figures [dict create pout_dbm $pout_dbm gain_db [expr {$pout_dbm - $p_dbm}] \
            settle_db [expr {abs(10 * log10($late_w / $early_w))}]]

        # every unit's vce over the window and its collector current
        foreach role {cb ce} {
            dict set figures vce_${role}_peak -Inf
        }
        dict set figures ic_unit_avg_ma -Inf
        dict set figures ic_unit_peak_ma -Inf
        set early_ic 0.0
        set late_ic 0.0
        foreach unit $units {
            set name [dict get $unit name]
            set role [dict get $unit role]
            set vce [difference [column $waves w_c_$name] [column $waves w_e_$name]]
            set peak [lindex [window_extremes $times $vce $t0 [lindex $times end]] 1]
            if {$peak > [dict get $figures vce_${role}_peak]} {
                dict set figures vce_${role}_peak $peak
                dict set figures vce_${role}_unit $name
            }
            set ic [column $waves w_ic_$name]
            set mean_ma [expr {1e3 * [::rumble::fourier::window_mean $times $ic $a1 $b2]}]
            set peak_ma [expr {1e3 * [lindex [window_extremes $times $ic $t0 [lindex $times end]] 1]}]
            if {$mean_ma > [dict get $figures ic_unit_avg_ma]} {
                dict set figures ic_unit_avg_ma $mean_ma
                dict set figures ic_avg_unit $name
            }
            if {$peak_ma > [dict get $figures ic_unit_peak_ma]} {
                dict set figures ic_unit_peak_ma $peak_ma
                dict set figures ic_peak_unit $name
            }
            if {$role eq "cb"} {
                set early_ic [expr {$early_ic + [::rumble::fourier::window_mean $times $ic $a1 $a2]}]
                set late_ic [expr {$late_ic + [::rumble::fourier::window_mean $times $ic $b1 $b2]}]
            }
        }
        dict set figures ic_step_pct [expr {100 * abs($late_ic - $early_ic) / $early_ic}]

        # the bias cell's outputs steady between the two halves; the ce bases carry the drive's swing as well as
        # the bias, and their step is printed beside it
        foreach {name nodes} [list bias_step $::rumble::pa::interface_nets base_step [lrange [sink_nodes $units] 2 end]] {
            set step 0.0
            dict set figures ${name}_node ""
            foreach node $nodes {
                set wave [column $waves w_bias_$node]
                set change [expr {1e3 * abs([::rumble::fourier::window_mean $times $wave $b1 $b2] \
                    - [::rumble::fourier::window_mean $times $wave $a1 $a2])}]
                if {$change > $step || [dict get $figures ${name}_node] eq ""} {
                    set step $change
                    dict set figures ${name}_node $node
                }
            }
            dict set figures ${name}_mv $step
        }

        # drain efficiency from the collector feed
        set idc [::rumble::fourier::window_mean $times [column $waves w_feed] $a1 $b2]
        set vcc [::rumble::fourier::window_mean $times [column $waves w_vcc] $a1 $b2]
        if {$idc <= 0} {
            return -code error "the collector feed carries [format %.4g [expr {$idc * 1e3}]] mA, not a current into the cell"
        }
        dict set figures idc_ma [expr {1e3 * $idc}]
        dict set figures efficiency_pct [expr {100 * $pout_w / ($vcc * $idc)}]
        return $figures
    }

    # the sweep's figures from {p_dbm figures} pairs in any order: small-signal gain at the lowest drive, P1dB where
    # the gain first falls compression_db below it (interpolated in drive), Psat as the largest output, and the
    # worst of every stress and settling figure with the drive where it occurs
    proc sweep_figures {points} {
        variable compression_db
        if {[llength $points] < 2} {
            return -code error "a sweep needs two drive points or more, not [llength $points]"
        }
        set points [lsort -real -index 0 $points]
        lassign [lindex $points 0] low figures
        set small [dict get $figures gain_db]
        set result [dict create gain_db $small gain_at_dbm $low]

        set previous {}
        foreach point $points {
            lassign $point p figures
            set drop [expr {$small - [dict get $figures gain_db]}]
            if {$drop >= $compression_db} {
                lassign $previous p_before before drop_before
                set fraction [expr {($compression_db - $drop_before) / ($drop - $drop_before)}]
                set pout_before [dict get $before pout_dbm]
                dict set result p1db_dbm [expr {$pout_before + $fraction * ([dict get $figures pout_dbm] - $pout_before)}]
                dict set result p1db_in_dbm [expr {$p_before + $fraction * ($p - $p_before)}]
                break
            }
            set previous [list $p $figures $drop]
        }
        if {![dict exists $result p1db_dbm]} {
            return -code error "the gain falls by no more than [format %.2f $drop] dB up to [format %g $p] dBm, so P1dB is not in the sweep"
        }

        foreach {figure detail} {pout_dbm {} vce_cb_peak vce_cb_unit vce_ce_peak vce_ce_unit ic_unit_avg_ma ic_avg_unit
            ic_unit_peak_ma ic_peak_unit settle_db {} bias_step_mv bias_step_node base_step_mv base_step_node ic_step_pct {}
            passes {}} {
            set best {}
            foreach point $points {
                lassign $point p figures
                if {$best eq "" || [dict get $figures $figure] > [lindex $best 1]} {
                    set best [list $p [dict get $figures $figure] $figures]
                }
            }
            lassign $best p value figures
            set name [expr {$figure eq "pout_dbm" ? "psat_dbm" : $figure}]
            dict set result $name $value
            dict set result ${name}_at_dbm $p
            if {$detail ne ""} {
                dict set result ${name}_where [dict get $figures $detail]
            }
            if {$figure eq "pout_dbm"} {
                dict set result efficiency_pct [dict get $figures efficiency_pct]
            }
        }
        return $result
    }

    # what the bench prints; signoff judges every "name = number" line
    proc figure_lines {sweep} {
        set lines {}
        foreach {name format} {p1db_dbm %.3f psat_dbm %.3f gain_db %.3f vce_cb_peak %.4f vce_ce_peak %.4f
            ic_unit_avg_ma %.4f ic_unit_peak_ma %.4f settle_db %.5f efficiency_pct %.2f bias_step_mv %.4f base_step_mv %.4f
            ic_step_pct %.4f} {
            lappend lines "$name = [format $format [dict get $sweep $name]]"
        }
        lappend lines "passes = [dict get $sweep passes]"
        foreach {name words} {vce_cb_peak "peak cb vce" vce_ce_peak "peak ce vce" ic_unit_avg_ma "largest mean unit current"
            ic_unit_peak_ma "largest unit current" bias_step_mv "largest bias output step" base_step_mv "largest ce base step"} {
            lappend lines "# $words at [format %g [dict get $sweep ${name}_at_dbm]] dBm in [dict get $sweep ${name}_where]"
        }
        lappend lines "# Psat at [format %g [dict get $sweep psat_dbm_at_dbm]] dBm of drive, P1dB at\
            [format %.2f [dict get $sweep p1db_in_dbm]] dBm of drive, settle_db largest at [format %g [dict get $sweep settle_db_at_dbm]] dBm"
        return $lines
    }
}

namespace eval ::rumble::pa {
    # the driven mean bias

    # node -> {mean op}: the mean current drawn from each node that holds the bias over the last ten periods of a
    # pass, and its current at the pass's operating point, the first sample; a bias output's is its ammeter's, and
    # a ce base's the sum of its units' base currents
    proc bias_currents {waves units f0_hz} {
        variable interface_nets
        set times [column $waves time]
        set t2 [lindex $times end]
        set t1 [expr {$t2 - 10 * [period_s $f0_hz]}]
        set waves_of {}
        foreach net $interface_nets {
            dict lappend waves_of $net w_if_$net
        }
        foreach unit $units {
            if {[dict get $unit role] eq "ce"} {
                dict lappend waves_of [dict get $unit b] w_ib_[dict get $unit name]
            }
        }
        set currents {}
        dict for {node names} $waves_of {
            set mean 0.0
            set op 0.0
            foreach name $names {
                set wave [column $waves $name]
                set mean [expr {$mean + [::rumble::fourier::window_mean $times $wave $t1 $t2]}]
                set op [expr {$op + [lindex $wave 0]}]
            }
            dict set currents $node [list $mean $op]
        }
        return $currents
    }

    proc differences {currents} {
        return [dict map {net pair} $currents {expr {[lindex $pair 0] - [lindex $pair 1]}}]
    }

    # the sinks of the next pass: what the pass measured, except that bias_ce's gives up what the ce base sinks
    # add, as these draw through the ce feeds from bias_ce at the operating point and would else be counted twice
    proc next_sinks {sinks measured} {
        variable interface_nets
        set next $measured
        set added 0.0
        dict for {node value} $measured {
            if {$node ni $interface_nets} {
                set added [expr {$added + $value - [dict get $sinks $node]}]
            }
        }
        dict set next bias_ce [expr {[dict get $measured bias_ce] - $added}]
        return $next
    }

    # each sink a secant step on its own, x + (p - x) / (1 - s), where p is what next_sinks proposes at sinks x and s
    # the slope of p against x over the last two passes; a plain step p on the first pass or where x did not move.
    # Some sinks follow their proposals with a slope near -1, so that plain steps swing between two values; s is
    # kept between min_slope and max_slope, as the mean currents carry noise of about 1 uA that a free secant
    # would amplify.
    variable min_slope -1.0
    variable max_slope 0.5

    # node -> s: from the last two passes, or on a point's first pass the slope carried from the point before
    proc secant_slopes {sinks proposed before {carried {}}} {
        variable min_slope
        variable max_slope
        set slopes {}
        lassign $before sinks_before proposed_before
        dict for {node x} $sinks {
            set s 0.0
            if {$before eq ""} {
                if {[dict exists $carried $node]} {
                    set s [dict get $carried $node]
                }
            } elseif {[dict exists $sinks_before $node]} {
                set dx [expr {$x - [dict get $sinks_before $node]}]
                if {abs($dx) > 1e-12} {
                    set s [expr {min($max_slope, max($min_slope, ([dict get $proposed $node] - [dict get $proposed_before $node]) / $dx))}]
                }
            }
            dict set slopes $node $s
        }
        return $slopes
    }

    proc step_sinks {sinks proposed slopes} {
        return [dict map {node x} $sinks {
            expr {$x + ([dict get $proposed $node] - $x) / (1.0 - [dict get $slopes $node])}
        }]
    }

    # the largest change of a sink from a pass to what the pass measured, against its allowance of converge_ratio
    # of the mean current and converge_a; 1 or less where the pass started from the driven mean bias
    proc pass_change {sinks currents} {
        variable converge_ratio
        variable converge_a
        set worst 0.0
        dict for {node difference} [differences $currents] {
            if {![dict exists $sinks $node]} {
                return -code error "no sink current for $node"
            }
            set allowed [expr {$converge_ratio * abs([lindex [dict get $currents $node] 0]) + $converge_a}]
            set worst [expr {max($worst, abs($difference - [dict get $sinks $node]) / $allowed)}]
        }
        return $worst
    }

    # runs

    # the cell flat with the longest leads and the ammeters: {flat units}
    proc bench_flat {netlist cell leads_path} {
        set flat [::rumble::leads::flatten [::rumble::leads::parse [::rumble::ngspice::read_file $netlist] $netlist] $cell $netlist]
        set flat [::rumble::leads::insert $flat [longest_leads [::rumble::leads::read_table $leads_path]]]
        set units [core_units $flat]
        return [list [with_interface [with_ammeters $flat $units]] $units]
    }

    # every hbt's rise at the quiescent point, from an operating point with self-heating
    proc quiescent_rises {folder deck header balun flat cell} {
        set log [::rumble::sparam::run_bench $folder $deck $header [dict create \
            cells.spice [::rumble::leads::netlist_text $flat $cell] balun.sp [::rumble::ngspice::read_file $balun] \
            analysis.inc "[join [linsert [rise_lines $flat] 0 {.param amp_v=0}] \n]\n"]]
        return [read_rises $log $flat "$folder log"]
    }

    proc run_waves {folder deck header balun text lines columns {first_starts {}}} {
        ::rumble::sparam::run_bench $folder $deck $header [dict create cells.spice $text \
            balun.sp [::rumble::ngspice::read_file $balun] analysis.inc "[join $lines \n]\n"] $first_starts
        return [::rumble::fourier::read_waves [file join $folder wave.dat] [dict keys $columns]]
    }

    # a start for the next operating point: every saved node at the last pass's operating point, its first sample
    proc operating_start {waves columns} {
        set parts {}
        dict for {name expression} $columns {
            if {[string match v(*) $expression]} {
                lappend parts "$expression=[format %.6g [lindex [column $waves $name] 0]]"
            }
        }
        return [join $parts]
    }

    proc point_folder {root p_dbm} {
        return [file join $root drive_[format %g $p_dbm]]
    }

    # one drive point: search passes of the given periods, the first from the operating point that sinks give
    # and each next from the sinks that the last ones' mean currents give, until a pass starts from the bias that it
    # ends at; then passes of window_periods periods in the same way, as the later periods can still move, until
    # one starts from the bias that it ends at. Each operating point is tried first from the last one, start, and
    # the first secant step takes the slopes carried from the point before.
    # {figures sinks start slopes} of that pass, its waveform file removed after reading
    proc run_point {root deck header balun flat cell units p_dbm f0_hz sinks {start ""} {periods ""} {slopes {}}} {
        variable max_passes
        variable window_periods
        variable search_periods
        if {$periods eq ""} {
            set periods $search_periods
        }
        set columns [wave_columns $units]
        set folder [point_folder $root $p_dbm]
        set record [list "# passes at [format %g $p_dbm] dBm"]
        set before {}
        for {set pass 1} {$pass <= $max_passes} {incr pass} {
            set text [::rumble::leads::netlist_text [with_sinks $flat $sinks] $cell]
            set waves [run_waves $folder $deck $header $balun $text [point_lines $p_dbm $columns $f0_hz $periods] $columns \
                [expr {$start eq "" ? {} : [list $start]}]]
            set start [operating_start $waves $columns]
            set currents [bias_currents $waves $units $f0_hz]
            set change [pass_change $sinks $currents]
            lappend record [format "pass %d of %d periods: change %.4g" $pass $periods $change]
            dict for {node value} $sinks {
                lassign [dict get $currents $node] mean op
                lappend record [format "  %s sink %.6g A, mean %.6g A, at the operating point %.6g A" $node $value $mean $op]
            }
            ::rumble::char::write_file [file join $folder passes.txt] "[join $record \n]\n"
            if {$change <= 1 && $periods == $window_periods} {
                set figures [point_figures $waves $units $p_dbm $f0_hz]
                file delete [file join $folder wave.dat]
                return [list [dict merge $figures [dict create passes $pass pass_change $change]] $sinks $start $slopes]
            }
            if {$change <= 1} {
                set periods $window_periods
                continue
            }
            set proposed [next_sinks $sinks [differences $currents]]
            set slopes [secant_slopes $sinks $proposed $before $slopes]
            set next [step_sinks $sinks $proposed $slopes]
            set before [list $sinks $proposed]
            set sinks $next
        }
        return -code error "at [format %g $p_dbm] dBm the mean currents drawn from the bias nodes still move by\
            [format %.3g $change] times their allowance after $max_passes passes, see $folder"
    }

    # the drive points in rising order, each starting from the sources at which the one below it settled, as the
    # driven mean bias moves little from one point to the next: {p_dbm figures} pairs
    proc run_sweep {root deck header balun flat cell units drive f0_hz {report ""}} {
        set sinks [dict create]
        foreach node [sink_nodes $units] {
            dict set sinks $node 0.0
        }
        set start ""
        set points {}
        foreach p [lsort -real $drive] {
            lassign [run_point $root $deck $header $balun $flat $cell $units $p $f0_hz $sinks $start] figures sinks start
            if {$report ne ""} {
                {*}$report $p $figures
            }
            lappend points [list $p $figures]
        }
        return $points
    }

    # signoff's short form: the lowest drive for the small-signal gain, the two neighbours on the sweep's grid between
    # which the gain falls compression_db, the top drive and the coarse points below it, and then the grid point at
    # the vertex of a parabola through each local peak of the cb's vce and its neighbours, while that vertex may lie
    # within peak_within_v of the largest peak found
    variable short_first_dbm -4
    variable short_coarse_db {6 3 0}
    variable peak_within_v 0.005
    variable max_short_points 12
    # a cubic term compresses the gain in proportion to the input power, so the drop in dB grows a decade in 10 dB
    variable cubic_slope 0.1

    proc grid_key {p_dbm} {
        return [format %g $p_dbm]
    }

    proc grid_below {p_dbm} {
        variable low_dbm
        variable sweep_step_db
        return [expr {$low_dbm + $sweep_step_db * floor(($p_dbm - $low_dbm) / $sweep_step_db + 1e-9)}]
    }

    # the next drive point of the short form from the figures of the points run so far, p_dbm -> figures; "" once
    # every row's figure is found
    proc short_next {points} {
        variable low_dbm
        variable top_dbm
        variable short_coarse_db
        if {![dict exists $points [grid_key $low_dbm]]} {
            return [grid_key $low_dbm]
        }
        set next [compression_next $points]
        if {$next ne ""} {
            return $next
        }
        foreach below $short_coarse_db {
            set p [grid_key [expr {$top_dbm - $below}]]
            if {![dict exists $points $p]} {
                return $p
            }
        }
        return [peak_next $points]
    }

    # the grid point toward the neighbours between which the gain falls compression_db below its value at the lowest
    # drive, from a secant of the drop's logarithm through the two points nearest that fall; "" once both are run
    proc compression_next {points} {
        variable low_dbm
        variable top_dbm
        variable sweep_step_db
        variable compression_db
        variable short_first_dbm
        variable cubic_slope
        set small [dict get $points [grid_key $low_dbm] gain_db]
        set drops {}
        foreach p [lsort -real [dict keys $points]] {
            if {$p > $low_dbm} {
                dict set drops $p [expr {$small - [dict get $points $p gain_db]}]
            }
        }
        if {[dict size $drops] == 0} {
            return [grid_key $short_first_dbm]
        }
        set high ""
        set low $low_dbm
        dict for {p drop} $drops {
            if {$drop >= $compression_db} {
                set high $p
                break
            }
            set low $p
        }
        if {$high ne "" && $high - $low <= $sweep_step_db + 1e-9} {
            return ""
        }
        if {$high eq "" && $low >= $top_dbm - 1e-9} {
            return -code error "the gain falls by no more than [format %.2f [dict get $drops $low]] dB up to [format %g $low] dBm,\
                so P1dB is not in the short form"
        }

        set nearest [lsort -real -index 1 [lmap {p drop} $drops {
            expr {$drop > 0 ? [list $p [expr {abs(log10($drop / $compression_db))}]] : [continue]}
        }]]
        if {[llength $nearest] == 0} {
            set crossing [expr {$high eq "" ? $top_dbm : 0.5 * ($low + $high)}]
        } else {
            set a [lindex $nearest 0 0]
            set slope $cubic_slope
            if {[llength $nearest] > 1} {
                set b [lindex $nearest 1 0]
                set secant [expr {log10([dict get $drops $b] / [dict get $drops $a]) / ($b - $a)}]
                if {$secant > 0} {
                    set slope $secant
                }
            }
            set crossing [expr {$a + log10($compression_db / [dict get $drops $a]) / $slope}]
        }
        set next [expr {max($low + $sweep_step_db, [grid_below $crossing])}]
        if {$high ne ""} {
            set next [expr {min($high - $sweep_step_db, $next)}]
        }
        return [grid_key [expr {min($top_dbm, $next)}]]
    }

    # {x y} of the vertex of the parabola through three points, or the middle point where they bend no way down
    proc parabola_vertex {xa ya xb yb xc yc} {
        set den [expr {($xa - $xb) * ($xa - $xc) * ($xb - $xc)}]
        if {$den == 0} {
            return -code error "a parabola needs three drives apart, not $xa, $xb and $xc"
        }
        set a [expr {($xc * ($yb - $ya) + $xb * ($ya - $yc) + $xa * ($yc - $yb)) / $den}]
        set b [expr {($xc * $xc * ($ya - $yb) + $xb * $xb * ($yc - $ya) + $xa * $xa * ($yb - $yc)) / $den}]
        set c [expr {($xb * $xc * ($xb - $xc) * $ya + $xc * $xa * ($xc - $xa) * $yb + $xa * $xb * ($xa - $xb) * $yc) / $den}]
        if {$a >= 0} {
            return [list $xb $yb]
        }
        return [list [expr {-$b / (2 * $a)}] [expr {$c - $b * $b / (4 * $a)}]]
    }

    # the grid point at the vertex of the first local peak of the cb's vce whose neighbours are not both on the grid
    # beside it and whose vertex may come within peak_within_v of the largest peak; "" when there is none
    proc peak_next {points} {
        variable peak_within_v
        variable sweep_step_db
        set drive [lsort -real [dict keys $points]]
        set vce [lmap p $drive {dict get $points $p vce_cb_peak}]
        set largest [::tcl::mathfunc::max {*}$vce]
        for {set i 1} {$i < [llength $drive] - 1} {incr i} {
            lassign [lrange $drive $i-1 $i+1] a b c
            lassign [lrange $vce $i-1 $i+1] ya yb yc
            if {$yb < $ya || $yb < $yc || $c - $a <= 2 * $sweep_step_db + 1e-9} {
                continue
            }
            lassign [parabola_vertex $a $ya $b $yb $c $yc] at peak
            if {$peak < $largest - $peak_within_v} {
                continue
            }
            set next [grid_below [expr {$at + 0.5 * $sweep_step_db}]]
            # a vertex a quarter step or more off the peak it rounds to asks for the neighbour on its side, as the
            # parabola through points this far apart can miss a narrow peak
            if {$next == $b && abs($at - $b) >= 0.25 * $sweep_step_db} {
                set next [expr {$at < $b ? $b - $sweep_step_db : $b + $sweep_step_db}]
            }
            set next [expr {min($c - $sweep_step_db, max($a + $sweep_step_db, $next))}]
            if {![dict exists $points [grid_key $next]]} {
                return [grid_key $next]
            }
        }
        return ""
    }

    # sinks at p_dbm from the points settled so far, {p_dbm sinks} each: straight in drive power between the settled
    # points on either side, with no sink at no drive, or on from the two highest
    proc predict_sinks {settled p_dbm nodes} {
        set known [list [list 0.0 [dict create {*}[concat {*}[lmap node $nodes {list $node 0.0}]]]]]
        foreach item $settled {
            lassign $item p sinks
            lappend known [list [expr {10 ** ($p / 10.0)}] $sinks]
        }
        set known [lsort -real -index 0 $known]
        if {[llength $known] == 1} {
            return [lindex $known 0 1]
        }
        set x [expr {10 ** ($p_dbm / 10.0)}]
        set upper 1
        while {$upper < [llength $known] - 1 && [lindex $known $upper 0] < $x} {
            incr upper
        }
        lassign [lindex $known $upper-1] xa sa
        lassign [lindex $known $upper] xb sb
        return [dict map {node -} [lindex $known 0 1] {
            if {![dict exists $sa $node] || ![dict exists $sb $node]} {
                return -code error "no settled sink for $node"
            }
            set ya [dict get $sa $node]
            expr {$ya + ([dict get $sb $node] - $ya) * ($x - $xa) / ($xb - $xa)}
        }]
    }

    # the short form's points in the order short_next gives them, each from the sinks that the points settled so
    # far predict and with passes of window_periods alone: {p_dbm figures} pairs in rising drive
    proc run_short {root deck header balun flat cell units f0_hz {report ""}} {
        variable window_periods
        variable max_short_points
        set nodes [sink_nodes $units]
        set points {}
        set settled {}
        set start ""
        set slopes {}
        while {[set p [short_next $points]] ne ""} {
            if {[dict size $points] >= $max_short_points} {
                return -code error "the short form wants a drive point more than its $max_short_points, at $p dBm after\
                    [join [dict keys $points] {, }] dBm"
            }
            lassign [run_point $root $deck $header $balun $flat $cell $units $p $f0_hz [predict_sinks $settled $p $nodes] \
                $start $window_periods $slopes] figures sinks start slopes
            dict set points $p $figures
            lappend settled [list $p $sinks]
            if {$report ne ""} {
                {*}$report $p $figures
            }
        }
        return [lmap p [lsort -real [dict keys $points]] {list $p [dict get $points $p]}]
    }

    proc point_comment {p figures} {
        puts [format "# drive %g dBm: output %.3f dBm, gain %.3f dB, settle %.5f dB, cb vce %.3f V, ce vce %.3f V,\
            %d passes" $p [dict get $figures pout_dbm] [dict get $figures gain_db] [dict get $figures settle_db] \
            [dict get $figures vce_cb_peak] [dict get $figures vce_ce_peak] [dict get $figures passes]]
    }

    proc options {} {
        return {
            {spec.arg specs/cascode135.tcl "spec file"}
            {leads.arg benches/leads.csv "lead table"}
            {deck.arg benches/pa.sp "bench deck"}
            {balun.arg benches/models/balun.sp "balun model"}
            {cell.arg cascode135 "top cell of the netlist"}
        }
    }

    # the bench under signoff: the quiescent rises, then the short form's drive points
    proc main {arguments} {
        set usage "benches/pa.tcl \[options\]"
        if {[catch {::cmdline::getoptions arguments [options] $usage} values]} {
            return -code error $values
        }
        if {[llength $arguments] > 0} {
            return -code error "benches/pa.tcl takes options only, not [list $arguments]"
        }
        set netlist [::rumble::sparam::env_path SIGNOFF_NETLIST]
        set header [::rumble::sparam::env_path SIGNOFF_HEADER]
        set root [::rumble::sparam::env_path SIGNOFF_DIR]

        set spec [::rumble::spec::read_spec [dict get $values spec]]
        set f0_hz [expr {[dict get $spec f0_ghz] * 1e9}]
        set cell [dict get $values cell]
        set deck [dict get $values deck]
        set balun [dict get $values balun]
        lassign [bench_flat $netlist $cell [dict get $values leads]] flat units
        set held [held_flat $flat [quiescent_rises [file join $root op] $deck $header $balun $flat $cell]]

        set points [run_short $root $deck $header $balun $held $cell $units $f0_hz [namespace code point_comment]]
        puts [join [figure_lines [sweep_figures $points]] \n]
        puts "# drive points [join [lmap point $points {lindex $point 0}] { }] dBm"
        puts [format "# cpu time %.1f s" [::rumble::ngspice::cpu_seconds]]
    }
}

namespace eval ::rumble::pa {
    # the bias network's own settling, without drive: a step of load current out of a bias node at step_at_s,
    # followed to step_stop_s

    variable step_a 20e-6
    variable step_at_s 1e-9
    variable step_stop_s 300e-9
    variable step_nodes {bias_cb bias_ce}

    proc step_lines {columns} {
        variable step_stop_s
        set lines [list {.param amp_v=0} .control "save [join [lsort -unique [dict values $columns]]]" \
            [format "tran 10p %.6g 0 20p" $step_stop_s]]
        dict for {name expression} $columns {
            lappend lines "let $name = $expression"
        }
        lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata wave.dat [join [dict keys $columns]]" .endc
        return $lines
    }

    # a sink of step_a out of node from step_at_s
    proc with_step {flat node} {
        variable step_a
        variable step_at_s
        if {$node ni [::rumble::leads::nets $flat]} {
            return -code error "no node $node to step"
        }
        set ramp [expr {$step_at_s + 1e-12}]
        dict lappend flat elements [list istep [list $node 0] [list dc 0 pwl(0 0 $step_at_s 0 $ramp $step_a)]]
        return $flat
    }

    # {change_v left settle_s} of a step response: its change, the share of it still to come one window after the
    # step, and the time from the step after which it stays within one hundredth of it; the last sample is taken
    # as final, and a response that changes by no more than still_v has neither
    proc step_figures {times values f0_hz still_v} {
        variable step_at_s
        variable window_periods
        set before [value_at $times $values $step_at_s]
        set final [lindex $values end]
        set change [expr {$final - $before}]
        if {abs($change) <= $still_v} {
            return [list $change 0.0 0.0]
        }
        set window_end [expr {$step_at_s + $window_periods * [period_s $f0_hz]}]
        set left [expr {($final - [value_at $times $values $window_end]) / $change}]
        set settle 0.0
        foreach t $times v $values {
            if {$t > $step_at_s && abs($v - $final) > 0.01 * abs($change)} {
                set settle [expr {$t - $step_at_s}]
            }
        }
        return [list $change $left $settle]
    }
}
