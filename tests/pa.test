package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1

set scratch [file join [temporaryDirectory] pa_scratch]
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

set f0 135e9
set period [expr {1.0 / $f0}]
set pi 3.141592653589793

# a cell flat as leads::flatten gives it: two cb and two ce units on the outputs and mid nodes
set flat [dict create ports {inp inn outp outn vcc vdd gnd sub} elements {
    {xcore_xcb_p1 {outn xcore_bcb_p xcore_mid_p sub} {npn13g2 nx=1}}
    {xcore_xcb_n1 {outp xcore_bcb_n xcore_mid_n sub} {npn13g2 nx=1}}
    {xcore_xce_p1_xq1 {xcore_mid_p xcore_base_p xcore_emit_p1 sub} {npn13g2 nx=1}}
    {xcore_xce_n1_xq1 {xcore_mid_n xcore_base_n xcore_emit_n1 sub} {npn13g2 nx=1}}
    {xbias_xqr {bias_ce xbias_nbr xbias_er sub} {npn13g2 nx=1}}
    {xcore_xfeed_p {bias_ce xcore_base_p sub} {rppd w=0.5u l=1.4u b=0}}
}]

# waveforms on an uneven grid of about 64 steps a period over count periods; each column a proc of t
proc waves_of {count columns} {
    set times {}
    set t 0.0
    set step [expr {$::period / 64.0}]
    set k 0
    while {$t < $count * $::period} {
        lappend times $t
        set t [expr {$t + $step * (($k % 2) ? 1.3 : 0.7)}]
        incr k
    }
    lappend times [expr {$count * $::period}]
    set waves [dict create time $times]
    dict for {name body} $columns {
        set lambda [list t $body]
        dict set waves $name [lmap t $times {apply $lambda $t}]
    }
    return $waves
}

proc sine {amplitude t {offset 0}} {
    expr {$offset + $amplitude * sin(2 * $::pi * $::f0 * $t)}
}

# the columns of point_figures for the test flat's units, with the cb and ce waves given
proc point_columns {out cb_p cb_n ce_p ce_n ic_p ic_n} {
    set columns [dict create w_out $out w_feed {expr {0.02}} w_vcc {expr {2.5}}]
    foreach name {xcore_xcb_p1 xcore_xcb_n1 xcore_xce_p1_xq1 xcore_xce_n1_xq1} c [list $cb_p $cb_n $ce_p $ce_n] \
        ic [list $ic_p $ic_n $ic_p $ic_n] {
        dict set columns w_c_$name $c
        dict set columns w_e_$name {expr {0.0}}
        dict set columns w_ic_$name $ic
    }
    foreach node {bias_ce bias_cb xcore_bcb_p xcore_bcb_n xcore_base_p xcore_base_n} {
        dict set columns w_bias_$node {expr {1.2}}
    }
    return $columns
}

set units [::rumble::pa::core_units $flat]

test pa-1.1 {0 dBm available from 50 ohm a side is 0.4472 V a side, and A^2/(4R) gives it back} {
    set a [::rumble::pa::drive_amplitude_v 0 50]
    list [near $a 0.4472136 1e-6] [near [expr {$a * $a / 200.0}] 1e-3 1e-12]
} {ok ok}

test pa-1.2 {a drive that is no number fails} -body {
    ::rumble::pa::drive_amplitude_v high 50
} -returnCodes error -match glob -result {drive high dBm from 50 ohm*}

test pa-1.3 {the full sweep runs from -20 to 10 dBm in 31 points, and holds the short form's coarse points} {
    set sweep [::rumble::pa::sweep_drive_dbm]
    list [llength $sweep] [lindex $sweep 0] [lindex $sweep end] \
        [lmap below $::rumble::pa::short_coarse_db {expr {$::rumble::pa::top_dbm - $below in $sweep}}]
} {31 -20 10 {1 1 1}}

test pa-2.1 {the longest leads take the largest of each lead's values} {
    set table {{lead cb_p group cb l_ph {0 0.5 1} r_ohm 0} {lead ground group ground l_ph 1 r_ohm {0 2}}}
    lmap row [::rumble::pa::longest_leads $table] {list [dict get $row l_ph] [dict get $row r_ohm]}
} {{1 0} {1 2}}

test pa-2.2 {cb units sit on the outputs, ce units on a cb emitter, and the bias hbt is neither} {
    lmap unit $units {list [dict get $unit name] [dict get $unit role]}
} {{xcore_xcb_p1 cb} {xcore_xcb_n1 cb} {xcore_xce_p1_xq1 ce} {xcore_xce_n1_xq1 ce}}

test pa-2.3 {a netlist with no cb unit fails} -body {
    set other [dict replace $flat ports {inp inn a b vcc vdd gnd sub}]
    ::rumble::pa::core_units $other
} -returnCodes error -match glob -result {no cb unit in the netlist*}

test pa-2.4 {a netlist with no ce unit fails} -body {
    set elements [lrange [dict get $flat elements] 0 1]
    ::rumble::pa::core_units [dict replace $flat elements $elements]
} -returnCodes error -match glob -result {no ce unit in the netlist*}

test pa-2.5 {each unit's collector, and each ce unit's base, moves behind an ammeter of its own} {
    set metered [::rumble::pa::with_ammeters $flat $units]
    set elements [dict get $metered elements]
    list [lindex $elements 0 1] [lindex $elements 2 1] [lindex $elements end-5] [lrange $elements end-1 end] [llength $elements]
} {{xcore_xcb_p1_c xcore_bcb_p xcore_mid_p sub} {xcore_xce_p1_xq1_c xcore_xce_p1_xq1_b xcore_emit_p1 sub} {vic_xcore_xcb_p1 {outn xcore_xcb_p1_c} {dc 0}} {{vic_xcore_xce_n1_xq1 {xcore_mid_n xcore_xce_n1_xq1_c} {dc 0}} {vib_xcore_xce_n1_xq1 {xcore_base_n xcore_xce_n1_xq1_b} {dc 0}}} 12}

test pa-2.6 {an ammeter whose node is taken fails} -body {
    set elements [linsert [dict get $flat elements] end {r1 {xcore_xcb_p1_c 0} 1}]
    ::rumble::pa::with_ammeters [dict replace $flat elements $elements] $units
} -returnCodes error -match glob -result {the ammeter of xcore_xcb_p1 clashes*}

test pa-2.7 {every hbt is held at its rise and the resistor is left alone} {
    set rises {xcore_xcb_p1 21.5 xcore_xcb_n1 21.4 xcore_xce_p1_xq1 16.4 xcore_xce_n1_xq1 16.3 xbias_xqr 15.7}
    set held [::rumble::pa::held_flat $flat $rises]
    list [lindex [dict get $held elements] 0 2] [lindex [dict get $held elements] end 2]
} {{npn13g2 nx=1 selft=0 dtemp=21.5} {rppd w=0.5u l=1.4u b=0}}

test pa-2.8 {an hbt with no rise fails} -body {
    ::rumble::pa::held_flat $flat {xcore_xcb_p1 21.5}
} -returnCodes error -result {no thermal rise for xcore_xcb_n1}

test pa-2.9 {an hbt that sets its own temperature fails} -body {
    set elements [lreplace [dict get $flat elements] 0 0 {xcore_xcb_p1 {outn b e sub} {npn13g2 nx=1 dtemp=3}}]
    ::rumble::pa::held_flat [dict replace $flat elements $elements] {xcore_xcb_p1 1}
} -returnCodes error -result {xcore_xcb_p1 sets selft or dtemp already}

test pa-3.1 {a pass runs 40 periods from the operating point at 64 steps a period, saving every column} {
    set lines [::rumble::pa::point_lines 0 {w_out v(out) w_ic_x i(v.xdut.vic_x)} $f0]
    set tran [lsearch -inline -glob $lines tran*]
    lassign $tran - step stop start
    list [near [expr {$stop / $period}] 40 1e-9] $start [near [expr {$period / $step}] 64 1e-3] \
        [lsearch -inline -glob $lines save*] [lrange $lines 0 1]
} {ok 0 ok {save i(v.xdut.vic_x) v(out)} {{.param amp_v=0.447214} {.options reltol=1e-5}}}

test pa-3.7 {a search pass runs the periods it is given} {
    set tran [lsearch -inline -glob [::rumble::pa::point_lines 0 {w_out v(out)} $f0 20] tran*]
    near [expr {[lindex $tran 2] / $period}] 20 1e-9
} ok

# the test flat with the bias cell's outputs joined to the core
set joined [dict replace $flat elements [concat [dict get $flat elements] {
    {xbias_xh2 {bias_cb xbias_nh vcc vcc} {sg13_hv_pmos w=200u l=1u m=30}}
    {xcore_xstab_p {xcore_bcb_p bias_cb sub} {rsil w=54u l=2.57u b=0}}
    {ltie {bias_cb_tie bias_cb} {2e-12}}
}]]

test pa-3.2 {each bias output splits into the bias cell's side and the core's behind an ammeter} {
    set elements [dict get [::rumble::pa::with_interface $joined] elements]
    list [lindex $elements 4 1] [lindex $elements 5 1] [lindex $elements 6 1] [lindex $elements 7 1] [lindex $elements 8 1] \
        [lrange $elements end-1 end]
} {{bias_ce xbias_nbr xbias_er sub} {bias_ce_core xcore_base_p sub} {bias_cb xbias_nh vcc vcc} {xcore_bcb_p bias_cb_core sub} {bias_cb_tie bias_cb_core} {{vi_bias_ce {bias_ce bias_ce_core} {dc 0}} {vi_bias_cb {bias_cb bias_cb_core} {dc 0}}}}

test pa-3.3 {a bias output with no element of the bias cell fails} -body {
    ::rumble::pa::with_interface $flat
} -returnCodes error -result {net bias_cb does not join the bias cell (xbias_*) to the core}

test pa-3.4 {the sinks of a pass draw from each node that holds the bias and step to 0 in the first picosecond} {
    lrange [dict get [::rumble::pa::with_sinks $flat {bias_ce 2e-5 xcore_base_p -1e-6}] elements] end-1 end
} {{is_bias_ce {bias_ce 0} {dc 2e-05 pwl(0 2e-05 1e-12 0)}} {is_xcore_base_p {xcore_base_p 0} {dc -1e-06 pwl(0 -1e-06 1e-12 0)}}}

test pa-3.5 {the nodes that hold the bias are the bias outputs and the ce bases} {
    ::rumble::pa::sink_nodes $units
} {bias_ce bias_cb xcore_base_p xcore_base_n}

test pa-3.6 {the saved columns hold the load, each unit's terminals and current, and the bias nodes} {
    set columns [::rumble::pa::wave_columns $units]
    list [dict get $columns w_c_xcore_xcb_p1] [dict get $columns w_e_xcore_xce_p1_xq1] [dict get $columns w_ic_xcore_xcb_n1] \
        [dict get $columns w_bias_bias_ce] [dict exists $columns w_bias_xcore_base_n] [dict get $columns w_if_bias_cb]
} {v(outn) v(xdut.xcore_emit_p1) i(v.xdut.vic_xcore_xcb_n1) v(xdut.bias_ce) 1 i(v.xdut.vi_bias_cb)}

test pa-4.1 {the extremes of a sine take the interpolated ends and every sample between} {
    set waves [waves_of 3 {v {sine 1.0 $t 2.0}}]
    lassign [::rumble::pa::window_extremes [dict get $waves time] [dict get $waves v] 0 [expr {3 * $period}]] low high
    list [near $low 1.0 2e-3] [near $high 3.0 2e-3]
} {ok ok}

test pa-4.2 {extremes outside the samples fail} -body {
    set waves [waves_of 3 {v {sine 1.0 $t}}]
    ::rumble::pa::window_extremes [dict get $waves time] [dict get $waves v] 0 [expr {4 * $period}]
} -returnCodes error -match glob -result {window *is not inside the samples*}

test pa-4.3 {period means of a sine on an offset give the offset, and of a ramp its middle} {
    set waves [waves_of 5 {v {sine 1.0 $t 2.4} r {expr {$t / $::period}}}]
    set sines [::rumble::pa::period_means [dict get $waves time] [dict get $waves v] 0.0 $period 5]
    set ramps [::rumble::pa::period_means [dict get $waves time] [dict get $waves r] 0.0 $period 5]
    list [near [lindex $sines 2] 2.4 1e-3] [near [lindex $ramps 0] 0.5 1e-9] [near [lindex $ramps 4] 4.5 1e-9]
} {ok ok ok}

test pa-4.4 {period means past the samples fail} -body {
    set waves [waves_of 5 {v {sine 1.0 $t}}]
    ::rumble::pa::period_means [dict get $waves time] [dict get $waves v] 0.0 $period 6
} -returnCodes error -match glob -result {6 periods from 0.0 s run past the samples*}

# the bias currents in a pass: each steps from its operating point to a mean of 30 or 5 uA, and each ce base
# current from 10 to 12 uA
proc pass_waves {} {
    waves_of 40 {
        w_if_bias_ce {expr {$t == 0 ? 25e-6 : 30e-6 + 5e-6 * sin(2 * $::pi * $::f0 * $t)}}
        w_if_bias_cb {expr {$t == 0 ? 4e-6 : 5e-6}}
        w_ib_xcore_xce_p1_xq1 {expr {$t == 0 ? 10e-6 : 12e-6}}
        w_ib_xcore_xce_n1_xq1 {expr {$t == 0 ? 10e-6 : 12e-6 + 1e-6 * sin(2 * $::pi * $::f0 * $t)}}
    }
}

test pa-5.1 {a pass's bias currents are their means over periods 31-40 and their values at the operating point} {
    set currents [::rumble::pa::bias_currents [pass_waves] $units $f0]
    lassign [dict get $currents bias_ce] mean op
    lassign [dict get $currents bias_cb] cb_mean cb_op
    lassign [dict get $currents xcore_base_n] base_mean base_op
    list [near $mean 30e-6 2e-8] $op [near $cb_mean 5e-6 1e-15] $cb_op [near $base_mean 12e-6 1e-8] $base_op [dict keys $currents]
} {ok 2.5e-5 ok 4e-6 ok 1e-5 {bias_ce bias_cb xcore_base_p xcore_base_n}}

test pa-5.2 {a pass whose sinks carried the differences it measured has started from the driven mean bias} {
    set currents [::rumble::pa::bias_currents [pass_waves] $units $f0]
    expr {[::rumble::pa::pass_change [::rumble::pa::differences $currents] $currents] <= 1}
} 1

test pa-5.3 {a sink 0.81 uA off a difference on a 30 uA mean is past its allowance of 0.8 uA, 0.79 uA is within} {
    set currents {bias_ce {30e-6 25e-6} bias_cb {5e-6 4e-6}}
    list [expr {[::rumble::pa::pass_change {bias_ce 5.81e-6 bias_cb 1e-6} $currents] <= 1}] \
        [expr {[::rumble::pa::pass_change {bias_ce 5.79e-6 bias_cb 1e-6} $currents] <= 1}] \
        [expr {[::rumble::pa::pass_change {bias_ce 5e-6 bias_cb 0.44e-6} $currents] <= 1}] \
        [expr {[::rumble::pa::pass_change {bias_ce 5e-6 bias_cb 0.46e-6} $currents] <= 1}]
} {0 1 0 1}

test pa-5.4 {the largest change is the worst of the outputs, whichever it is} {
    set currents {bias_ce {30e-6 25e-6} bias_cb {5e-6 4e-6}}
    list [format %.3f [::rumble::pa::pass_change {bias_ce 6.6e-6 bias_cb 1e-6} $currents]] \
        [format %.3f [::rumble::pa::pass_change {bias_ce 5e-6 bias_cb 2.1e-6} $currents]]
} {2.000 2.000}

test pa-5.9 {the next sinks take what a pass measured, bias_ce less what the ce base sinks add} {
    set next [::rumble::pa::next_sinks {bias_ce 1e-5 bias_cb 0 xcore_base_p 1e-6 xcore_base_n 1e-6} \
        {bias_ce 2e-5 bias_cb 1e-6 xcore_base_p 3e-6 xcore_base_n 2e-6}]
    list [near [dict get $next bias_ce] 1.7e-5 1e-12] [dict get $next bias_cb] [dict get $next xcore_base_p]
} {ok 1e-6 3e-6}

test pa-5.10 {a secant step takes the slope of the proposals, halving a swing of slope -1 and capping a slope of 3} {
    set sinks {a 1.0 b 2.0 c 5.0 d 2.0}
    set proposed {a 3.0 b 1.0 c 6.0 d 1.0}
    set next [::rumble::pa::step_sinks $sinks $proposed [::rumble::pa::secant_slopes $sinks $proposed \
        {{a 0.0 b 4.0 c 5.0 d 4.0} {a 0.0 b -1.0 c 7.0 d -5.0}}]]
    list [near [dict get $next a] 5.0 1e-9] [near [dict get $next b] 1.5 1e-9] [near [dict get $next c] 6.0 1e-9] \
        [near [dict get $next d] 1.5 1e-9]
} {ok ok ok ok}

test pa-5.11 {a first pass takes the plain proposal} {
    ::rumble::pa::step_sinks {a 1.0} {a 3.0} [::rumble::pa::secant_slopes {a 1.0} {a 3.0} {}]
} {a 3.0}

test pa-5.12 {the next operating point starts from every saved node's first sample, and from no current} {
    ::rumble::pa::operating_start {time {0 1e-12} w_out {0.1 0.2} w_ic_x {1e-3 2e-3} w_bias_bias_ce {1.2 1.3}} \
        {w_out v(out) w_ic_x i(v.xdut.vic_x) w_bias_bias_ce v(xdut.bias_ce)}
} {v(out)=0.1 v(xdut.bias_ce)=1.2}

test pa-5.5 {an output missing from the sinks fails} -body {
    ::rumble::pa::pass_change {bias_ce 0} {bias_ce {30e-6 25e-6} bias_cb {5e-6 4e-6}}
} -returnCodes error -result {no sink current for bias_cb}

test pa-5.6 {a step response gives the share left after one window and the time it takes to settle within 1 %} {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-10}]
        lappend times $t
        lappend values [expr {$t <= 1e-9 ? 2.0 : 2.0 - 0.01 * (1 - exp(-($t - 1e-9) / 10e-9))}]
    }
    lassign [::rumble::pa::step_figures $times $values $f0 20e-6] change left settle
    list [near $change -0.01 1e-5] [near $left [expr {exp(-40 * $period / 10e-9)}] 2e-3] [near [expr {$settle * 1e9}] 46.0 0.2]
} {ok ok ok}

test pa-5.7 {a node that moves less than still_v has settled at once} {
    lassign [::rumble::pa::step_figures {0 1e-9 2e-9 3e-7} {1.0 1.0 1.00001 1.00001} $f0 20e-6] change left settle
    list [near $change 1e-5 1e-12] $left $settle
} {ok 0.0 0.0}

test pa-5.8 {a step out of a node the netlist lacks fails} -body {
    ::rumble::pa::with_step $flat bias_nowhere
} -returnCodes error -result {no node bias_nowhere to step}

# one point's waves: 0.8 V on the load, cb vce of 3.0 and 3.2 V peaks, ce of 1.0 and 0.9 V, unit currents
# averaging 2.0 and 2.5 mA; the load steps up 1 % in power after period 35 when stepped is set
proc point_waves {stepped {swap 0}} {
    set out [expr {$stepped ? {expr {($t > 35 * $::period ? 0.8 * sqrt(1.01) : 0.8) * sin(2 * $::pi * $::f0 * $t)}}
        : {sine 0.8 $t}}]
    set cb [list {sine 1.0 $t 2.0} {sine 1.0 $t 2.2}]
    set ce [list {sine 0.3 $t 0.7} {sine 0.3 $t 0.6}]
    set ic [list {sine 1e-3 $t 2.0e-3} {sine 1e-3 $t 2.5e-3}]
    if {$swap} {
        foreach name {cb ce ic} {
            set $name [lreverse [set $name]]
        }
    }
    waves_of 40 [point_columns $out {*}$cb {*}$ce {*}$ic]
}

test pa-6.1 {a point's power, gain, peaks, currents and efficiency against the hand values} {
    set figures [::rumble::pa::point_figures [point_waves 0] $units 0 $f0]
    set pout_w [expr {0.8 * 0.8 / 100.0}]
    list [near [dict get $figures pout_dbm] [expr {10 * log10($pout_w / 1e-3)}] 0.02] \
        [near [dict get $figures gain_db] [expr {10 * log10($pout_w / 1e-3)}] 0.02] \
        [near [dict get $figures vce_cb_peak] 3.2 2e-3] [dict get $figures vce_cb_unit] \
        [near [dict get $figures vce_ce_peak] 1.0 2e-3] [dict get $figures vce_ce_unit] \
        [near [dict get $figures ic_unit_avg_ma] 2.5 1e-3] [dict get $figures ic_avg_unit] \
        [near [dict get $figures efficiency_pct] [expr {100 * $pout_w / (2.5 * 0.02)}] 0.1] \
        [near [dict get $figures settle_db] 0 1e-3] [near [dict get $figures bias_step_mv] 0 1e-9]
} {ok ok ok xcore_xcb_n1 ok xcore_xce_p1_xq1 ok xcore_xcb_n1 ok ok ok}

test pa-6.2 {the same waves with the halves swapped pick the other units} {
    set figures [::rumble::pa::point_figures [point_waves 0 1] $units 0 $f0]
    list [dict get $figures vce_cb_unit] [dict get $figures vce_ce_unit] [dict get $figures ic_avg_unit] \
        [near [dict get $figures vce_cb_peak] 3.2 2e-3]
} {xcore_xcb_p1 xcore_xce_n1_xq1 xcore_xcb_p1 ok}

test pa-6.3 {a 1 % step in output power between the two halves of the last ten periods gives 0.043 dB} {
    near [dict get [::rumble::pa::point_figures [point_waves 1] $units 0 $f0] settle_db] [expr {10 * log10(1.01)}] 1e-3
} ok

test pa-6.6 {a step of a ce base counts as a base step and one of bias_cb as a bias step} {
    set waves [point_waves 0]
    set times [dict get $waves time]
    dict set waves w_bias_xcore_base_n [lmap t $times {expr {$t > 35 * $period ? 1.202 : 1.2}}]
    dict set waves w_bias_bias_cb [lmap t $times {expr {$t > 35 * $period ? 1.2003 : 1.2}}]
    set figures [::rumble::pa::point_figures $waves $units 0 $f0]
    list [near [dict get $figures bias_step_mv] 0.3 0.01] [dict get $figures bias_step_node] \
        [near [dict get $figures base_step_mv] 2.0 0.05] [dict get $figures base_step_node]
} {ok bias_cb ok xcore_base_n}

test pa-6.4 {a feed that carries no current into the cell fails} -body {
    set waves [point_waves 0]
    dict set waves w_feed [lmap x [dict get $waves w_feed] {expr {-$x}}]
    ::rumble::pa::point_figures $waves $units 0 $f0
} -returnCodes error -match glob -result {the collector feed carries -20 mA*}

test pa-6.5 {a missing waveform fails} -body {
    ::rumble::pa::point_figures [dict remove [point_waves 0] w_bias_bias_cb] $units 0 $f0
} -returnCodes error -result {no waveform w_bias_bias_cb}

# a sweep whose gain is 12 dB up to 0 dBm and falls 0.5 dB a dB of drive above it
proc sweep_points {{peak_at 10}} {
    set points {}
    foreach p {-20 -10 -8 -6 -4 -2 0 2 4 6 8 10} {
        set gain [expr {$p <= 0 ? 12.0 : 12.0 - 0.5 * $p}]
        set pout [expr {$p + $gain}]
        set vce [expr {$p == $peak_at ? 3.5 : 3.0}]
        lappend points [list $p [dict create pout_dbm $pout gain_db $gain settle_db [expr {$p == -8 ? 0.02 : 0.001}] \
            vce_cb_peak $vce vce_cb_unit u$p vce_ce_peak 1.0 vce_ce_unit c$p ic_unit_avg_ma 2.0 ic_avg_unit a$p \
            ic_unit_peak_ma 4.0 ic_peak_unit k$p bias_step_mv 0.1 bias_step_node bias_ce base_step_mv 0.5 \
            base_step_node xcore_base_p ic_step_pct 0.01 \
            efficiency_pct [expr {$p * 1.5}] idc_ma 20 passes [expr {$p > 0 ? 3 : 1}]]]
    }
    return $points
}

test pa-7.1 {P1dB is interpolated where the gain has fallen 1 dB, at 2 dBm of drive and 13 dBm out} {
    set sweep [::rumble::pa::sweep_figures [sweep_points]]
    list [near [dict get $sweep p1db_in_dbm] 2 1e-9] [near [dict get $sweep p1db_dbm] 13 1e-9] \
        [near [dict get $sweep gain_db] 12 1e-9]
} {ok ok ok}

test pa-7.2 {Psat is the largest output, with the efficiency of its point, in either order of the points} {
    set forward [::rumble::pa::sweep_figures [sweep_points]]
    set backward [::rumble::pa::sweep_figures [lreverse [sweep_points]]]
    list [dict get $forward psat_dbm] [dict get $forward psat_dbm_at_dbm] [dict get $forward efficiency_pct] \
        [dict get $backward psat_dbm] [dict get $backward psat_dbm_at_dbm]
} {17.0 10 15.0 17.0 10}

test pa-7.3 {the largest stress is found at the point that holds it, first or last} {
    set middle [::rumble::pa::sweep_figures [sweep_points -6]]
    set last [::rumble::pa::sweep_figures [sweep_points 10]]
    list [dict get $middle vce_cb_peak] [dict get $middle vce_cb_peak_where] [dict get $last vce_cb_peak_at_dbm] \
        [dict get $middle settle_db] [dict get $middle settle_db_at_dbm]
} {3.5 u-6 10 0.02 -8}

test pa-7.4 {a sweep that never compresses by 1 dB fails} -body {
    ::rumble::pa::sweep_figures [lmap point [sweep_points] {
        lassign $point p figures
        list $p [dict replace $figures gain_db 12.0 pout_dbm [expr {$p + 12.0}]]
    }]
} -returnCodes error -match glob -result {the gain falls by no more than 0.00 dB up to 10 dBm*}

test pa-7.5 {a gain that falls 1.001 dB is compressed, and one that falls 0.999 dB is not} {
    set points [lmap point [sweep_points] {
        lassign $point p figures
        list $p [dict replace $figures gain_db [expr {$p == 10 ? 10.999 : 12.0}] pout_dbm [expr {$p + ($p == 10 ? 10.999 : 12.0)}]]
    }]
    set just [dict get [::rumble::pa::sweep_figures $points] p1db_in_dbm]
    set points [lmap point $points {
        lassign $point p figures
        list $p [dict replace $figures gain_db [expr {$p == 10 ? 11.001 : 12.0}]]
    }]
    list [near $just 9.998 1e-3] [catch {::rumble::pa::sweep_figures $points}]
} {ok 1}

test pa-7.6 {a sweep of one point fails} -body {
    ::rumble::pa::sweep_figures [lrange [sweep_points] 0 0]
} -returnCodes error -result {a sweep needs two drive points or more, not 1}

test pa-7.7 {the printed figures are the rows' names, each with a number} {
    set lines [::rumble::pa::figure_lines [::rumble::pa::sweep_figures [sweep_points]]]
    lmap line $lines {expr {[regexp {^([a-z_0-9]+) = [-0-9.]+$} $line -> name] ? $name : [continue]}}
} {p1db_dbm psat_dbm gain_db vce_cb_peak vce_ce_peak ic_unit_avg_ma ic_unit_peak_ma settle_db efficiency_pct bias_step_mv base_step_mv ic_step_pct passes}

test pa-8.1 {a gain 0.299 dB from the S-parameters is within, 0.301 dB is not, either sign} {
    set sweep [dict create tt [list [list -20 {gain_db 12.299}]] slow_hot [list [list -20 {gain_db 11.701}]] \
        fast_cold [list [list -20 {gain_db 12.301}]] sf_res_bcs [list [list -20 {gain_db 11.097}]]]
    set gains {tt 12.0 slow_hot 12.0 fast_cold 12.0 sf_res_bcs 11.398}
    lmap row [::rumble::pa::gain_rows $sweep $gains] {lindex $row 4}
} {1 1 0 0}

test pa-8.8 {the CE's nearest approach to BVCEO is the largest peak of the corners, in either order} {
    set one [dict create tt {vce_ce_peak 1.30 vce_ce_peak_at_dbm 10 vce_ce_peak_where u1} \
        fast_cold {vce_ce_peak 1.355 vce_ce_peak_at_dbm 8 vce_ce_peak_where u2}]
    set two [dict create fast_cold [dict get $one fast_cold] tt [dict get $one tt]]
    list [::rumble::pa::ce_sentence $one] [string equal [::rumble::pa::ce_sentence $one] [::rumble::pa::ce_sentence $two]]
} {{The CE's Vce comes nearest NPN13G2_BVCEO (1.4 V) at fast_cold and 8 dBm of drive, 1.3550 V in u2, 45 mV under the limit.} 1}

test pa-8.2 {a missing sweep fails} -body {
    ::rumble::pa::read_sweep [file join $scratch nosweep] {tt}
} -returnCodes error -match glob -result {figures of the full sweep at tt * is missing}

# a sweep file as sweep_job writes it, with the drive points given
proc sweep_file {name drive} {
    set lines [list "# figures of the full sweep at tt, one row a drive point"]
    foreach p $drive {
        set figures {}
        foreach column [lrange $::rumble::pa::sweep_columns 2 end] {
            dict set figures $column 1.0
        }
        lappend lines "$p [list $figures]"
    }
    write_scratch $name/sweep/tt/figures.txt "[join $lines \n]\n"
    file join $::scratch $name
}

test pa-8.6 {a sweep that holds every drive point reads, and one that lacks one fails} -body {
    set good [::rumble::pa::read_sweep [sweep_file full [::rumble::pa::sweep_drive_dbm]] tt]
    list [llength [dict get $good tt]] [catch {::rumble::pa::read_sweep [sweep_file short [lrange [::rumble::pa::sweep_drive_dbm] 1 end]] tt} message] \
        [string match {*holds the drive points*not the full sweep} $message]
} -result {31 1 1}

test pa-8.7 {a garbled sweep line fails} -body {
    write_scratch garbled_sweep/sweep/tt/figures.txt "# figures\n-20 pout_dbm 1.0 gain_db\n"
    ::rumble::pa::read_sweep [file join $scratch garbled_sweep] tt
} -returnCodes error -match glob -result {*line 2: cannot read the line}

test pa-8.3 {a figures file with a garbled line fails} -body {
    set path [write_scratch garbled/figures.txt "# figures\npout_dbm 1.0\ngain db 2\n"]
    ::rumble::pa::read_pairs $path figures
} -returnCodes error -match glob -result {figures * line 3: cannot read*}

test pa-8.4 {the own header takes signoff's form with the corner's sections and supplies} {
    set text [::rumble::pa::header_text slow_hot /kit/models]
    list [regexp {cornerMOSlv.lib mos_ss} $text] [regexp {cornerHBT.lib hbt_wcs} $text] [regexp {dio_ss} $text] \
        [regexp {\.temp 125} $text] [regexp {\.param vdd=1.08} $text] [regexp {\.param vcc=2.25} $text]
} {1 1 1 1 1 1}

test pa-8.5 {a choked row moves its half's bases behind a choke and feeds a test current into the network} {
    lassign [::rumble::pa::choked_flat $flat $units cb] choked base
    set elements [dict get $choked elements]
    list $base [lindex $elements 1 1 1] [lindex $elements 0 1 1] [lrange $elements end-1 end]
} {xcore_bcb_n xcore_bcb_n_choked xcore_bcb_p {{lchoke_cb {xcore_bcb_n_choked xcore_bcb_n} 1e6} {itest_cb {0 xcore_bcb_n} {dc 0 ac 1}}}}

test pa-8.9 {a ce row behind its base ammeters moves the ammeters behind the choke} {
    set metered [::rumble::pa::with_ammeters $flat $units]
    lassign [::rumble::pa::choked_flat $metered $units ce] choked base
    set elements [dict get $choked elements]
    list $base [lindex $elements [lsearch -index 0 $elements vib_xcore_xce_n1_xq1] 1] \
        [lindex $elements [lsearch -index 0 $elements vib_xcore_xce_p1_xq1] 1]
} {xcore_base_n {xcore_base_n_choked xcore_xce_n1_xq1_b} {xcore_base_p xcore_xce_p1_xq1_b}}

file delete -force $scratch
cleanupTests
