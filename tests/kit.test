package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::kit::*

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root studies kit_geometry]
set scratch [makeDirectory kit_scratch]
set load_problem ""
if {[catch {::rumble::kit::load} problem]} {
    set load_problem $problem
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# the kit's files the reader takes, under ihp-sg13g2/libs.tech
set kit_files {
    ngspice/models/cornerRES.lib
    ngspice/models/resistors_mod.lib
    ngspice/models/cornerCAP.lib
    ngspice/models/capacitors_mod.lib
    klayout/python/sg13g2_pycell_lib/sg13g2_tech.json
}

# a copy of the kit's files under scratch/name, with a string map applied to one of them, or that one left out
proc fake_kit {name {broken ""} {change {}}} {
    global env kit_files scratch
    set fake [file join $scratch $name]
    file delete -force $fake
    foreach path $kit_files {
        set target [file join $fake ihp-sg13g2 libs.tech $path]
        file mkdir [file dirname $target]
        if {$path eq $broken && $change eq "leave out"} {
            continue
        }
        set text [::rumble::ngspice::read_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech $path]]
        if {$path eq $broken} {
            set changed [string map $change $text]
            if {$changed eq $text} {
                error "fake_kit $name: [list $change] changes nothing in $path"
            }
            set text $changed
        }
        set channel [open $target w]
        puts -nonewline $channel $text
        close $channel
    }
    return $fake
}

# reading the kit
test kit-1.1 "the kit's models load from PDK_ROOT" -body {
    list $load_problem [dict keys [models]]
} -result {{} {rppd rsil rhigh cmim grid_um}}

test kit-1.2 "rppd at res_typ: 260 ohm/sq, offsets of 0.006 um, 35 ohm um ends, kappa 1.85, 0.18 um, 0.86 um heads, 90 aF/um2, 25 aF/um" -body {
    set rppd [dict get [models] rppd]
    lmap key {rsh_ohm_sq dw_um xw_um end_ohm_um kappa ps_um head_um area_f_um2 edge_f_um} {dict get $rppd $key}
} -result {260.0 0.006 0.006 35.0 1.85 0.18 0.86 9e-17 2.5e-17}

test kit-1.3 "rppd limits: 0.5 to 1000 um wide and long, 100 turns" -body {
    set rppd [dict get [models] rppd]
    lmap key {min_w_um max_w_um min_l_um max_l_um max_b} {dict get $rppd $key}
} -result {0.5 1000.0 0.5 1000.0 100.0}

test kit-1.4 "cap_cmim at cap_typ: 1.5 fF/um2, 40 aF/um, 55 mohm in series" -body {
    set cmim [dict get [models] cmim]
    lmap key {area_f_um2 edge_f_um series_ohm} {dict get $cmim $key}
} -result {1.5e-15 4e-17 0.055}

test kit-1.5 "cap_cmim limits: sides of 1.14 to 1000 um, 1 fF to 8 pF" -body {
    set cmim [dict get [models] cmim]
    lmap key {min_side_um max_side_um min_f max_f} {dict get $cmim $key}
} -result {1.14 1000.0 1e-15 8e-12}

test kit-1.6 "the pcells' grid is 0.005 um" -body {
    dict get [models] grid_um
} -result 0.005

test kit-1.7 "loading without PDK_ROOT fails naming it" -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ::rumble::kit::load
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2}

test kit-1.8 "the models before a load fail" -setup {
    set child [interp create]
    $child eval [list lappend auto_path [file join $root lib]]
} -body {
    $child eval {
        package require rumble 0.1
        ::rumble::kit::models
    }
} -cleanup {
    interp delete $child
} -returnCodes error -result {the kit's models are not loaded}

test kit-1.9 "a folder without the kit fails naming the first file" -body {
    read_models [file join $scratch nokit]
} -returnCodes error -match glob -result {the kit's file */nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib is missing (it holds rsh_rppd)}

test kit-1.10 "rsil at res_typ: 7 ohm/sq, offsets of 0.01 um, 4.5 ohm um ends" -body {
    set rsil [dict get [models] rsil]
    lmap key {rsh_ohm_sq dw_um xw_um end_ohm_um kappa ps_um head_um area_f_um2 edge_f_um} {dict get $rsil $key}
} -result {7.0 0.01 0.01 4.5 1.85 0.18 0.86 9e-17 2.5e-17}

test kit-1.11 "rhigh at res_typ: 1360 ohm/sq, offsets of -0.04 um that narrow it, 80 ohm um ends" -body {
    set rhigh [dict get [models] rhigh]
    lmap key {rsh_ohm_sq dw_um xw_um end_ohm_um kappa ps_um head_um area_f_um2 edge_f_um} {dict get $rhigh $key}
} -result {1360.0 -0.04 -0.04 80.0 1.85 0.18 0.86 9e-17 2.5e-17}

test kit-1.12 "rsil and rhigh limits: rhigh at least 0.96 um long" -body {
    lmap kind {rsil rhigh} {
        set resistor [dict get [models] $kind]
        lmap key {min_w_um max_w_um min_l_um max_l_um max_b} {dict get $resistor $key}
    }
} -result {{0.5 1000.0 0.5 1000.0 100.0} {0.5 1000.0 0.96 1000.0 100.0}}

test kit-1.13 "sheet resistances at res_typ, res_bcs and res_wcs" -body {
    lmap kind {rppd rsil rhigh} {dict get [models] $kind rsh_sections}
} -result {{res_typ 260.0 res_bcs 234.0 res_wcs 286.0} {res_typ 7.0 res_bcs 6.02 res_wcs 7.98} {res_typ 1360.0 res_bcs 1020.0 res_wcs 1700.0}}

test kit-1.14 "temperature coefficients of body and ends; rppd has no tc2rc and reads 0" -body {
    lmap kind {rppd rsil rhigh} {
        set resistor [dict get [models] $kind]
        lmap key {tc1 tc2 tc1_end tc2_end} {dict get $resistor $key}
    }
} -result {{0.00017 4e-7 -0.00095 0.0} {0.0031 3e-7 0.0031 3e-7} {-0.0023 2.1e-6 -0.0023 2.1e-6}}

test kit-1.15 "the resistor kinds" -body {
    resistor_kinds
} -result {rppd rsil rhigh}

# reading fixture copies
test kit-2.1 "an unchanged copy reads as the kit" -body {
    expr {[read_models [fake_kit whole]] eq [models]}
} -result 1

test kit-2.2 "a missing parameter fails naming the file and the parameter" -body {
    read_models [fake_kit no_rsh ngspice/models/cornerRES.lib {".param rsh_rppd  = 260.0" ""}]
} -returnCodes error -match glob -result {*/no_rsh/*/cornerRES.lib: no parameter rsh_rppd}

test kit-2.3 "a garbled number fails naming the file, the parameter and the text" -body {
    read_models [fake_kit garbled ngspice/models/resistors_mod.lib {+kappa=1.85 +kappa=1.8.5}]
} -returnCodes error -match glob -result {*/garbled/*/resistors_mod.lib: kappa = 1.8.5 is not a SPICE number}

test kit-2.4 "a missing file fails naming it" -body {
    read_models [fake_kit no_cap ngspice/models/cornerCAP.lib "leave out"]
} -returnCodes error -match glob -result {the kit's file */no_cap/*/cornerCAP.lib is missing (it holds cap_carea)}

test kit-2.5 "a missing section fails naming it" -body {
    read_models [fake_kit no_section ngspice/models/cornerCAP.lib {".LIB cap_typ\n" ".LIB cap_nominal\n"}]
} -returnCodes error -match glob -result {*/no_section/*/cornerCAP.lib has no section .LIB cap_typ}

test kit-2.6 "a garbled limit fails naming its kit name" -body {
    read_models [fake_kit garbled_limit klayout/python/sg13g2_pycell_lib/sg13g2_tech.json {{"cmim_maxC": "8p"} {"cmim_maxC": "8q"}}]
} -returnCodes error -match glob -result {*/garbled_limit/*/sg13g2_tech.json: cmim_maxC = 8q is not a SPICE number}

test kit-2.7 "a width offset of another form fails" -body {
    read_models [fake_kit weff ngspice/models/resistors_mod.lib {+weff=w+0.006e-6 +weff=w*1.003}]
} -returnCodes error -match glob -result {*/weff/*/resistors_mod.lib: weff = w*1.003, not w plus a SPICE number}

test kit-2.8 "a body length of another form fails" -body {
    read_models [fake_kit leff ngspice/models/resistors_mod.lib {+leff=(b+1)*l+ +leff=(b+1)*l*1.01+}]
} -returnCodes error -match glob -result {*/leff/*/resistors_mod.lib: leff = (b+1)*l*1.01+(2/kappa*weff+ps)*b, not (b+1)*l+(2/kappa*weff+ps)*b}

test kit-2.9 "a missing cap_cmim series resistor fails" -body {
    read_models [fake_kit no_r1 ngspice/models/capacitors_mod.lib {"R1 PLUS 1 r=55m" ""}]
} -returnCodes error -match glob -result {*/no_r1/*/capacitors_mod.lib has no card R1 in .subckt cap_cmim}

test kit-2.10 "a tc1rc left out of the rppd card reads as 0" -body {
    set kit [read_models [fake_kit no_tc1rc ngspice/models/resistors_mod.lib {"+tc1rc=-950e-6\n" ""}]]
    lmap key {tc1 tc2 tc1_end tc2_end} {dict get $kit rppd $key}
} -result {0.00017 4e-7 0.0 0.0}

test kit-2.11 "a coefficient in capitals is read and not taken as absent" -body {
    set kit [read_models [fake_kit capitals ngspice/models/resistors_mod.lib {+tc1rc=-950e-6 +TC1RC=-950e-6}]]
    dict get $kit rppd tc1_end
} -result -0.00095

test kit-2.12 "a garbled rsil coefficient fails naming the file" -body {
    read_models [fake_kit garbled_rsil ngspice/models/resistors_mod.lib {+tc2=0.3e-6 +tc2=0.3e-6e}]
} -returnCodes error -match glob -result {*/garbled_rsil/*/resistors_mod.lib: tc2 = 0.3e-6e is not a SPICE number}

test kit-2.13 "a missing rsil model card fails naming the file" -body {
    read_models [fake_kit no_rsil_model ngspice/models/resistors_mod.lib {".model rmod_rsil r3_cmc" ""}]
} -returnCodes error -match glob -result {*/no_rsil_model/*/resistors_mod.lib has no card .model rmod_rsil r3_cmc}

test kit-2.14 "a missing rhigh subcircuit fails naming the file" -body {
    read_models [fake_kit no_rhigh ngspice/models/resistors_mod.lib {".subckt rhigh " ".subckt rhigh_old "}]
} -returnCodes error -match glob -result {*/no_rhigh/*/resistors_mod.lib has no .subckt rhigh}

test kit-2.15 "an rhigh device card without its thermal node fails naming the file" -body {
    read_models [fake_kit rhigh_nodes ngspice/models/resistors_mod.lib {"NR1 1 bn 2 dt rmod_rhigh" "NR1 1 bn 2 rmod_rhigh"}]
} -returnCodes error -match glob -result {*/rhigh_nodes/*/resistors_mod.lib: NR1 in .subckt rhigh names no model after its four nodes}

test kit-2.16 "a garbled rhigh width offset fails" -body {
    read_models [fake_kit rhigh_weff ngspice/models/resistors_mod.lib {+weff=w-0.04e-6 +weff=w-0.04e-6*w}]
} -returnCodes error -match glob -result {*/rhigh_weff/*/resistors_mod.lib: weff = w-0.04e-6*w, not w plus a SPICE number}

test kit-2.17 "a missing rsh_rsil in res_bcs fails naming the section and the file" -body {
    read_models [fake_kit no_rsh_rsil ngspice/models/cornerRES.lib {".param rsh_rsil  = 6.02" ""}]
} -returnCodes error -match glob -result {section .LIB res_bcs of */no_rsh_rsil/*/cornerRES.lib: no parameter rsh_rsil}

test kit-2.18 "a reference temperature on an rhigh card fails, as the formulas take 27 C" -body {
    read_models [fake_kit tnom ngspice/models/resistors_mod.lib {+rsh=rsh_rhigh "+rsh=rsh_rhigh tnom=25"}]
} -returnCodes error -match glob -result {*/tnom/*/resistors_mod.lib: .model rmod_rhigh sets tnom, which the formulas leave out}

# SPICE numbers
test kit-3.1 "0.50u" -body {spice_number 0.50u} -result 5e-7
test kit-3.2 "1m" -body {spice_number 1m} -result 0.001
test kit-3.3 "8p" -body {spice_number 8p} -result 8e-12
test kit-3.4 "1.5E-15" -body {spice_number 1.5E-15} -result 1.5e-15
test kit-3.5 "35e-6" -body {spice_number 35e-6} -result 3.5e-5
test kit-3.6 "1MEG, in capitals" -body {spice_number 1MEG} -result 1000000.0

test kit-3.7 "1.2.3 fails naming the text" -body {
    spice_number 1.2.3
} -returnCodes error -result {1.2.3 is not a SPICE number}

test kit-3.8 "abc fails naming the text" -body {
    spice_number abc
} -returnCodes error -result {abc is not a SPICE number}

# rppd
test kit-4.1 "w 2 um, l 1.24 um, one bar: 260 x 1.24 / 2.012 + 2 x 35 / 2 = 195.2 ohm" -body {
    format %.1f [rppd_ohm [models] 2 1.24 1]
} -result 195.2

test kit-4.2 "two bars of 19.19 um at 0.5 um: 260 x (2 x 19.19 + 2/1.85 x 0.506 + 0.18) / 0.512 + 2 x 35 / 0.5 = 19999 ohm" -body {
    format %.0f [rppd_ohm [models] 0.5 19.19 2]
} -result 19999

test kit-4.3 "1 ohm is 210 um wide, its ends 2 x 35 / 210 = 1/3 ohm" -body {
    rppd_geometry [models] 1
} -result {w_um 210.0 l_um 0.54 bars 1}

test kit-4.4 "195 ohm is 1.5 um wide, 1.077 um rounded up to a 0.5 um step" -body {
    rppd_geometry [models] 195
} -result {w_um 1.5 l_um 0.865 bars 1}

test kit-4.5 "20 kohm is 39.1 um of body, folded into two bars" -body {
    rppd_geometry [models] 20000
} -result {w_um 0.5 l_um 19.19 bars 2}

test kit-4.6 "0.2 ohm needs 6 x 35 / 0.2 = 1050 um of width and fails naming rppd_maxW" -body {
    rppd_geometry [models] 0.2
} -returnCodes error -result {rppd of 0.2 ohm needs 1050 um of width, past the kit's largest, 1000 um (rppd_maxW)}

test kit-4.7 "101 bars of 20 um at 0.5 um hold 1.063 Mohm, so 1.07 Mohm fails naming rppd_maxB" -body {
    rppd_geometry [models] 1.07e6
} -returnCodes error -result {rppd of 1.07e6 ohm needs 102 bars, past the kit's most, 101 bars (rppd_maxB of 100 turns)}

test kit-4.8 "with a least length of 1 um, 1 ohm fails naming rppd_minL" -body {
    set kit [models]
    dict set kit rppd min_l_um 1.0
    rppd_geometry $kit 1
} -returnCodes error -result {rppd of 1 ohm needs 0.54 um of length, under the kit's least, 1 um (rppd_minL)}

test kit-4.9 "with a greatest length of 10 um, 20 kohm fails naming rppd_maxL" -body {
    set kit [models]
    dict set kit rppd max_l_um 10.0
    rppd_geometry $kit 20000
} -returnCodes error -result {rppd of 20000 ohm needs 19.19 um of length a bar, past the kit's largest, 10 um (rppd_maxL)}

test kit-4.10 "the drawn resistor is within 0.5 % of 1, 195, 1000 and 20000 ohm" -body {
    lmap r {1 195 1000 20000} {
        set geometry [rppd_geometry [models] $r]
        set drawn [rppd_ohm [models] {*}[dict values $geometry]]
        near [expr {100.0 * ($drawn - $r) / $r}] 0 0.5
    }
} -result {ok ok ok ok}

test kit-4.11 "a resistance that is not a number fails naming it" -body {
    rppd_geometry [models] 1k
} -returnCodes error -result {rppd of 1k ohm cannot be drawn: it must be a positive number}

test kit-4.12 "a resistance of 0 fails" -body {
    rppd_geometry [models] 0
} -returnCodes error -result {rppd of 0 ohm cannot be drawn: it must be a positive number}

test kit-4.13 "each end of 2 um by 0.5 um: 90 aF x 0.5 x 1.36 x 2 + 25 aF x 3.36 = 206.4 aF" -body {
    format %.1f [expr {[rppd_end_f [models] 2 0.5 1] * 1e18}]
} -result 206.4

test kit-4.14 "30 ohm at 2 um fails: its ends alone are 2 x 35 / 2 ohm" -body {
    rppd_body_um [models] 30 2
} -returnCodes error -result {rppd of 30 ohm cannot be drawn 2 um wide: its ends alone are 35.00 ohm}

test kit-4.15 "the rppd procs are the resistor procs of rppd" -body {
    set kit [models]
    list [expr {[rppd_ohm $kit 0.5 19.19 2] == [resistor_ohm $kit rppd 0.5 19.19 2]}] \
        [expr {[rppd_geometry $kit 195] eq [resistor_geometry $kit rppd 195]}] \
        [expr {[rppd_drawn_end_f $kit 195] == [resistor_drawn_end_f $kit rppd 195]}]
} -result {1 1 1}

# cap_cmim
test kit-5.1 "10 um by 10 um: 1.5 x 100 + 0.16 x 10 = 151.6 fF" -body {
    format %.1f [expr {[cmim_f [models] 10 10] * 1e15}]
} -result 151.6

test kit-5.2 "20 fF is a square of 3.6 um, 3.5985 on the grid" -body {
    cmim_geometry [models] 20e-15
} -result {w_um 3.6 l_um 3.6}

test kit-5.3 "2.1 fF needs a side of 1.13 um and fails naming cmim_minLW" -body {
    cmim_geometry [models] 2.1e-15
} -returnCodes error -result {cap_cmim of 2.1e-15 F needs a side of 1.13 um, under the kit's least, 1.14 um (cmim_minLW)}

test kit-5.4 "8.01 pF fails naming cmim_maxC" -body {
    cmim_geometry [models] 8.01e-12
} -returnCodes error -result {cap_cmim of 8.01e-12 F is past the kit's largest, 8e-12 F (cmim_maxC)}

test kit-5.5 "0.9 fF fails naming cmim_minC" -body {
    cmim_geometry [models] 0.9e-15
} -returnCodes error -result {cap_cmim of 0.9e-15 F is under the kit's least, 1e-15 F (cmim_minC)}

test kit-5.6 "with a greatest side of 20 um, 2 pF fails naming cmim_maxLW" -body {
    set kit [models]
    dict set kit cmim max_side_um 20.0
    cmim_geometry $kit 2e-12
} -returnCodes error -result {cap_cmim of 2e-12 F needs a side of 36.46 um, past the kit's largest, 20 um (cmim_maxLW)}

test kit-5.7 "a negative capacitance fails naming it" -body {
    cmim_geometry [models] -2e-15
} -returnCodes error -result {cap_cmim of -2e-15 F cannot be drawn: it must be a positive number}

# comparison
test kit-6.1 "0.99 % high is within 1 %" -body {
    compare {r1 100.0} {r1 100.99} 1.0
} -match glob -result {rows {r1 {expected 100.0 measured 100.99 error_pct 0.98999* within 1}} pass 1}

test kit-6.2 "1.01 % high fails" -body {
    set result [compare {r1 100.0 r2 100.0} {r1 100.0 r2 101.01} 1.0]
    list [dict get $result rows r1 within] [dict get $result rows r2 within] [dict get $result pass]
} -result {1 0 0}

test kit-6.3 "1.01 % low fails" -body {
    set result [compare {r1 100.0} {r1 98.99} 1.0]
    list [dict get $result rows r1 within] [dict get $result pass]
} -result {0 0}

test kit-6.4 "a value ngspice did not give fails" -body {
    compare {r1 100.0 r2 100.0} {r1 100.0} 1.0
} -result {rows {r1 {expected 100.0 measured 100.0 error_pct 0.0 within 1} r2 {expected 100.0 measured missing error_pct missing within 0}} pass 0}

test kit-6.5 "a comparison of nothing fails" -body {
    dict get [compare {} {} 1.0] pass
} -result 0

test kit-6.6 "a folded resistor's slot carries b, its bars less one" -body {
    include_text {r20000 {w_um 0.5 l_um 19.19 bars 2 formula 19999.0}}
} -result "* r20000\n.param w1_um=0.5 l1_um=19.19 b1=1\n"

# the committed study
proc out_figures {name} {
    set text [::rumble::ngspice::read_file [file join $::folder $name]]
    set first [lindex [split $text \n] 0]
    if {$first ne "# generated by bin/rumble-sizer kit check (make kit-geometry) from studies/kit_geometry/[file rootname $name].sp and the kit's model files; do not edit"} {
        error "$name begins [list $first]"
    }
    foreach path [list $::root $::env(PDK_ROOT)] {
        if {[string first $path $text] >= 0} {
            error "$name holds the machine path $path"
        }
    }
    set figures {}
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} {
            error "$name: [list $line] is not a figure"
        }
        dict set figures $key $value
    }
    return $figures
}

# geometry, target and formula figures of the procs that differ from the committed ones
proc stale {cases unit figures} {
    set scale [expr {$unit eq "ff" ? 1e15 : 1.0}]
    set differ {}
    dict for {name geometry} $cases {
        dict for {key value} $geometry {
            if {$key in {target formula}} {
                set figure_key ${name}_${key}_$unit
                set value [format %.7g [expr {$value * $scale}]]
            } else {
                set figure_key ${name}_$key
            }
            if {![dict exists $figures $figure_key] || [dict get $figures $figure_key] != $value} {
                lappend differ $figure_key
            }
        }
    }
    return $differ
}

test kit-7.1 "rppd.out holds the procs' geometry for every target, each within 1 % of ngspice" -body {
    set figures [out_figures rppd.out]
    list [stale [rppd_cases [models]] ohm $figures] [dict get $figures within_tolerances] \
        [lmap r {1 195 230 300 1000 20000} {dict get $figures r${r}_within}]
} -result {{} 1 {1 1 1 1 1 1}}

test kit-7.2 "cmim.out holds the procs' geometry for every target, each within 2 % of ngspice" -body {
    set figures [out_figures cmim.out]
    list [stale [cmim_cases [models]] ff $figures] [dict get $figures within_tolerances] \
        [lmap c {20 200 280 700 2000} {dict get $figures c${c}ff_within}]
} -result {{} 1 {1 1 1 1 1}}

test kit-7.3 "rumble-sizer kit with another action fails naming it" -body {
    list [catch {exec [info nameofexecutable] [file join $root bin rumble-sizer] kit show 2>@1} message] $message
} -match glob -result {1 {rumble-sizer: kit has no action show*}}

test kit-7.4 "rppd.out holds the procs' geometry for every rsil and rhigh target, each within 1 % of ngspice" -body {
    set figures [out_figures rppd.out]
    list [stale [dict merge [resistor_cases [models] rsil] [resistor_cases [models] rhigh]] ohm $figures] \
        [lmap name {rsil_r10 rsil_r230 rsil_r1000 rhigh_r5000 rhigh_r20000 rhigh_r200000} {dict get $figures ${name}_within}]
} -result {{} {1 1 1 1 1 1}}

test kit-7.5 "rppd.out holds one resistor of each kind at res_wcs and 125 C and at res_bcs and -40 C, each within 1 % of corner_ohm" -body {
    set figures [out_figures rppd.out]
    set names {}
    foreach corner {res_wcs_125c res_bcs_m40c} {
        foreach name {r230 rsil_r10 rhigh_r5000} {
            lappend names ${name}_$corner
        }
    }
    list [stale [corner_cases [models]] ohm $figures] [lmap name $names {dict get $figures ${name}_within}]
} -result {{} {1 1 1 1 1 1}}

# rsil and rhigh
test kit-8.1 "rsil 1 um by 20 um: 7 x 20 / 1.02 + 2 x 4.5 / 1 = 146.255 ohm, as ngspice reads it" -body {
    format %.3f [resistor_ohm [models] rsil 1 20 1]
} -result 146.255

test kit-8.2 "rhigh 0.5 um by 6 um in four bars: 1360 x (24 + 3 x (2/1.85 x 0.46 + 0.18)) / 0.42 + 2 x 80 / 0.5 = 84613.75 ohm" -body {
    format %.2f [resistor_ohm [models] rhigh 0.5 6 4]
} -result 84613.75

test kit-8.3 "rppd 1 um by 5 um: 260 x 5 / 1.012 + 2 x 35 / 1 = 1354.585 ohm, as ngspice reads it" -body {
    format %.3f [resistor_ohm [models] rppd 1 5 1]
} -result 1354.585

test kit-8.4 "rsil 10 ohm is 3 um wide, its ends 2 x 4.5 / 3 = 3 ohm" -body {
    resistor_geometry [models] rsil 10
} -result {w_um 3.0 l_um 3.02 bars 1}

test kit-8.5 "rsil 1 kohm is 72.95 um of body, folded into four bars" -body {
    resistor_geometry [models] rsil 1000
} -result {w_um 0.5 l_um 17.69 bars 4}

test kit-8.6 "rhigh 20 kohm is (20000 - 320) x 0.42 / 1360 = 6.078 um of body" -body {
    resistor_geometry [models] rhigh 20000
} -result {w_um 0.5 l_um 6.08 bars 1}

test kit-8.7 "the drawn rsil and rhigh are within 0.5 % of their targets" -body {
    lmap {kind r} {rsil 10 rsil 230 rsil 1000 rhigh 5000 rhigh 20000 rhigh 200000} {
        set geometry [resistor_geometry [models] $kind $r]
        set drawn [resistor_ohm [models] $kind {*}[dict values $geometry]]
        near [expr {100.0 * ($drawn - $r) / $r}] 0 0.5
    }
} -result {ok ok ok ok ok ok}

test kit-8.8 "rsil 0.027 ohm is 1000 um wide, and 0.0269 ohm fails naming rsil_maxW" -body {
    list [dict get [resistor_geometry [models] rsil 0.027] w_um] [catch {resistor_geometry [models] rsil 0.0269} message] $message
} -result {1000.0 1 {rsil of 0.0269 ohm needs 1004 um of width, past the kit's largest, 1000 um (rsil_maxW)}}

test kit-8.9 "rsil 28.19 kohm fills 101 bars, and 28.2 kohm fails naming rsil_maxB" -body {
    list [dict get [resistor_geometry [models] rsil 28190] bars] [catch {resistor_geometry [models] rsil 28200} message] $message
} -result {101 1 {rsil of 28200 ohm needs 102 bars, past the kit's most, 101 bars (rsil_maxB of 100 turns)}}

test kit-8.10 "with a least length of 3 um, rsil 9.95 ohm is 3 um long and 9.94 ohm fails naming rsil_minL" -body {
    set kit [models]
    dict set kit rsil min_l_um 3.0
    list [dict get [resistor_geometry $kit rsil 9.95] l_um] [catch {resistor_geometry $kit rsil 9.94} message] $message
} -result {3.0 1 {rsil of 9.94 ohm needs 2.995 um of length, under the kit's least, 3 um (rsil_minL)}}

test kit-8.11 "with a greatest length of 15.75 um, rsil 230 ohm fits and 230.1 ohm fails naming rsil_maxL" -body {
    set kit [models]
    dict set kit rsil max_l_um 15.75
    list [dict get [resistor_geometry $kit rsil 230] l_um] [catch {resistor_geometry $kit rsil 230.1} message] $message
} -result {15.75 1 {rsil of 230.1 ohm needs 15.76 um of length a bar, past the kit's largest, 15.75 um (rsil_maxL)}}

test kit-8.12 "rhigh 0.479 ohm needs 6 x 80 / 0.479 um of width and fails naming rhigh_maxW" -body {
    resistor_geometry [models] rhigh 0.479
} -returnCodes error -result {rhigh of 0.479 ohm needs 1002 um of width, past the kit's largest, 1000 um (rhigh_maxW)}

test kit-8.13 "rhigh 3430 ohm is 0.96 um long, and 3420 ohm fails naming rhigh_minL" -body {
    list [dict get [resistor_geometry [models] rhigh 3430] l_um] [catch {resistor_geometry [models] rhigh 3420} message] $message
} -result {0.96 1 {rhigh of 3420 ohm needs 0.955 um of length, under the kit's least, 0.96 um (rhigh_minL)}}

test kit-8.14 "rhigh 2 kohm is shorter than the kit's least at the least width, so it cannot be drawn" -body {
    resistor_geometry [models] rhigh 2000
} -returnCodes error -result {rhigh of 2000 ohm needs 0.52 um of length, under the kit's least, 0.96 um (rhigh_minL)}

test kit-8.15 "rhigh 6.76 Mohm fills 101 bars, and 6.77 Mohm fails naming rhigh_maxB" -body {
    list [dict get [resistor_geometry [models] rhigh 6.76e6] bars] [catch {resistor_geometry [models] rhigh 6.77e6} message] $message
} -result {101 1 {rhigh of 6.77e6 ohm needs 102 bars, past the kit's most, 101 bars (rhigh_maxB of 100 turns)}}

test kit-8.16 "with a greatest length of 6.075 um, rhigh 20 kohm fails naming rhigh_maxL" -body {
    set kit [models]
    dict set kit rhigh max_l_um 6.075
    resistor_geometry $kit rhigh 20000
} -returnCodes error -result {rhigh of 20000 ohm needs 6.08 um of length a bar, past the kit's largest, 6.075 um (rhigh_maxL)}

test kit-8.17 "rsil of 2 ohm at 2 um fails: its ends alone are 2 x 4.5 / 2 ohm" -body {
    resistor_body_um [models] rsil 2 2
} -returnCodes error -result {rsil of 2 ohm cannot be drawn 2 um wide: its ends alone are 4.50 ohm}

test kit-8.18 "an rhigh of 0 ohm fails naming the kind" -body {
    resistor_geometry [models] rhigh 0
} -returnCodes error -result {rhigh of 0 ohm cannot be drawn: it must be a positive number}

test kit-8.19 "an unknown kind fails naming it and the kinds" -body {
    resistor_geometry [models] nokind 100
} -returnCodes error -result {unknown resistor kind nokind: the kinds are rppd, rsil, rhigh}

test kit-8.20 "each end of rhigh 200 kohm: 90 aF x 0.5 x 62.53 x 0.5 + 25 aF x 63.03 = 2.983 fF" -body {
    format %.3f [expr {[resistor_drawn_end_f [models] rhigh 200000] * 1e15}]
} -result 2.983

# corners and temperature
test kit-9.1 "rsil at res_wcs and 125 C: 1.14 x (1 + 0.3038 + 0.0028812) = 1.4896" -body {
    near [sheet_ratio [models] rsil res_wcs 125] 1.4896 1e-4
} -result ok

test kit-9.2 "rsil at res_bcs and -40 C: 0.86 x (1 - 0.2077 + 0.0013467) = 0.6825" -body {
    near [sheet_ratio [models] rsil res_bcs -40] 0.6825 1e-4
} -result ok

test kit-9.3 "rppd at res_wcs and 125 C: 1.1 x 1.020502 = 1.1226" -body {
    near [sheet_ratio [models] rppd res_wcs 125] 1.1226 1e-4
} -result ok

test kit-9.4 "rppd at res_bcs and -40 C: 0.9 x (1 - 0.01139 + 0.0017956) = 0.8914" -body {
    near [sheet_ratio [models] rppd res_bcs -40] 0.8914 1e-4
} -result ok

test kit-9.5 "the ratio at res_typ and 27 C is exactly 1 for every kind" -body {
    lmap kind [resistor_kinds] {sheet_ratio [models] $kind res_typ 27}
} -result {1.0 1.0 1.0}

test kit-9.6 "rsil 1 um by 20 um at 125 C: 191.109 ohm, as ngspice reads it" -body {
    format %.3f [resistor_ohm [models] rsil 1 20 1 res_typ 125]
} -result 191.109

test kit-9.7 "rppd 1 um by 5 um at 125 C: the body rises, the ends fall, 1374.404 ohm as ngspice reads it" -body {
    format %.3f [resistor_ohm [models] rppd 1 5 1 res_typ 125]
} -result 1374.404

test kit-9.8 "rsil drawn for 10 ohm at res_wcs and 125 C: 7 x 1.4896166 + 3 x 1.3066812 = 14.3474 ohm" -body {
    format %.4f [corner_ohm [models] rsil 10 res_wcs 125]
} -result 14.3474

test kit-9.9 "rhigh drawn for 5 kohm at res_bcs and -40 C: 4679 x 0.8726452 + 320 x 1.1635269 = 4455.48 ohm" -body {
    format %.2f [corner_ohm [models] rhigh 5000 res_bcs -40]
} -result 4455.48

test kit-9.10 "an unknown section fails naming it and the sections" -body {
    sheet_ratio [models] rsil res_ff 27
} -returnCodes error -result {unknown section res_ff of rsil: the sections are res_typ, res_bcs, res_wcs}

test kit-9.11 "a temperature that is not a number fails naming it" -body {
    resistor_ohm [models] rsil 1 20 1 res_typ hot
} -returnCodes error -result {temperature hot C is not a number}

# rsil's heads hold 4.5 ohm um, so 9 ohm each at 0.5 um, and rppd's 35 ohm um, 5 ohm each at the 7 um of 30 ohm
test kit-11.1 "each head of a drawn resistor: 9 ohm for the 1721 ohm rsil 0.5 um wide, 5 ohm for the 30 ohm rppd at 27 C, another value at 125 C" -body {
    list [format %.3f [resistor_head_ohm [models] rsil 1721 27]] [format %.3f [resistor_head_ohm [models] rppd 30 27]] \
        [expr {[resistor_head_ohm [models] rsil 1721 125] != [resistor_head_ohm [models] rsil 1721 27]}]
} -result {9.000 5.000 1}

cleanupTests
