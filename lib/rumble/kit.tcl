package require json

namespace eval ::rumble::kit {
    namespace export spice_number assignments read_models models resistor_kinds resistor_turn_um resistor_leff_um resistor_head_ohm \
        resistor_ohm resistor_body_um resistor_geometry resistor_end_f resistor_drawn_end_f sheet_ratio corner_ohm \
        rppd_turn_um rppd_leff_um rppd_ohm rppd_body_um rppd_geometry rppd_end_f rppd_drawn_end_f on_grid cmim_f \
        cmim_geometry compare resistor_cases rppd_cases corner_cases cmim_cases include_text figures check

    # a layout choice, not a kit rule: longer resistors are folded into bars of at most this length
    variable longest_bar_um 20.0
    variable width_step_um 0.5

    variable kinds {rppd rsil rhigh}
    variable sections {res_typ res_bcs res_wcs}

    # r3_cmc's own tnom, as the kit's cards set none
    variable reference_temp_c 27.0

    # model parameters that would change the value and that the formulas leave out
    variable unread_params {tnom dtemp tc1l tc1w tc1wl tc2l tc2w tc2wl}

    # the kit's names of its geometry limits
    variable limit_names {
        rppd {min_w_um rppd_minW max_w_um rppd_maxW min_l_um rppd_minL max_l_um rppd_maxL max_b rppd_maxB}
        rsil {min_w_um rsil_minW max_w_um rsil_maxW min_l_um rsil_minL max_l_um rsil_maxL max_b rsil_maxB}
        rhigh {min_w_um rhigh_minW max_w_um rhigh_maxW min_l_um rhigh_minL max_l_um rhigh_maxL max_b rhigh_maxB}
        cmim {min_side_um cmim_minLW max_side_um cmim_maxLW min_f cmim_minC max_f cmim_maxC}
    }

    variable resistor_targets_ohm {
        rppd {1 195 230 300 1000 20000}
        rsil {10 230 1000}
        rhigh {5000 20000 200000}
    }

    # one resistor of each kind, run again at each corner and temperature
    variable corner_targets_ohm {rppd 230 rsil 10 rhigh 5000}
    variable corner_checks {res_wcs 125 res_bcs -40}
    variable cmim_targets_f {20e-15 200e-15 280e-15 700e-15 2e-12}
    variable rppd_tolerance_pct 1.0
    variable cmim_tolerance_pct 2.0

    variable loaded {}

    variable suffix_exponents {f -15 p -12 n -9 u -6 m -3 k 3 meg 6 g 9 t 12}

    proc spice_number {text} {
        variable suffix_exponents
        set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?(meg|[fpnumkgt])?$}
        if {![regexp -nocase $pattern [string trim $text] -> mantissa exponent suffix]} {
            return -code error "[list $text] is not a SPICE number"
        }
        if {$exponent eq ""} {
            set exponent 0
        }

        # the suffix joins the exponent, so 0.50u parses as 0.50e-6 with no product to round
        if {$suffix ne ""} {
            set exponent [expr {$exponent + [dict get $suffix_exponents [string tolower $suffix]]}]
        }
        return [expr {double("${mantissa}e$exponent")}]
    }

    # metres to um, to 12 digits so that 0.50u gives 0.5 um and not 0.49999999999999994
    proc in_um {metres} {
        return [expr {double([format %.12g [expr {$metres * 1e6}]])}]
    }

    proc read_kit_file {path wanted} {
        if {![file isfile $path]} {
            return -code error "the kit's file $path is missing (it holds $wanted)"
        }
        return [::rumble::ngspice::read_file $path]
    }

    # lines strictly between an opening and a closing line, both matched case-insensitively
    proc block {text opening closing path what} {
        set inside 0
        set lines {}
        foreach line [split $text \n] {
            if {!$inside} {
                set inside [regexp -nocase $opening $line]
            } elseif {[regexp -nocase $closing $line]} {
                return $lines
            } else {
                lappend lines $line
            }
        }
        if {$inside} {
            return -code error "$path: $what is not closed"
        }
        return -code error "$path has no $what"
    }

    proc lib_section {text name path} {
        return [block $text "^\\s*\\.lib\\s+$name\\s*$" "^\\s*\\.endl\\s+$name\\s*$" $path "section .LIB $name"]
    }

    proc subckt_block {text name path} {
        return [block $text "^\\s*\\.subckt\\s+$name\\s" "^\\s*\\.ends\\s+$name\\s*$" $path ".subckt $name"]
    }

    # cards with their + lines joined, comments dropped
    proc cards {lines path} {
        set cards {}
        foreach line $lines {
            set line [string trim [lindex [split $line ";"] 0]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $cards] == 0} {
                    return -code error "$path: continuation line [list $line] follows no card"
                }
                lset cards end "[lindex $cards end] [string range $line 1 end]"
            } else {
                lappend cards $line
            }
        }
        return $cards
    }

    proc cards_matching {cards pattern path what} {
        set found [lsearch -all -inline -regexp -nocase $cards $pattern]
        if {[llength $found] == 0} {
            return -code error "$path has no card $what"
        }
        return $found
    }

    proc assignments {card} {
        set found {}
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([^\s=]+)} $card] {
            dict set found $name $value
        }
        return $found
    }

    proc parameter {values name path} {
        if {![dict exists $values $name]} {
            return -code error "$path: no parameter $name"
        }
        return [dict get $values $name]
    }

    proc number {values name path} {
        set text [parameter $values $name $path]
        if {[catch {spice_number $text} value]} {
            return -code error "$path: $name = [list $text] is not a SPICE number"
        }
        return $value
    }

    proc expect_form {values name form path} {
        set text [parameter $values $name $path]
        if {$text ne $form} {
            return -code error "$path: $name = [list $text], not $form"
        }
    }

    proc expect_start {values name start path} {
        set text [parameter $values $name $path]
        if {[string first $start $text] != 0} {
            return -code error "$path: $name = [list $text] does not start with $start"
        }
    }

    proc section_params {text section path} {
        return [assignments [join [cards_matching [cards [lib_section $text $section $path] $path] {^\.param\s} \
            $path ".param in section .LIB $section"] " "]]
    }

    # an absent temperature coefficient is 0 in r3_cmc
    proc coefficient {values name path} {
        if {![dict exists $values $name]} {
            return 0.0
        }
        return [number $values $name $path]
    }

    proc read_resistor {kind corner_text corner_path model_text model_path} {
        variable sections
        variable unread_params
        set sheets {}
        foreach section $sections {
            dict set sheets $section [number [section_params $corner_text $section $corner_path] rsh_$kind \
                "section .LIB $section of $corner_path"]
        }

        set cards [cards [subckt_block $model_text $kind $model_path] $model_path]
        set params [assignments [lindex [cards_matching $cards {^\.param\s} $model_path ".param in .subckt $kind"] 0]]
        set device_card [lindex [cards_matching $cards {^NR1\s} $model_path "NR1 in .subckt $kind"] 0]
        if {![regexp {^\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+([A-Za-z_][A-Za-z_0-9]*)(\s|$)} $device_card -> model_name]} {
            return -code error "$model_path: NR1 in .subckt $kind names no model after its four nodes"
        }
        set device [assignments $device_card]

        # r3_cmc takes its names in any case, so a TC1RC must not read as an absent tc1rc
        set model {}
        dict for {name value} [assignments [lindex [cards_matching $cards "^\\.model\\s+$model_name\\s+r3_cmc(\\s|\$)" \
            $model_path ".model $model_name r3_cmc"] 0]] {
            dict set model [string tolower $name] $value
        }

        # the forms the formulas below are written for
        expect_form $params leff {(b+1)*l+(2/kappa*weff+ps)*b} $model_path
        expect_form $params postsim 0 $model_path
        expect_start $params a0 {0.5*(leff+lhead)*w-(postsim>0)*} $model_path
        expect_start $params p0 {leff+lhead+w-(postsim>0)*} $model_path
        expect_start $params rz {rzspec/w-(postsim>0)*} $model_path
        foreach {name form} {L leff W weff c1 1 c2 1} {
            expect_form $device $name $form $model_path
        }
        foreach {name form} [list rsh rsh_$kind rc rz ca cax cp cpx] {
            expect_form $model $name $form $model_path
        }
        foreach name $unread_params {
            if {[dict exists $model $name]} {
                return -code error "$model_path: .model $model_name sets $name, which the formulas leave out"
            }
        }
        if {![regexp {^w([+-].+)$} [parameter $params weff $model_path] -> offset] || [catch {spice_number $offset}]} {
            return -code error "$model_path: weff = [list [dict get $params weff]], not w plus a SPICE number"
        }

        return [dict create \
            rsh_ohm_sq [dict get $sheets res_typ] \
            dw_um [in_um [spice_number $offset]] \
            xw_um [number $model xw $model_path] \
            end_ohm_um [in_um [number $params rzspec $model_path]] \
            kappa [number $params kappa $model_path] \
            ps_um [in_um [number $params ps $model_path]] \
            head_um [in_um [number $params lhead $model_path]] \
            area_f_um2 [number $params cax $model_path] \
            edge_f_um [number $params cpx $model_path] \
            rsh_sections $sheets \
            tc1 [coefficient $model tc1 $model_path] \
            tc2 [coefficient $model tc2 $model_path] \
            tc1_end [coefficient $model tc1rc $model_path] \
            tc2_end [coefficient $model tc2rc $model_path]]
    }

    proc read_cmim {corner_text corner_path model_text model_path} {
        set carea [number [section_params $corner_text cap_typ $corner_path] cap_carea $corner_path]
        set core [lindex [cards_matching [cards [split $model_text \n] $model_path] {^\.model\s+cmim_core\s+C\s} \
            $model_path ".model cmim_core C"] 0]
        set core [assignments [string map {( " " ) " "} $core]]
        expect_form $core CJ cap_carea $model_path

        # l/sf and w/sf reach cmim_core in um only with sf at 1E-6 and scale at 1
        set cards [cards [subckt_block $model_text cap_cmim $model_path] $model_path]
        set params [assignments [join [cards_matching $cards {^\.param\s} $model_path ".param in .subckt cap_cmim"] " "]]
        if {[number $params sf $model_path] != 1e-6} {
            return -code error "$model_path: sf = [dict get $params sf], not 1E-6"
        }
        foreach card [cards_matching $cards {^C1\s+1\s+MINUS\s+cmim_core\s} $model_path "C1 in .subckt cap_cmim"] {
            foreach {name form} {l l/sf w w/sf scale 1} {
                expect_form [assignments $card] $name $form $model_path
            }
        }
        set series [assignments [lindex [cards_matching $cards {^R1\s+PLUS\s+1\s} $model_path "R1 in .subckt cap_cmim"] 0]]

        return [dict create \
            area_f_um2 $carea \
            edge_f_um [number $core CJSW $model_path] \
            series_ohm [number $series r $model_path]]
    }

    # geometry limits of the pcells, as {part {key value}} and the grid in um
    proc read_limits {text path} {
        variable limit_names
        if {[catch {::json::json2dict $text} doc]} {
            return -code error "$path is not JSON: $doc"
        }
        if {![dict exists $doc techParams]} {
            return -code error "$path has no techParams"
        }
        set params [dict get $doc techParams]
        set limits {}
        dict for {part names} $limit_names {
            dict for {key name} $names {
                set value [number $params $name $path]
                if {[string match *_um $key]} {
                    set value [in_um $value]
                }
                dict set limits $part $key $value
            }
        }
        dict set limits grid_um [number $params grid $path]
        return $limits
    }

    proc read_models {pdk_root} {
        variable kinds
        set tech [file join $pdk_root ihp-sg13g2 libs.tech]
        set models [file join $tech ngspice models]
        set paths [dict create \
            corner_res [file join $models cornerRES.lib] \
            resistors [file join $models resistors_mod.lib] \
            corner_cap [file join $models cornerCAP.lib] \
            capacitors [file join $models capacitors_mod.lib] \
            tech [file join $tech klayout python sg13g2_pycell_lib sg13g2_tech.json]]
        set wanted [dict create \
            corner_res "rsh_rppd" \
            resistors ".subckt rppd, rsil and rhigh" \
            corner_cap "cap_carea" \
            capacitors ".subckt cap_cmim" \
            tech "the pcells' techParams"]
        set texts {}
        dict for {name path} $paths {
            dict set texts $name [read_kit_file $path [dict get $wanted $name]]
        }

        set limits [read_limits [dict get $texts tech] [dict get $paths tech]]
        set kit {}
        foreach kind $kinds {
            set resistor [read_resistor $kind [dict get $texts corner_res] [dict get $paths corner_res] \
                [dict get $texts resistors] [dict get $paths resistors]]
            dict set kit $kind [dict merge $resistor [dict get $limits $kind]]
        }
        set cmim [read_cmim [dict get $texts corner_cap] [dict get $paths corner_cap] \
            [dict get $texts capacitors] [dict get $paths capacitors]]
        dict set kit cmim [dict merge $cmim [dict get $limits cmim]]
        dict set kit grid_um [dict get $limits grid_um]
        return $kit
    }

    proc load {{pdk_root ""}} {
        variable loaded
        global env
        if {$pdk_root eq ""} {
            if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
                return -code error "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"
            }
            set pdk_root $env(PDK_ROOT)
        }
        set loaded [read_models $pdk_root]
        return $loaded
    }

    proc models {} {
        variable loaded
        if {$loaded eq ""} {
            return -code error "the kit's models are not loaded"
        }
        return $loaded
    }

    proc figure {value} {
        return [format %.4g $value]
    }

    proc limit_name {part key} {
        variable limit_names
        return [dict get $limit_names $part $key]
    }

    proc on_grid {value grid} {
        set places [expr {max(0, int(ceil(-log10($grid) - 1e-9)))}]
        return [expr {double([format %.${places}f [expr {round($value / $grid) * $grid}]])}]
    }

    proc need_positive {device value unit} {
        if {![string is double -strict $value] || $value <= 0} {
            return -code error "$device of [list $value] $unit cannot be drawn: it must be a positive number"
        }
    }

    proc resistor_kinds {} {
        variable kinds
        return $kinds
    }

    proc resistor {kit kind} {
        variable kinds
        if {$kind ni $kinds} {
            return -code error "unknown resistor kind [list $kind]: the kinds are [join $kinds {, }]"
        }
        return [dict get $kit $kind]
    }

    proc temp_delta {temp_c} {
        variable reference_temp_c
        if {![string is double -strict $temp_c]} {
            return -code error "temperature [list $temp_c] C is not a number"
        }
        return [expr {$temp_c - $reference_temp_c}]
    }

    # the body's value at a corner section and temperature over its value at res_typ and 27 C
    proc sheet_ratio {kit kind section temp_c} {
        set resistor [resistor $kit $kind]
        set sheets [dict get $resistor rsh_sections]
        if {![dict exists $sheets $section]} {
            return -code error "unknown section [list $section] of $kind: the sections are [join [dict keys $sheets] {, }]"
        }
        set delta [temp_delta $temp_c]
        return [expr {[dict get $sheets $section] / [dict get $resistor rsh_ohm_sq] \
            * (1.0 + [dict get $resistor tc1] * $delta + [dict get $resistor tc2] * $delta * $delta)}]
    }

    # the ends follow no corner section, only their own coefficients
    proc end_ratio {kit kind temp_c} {
        set resistor [resistor $kit $kind]
        set delta [temp_delta $temp_c]
        return [expr {1.0 + [dict get $resistor tc1_end] * $delta + [dict get $resistor tc2_end] * $delta * $delta}]
    }

    # length in um that each turn between two bars adds
    proc resistor_turn_um {kit kind w_um} {
        set resistor [resistor $kit $kind]
        return [expr {2.0 / [dict get $resistor kappa] * ($w_um + [dict get $resistor dw_um]) + [dict get $resistor ps_um]}]
    }

    # body length in um over all bars and turns; the kit's b counts the turns, one less than the bars
    proc resistor_leff_um {kit kind w_um l_um bars} {
        return [expr {$bars * $l_um + [resistor_turn_um $kit $kind $w_um] * ($bars - 1)}]
    }

    # at a bias low enough to keep out the field terms
    proc resistor_ohm {kit kind w_um l_um bars {section res_typ} {temp_c 27}} {
        set resistor [resistor $kit $kind]
        set leff [resistor_leff_um $kit $kind $w_um $l_um $bars]
        set weff [expr {$w_um + [dict get $resistor dw_um] + [dict get $resistor xw_um]}]
        set body [expr {[dict get $resistor rsh_ohm_sq] * $leff / $weff}]
        set ends [expr {2.0 * [dict get $resistor end_ohm_um] / $w_um}]
        return [expr {$body * [sheet_ratio $kit $kind $section $temp_c] + $ends * [end_ratio $kit $kind $temp_c]}]
    }

    # body length in um over all bars for a resistance at a width, at res_typ and 27 C
    proc resistor_body_um {kit kind r_ohm w_um} {
        set resistor [resistor $kit $kind]
        set ends [expr {2.0 * [dict get $resistor end_ohm_um] / $w_um}]
        if {$r_ohm <= $ends} {
            return -code error "$kind of $r_ohm ohm cannot be drawn $w_um um wide: its ends alone are [format %.2f $ends] ohm"
        }
        set weff [expr {$w_um + [dict get $resistor dw_um] + [dict get $resistor xw_um]}]
        return [expr {($r_ohm - $ends) * $weff / [dict get $resistor rsh_ohm_sq]}]
    }

    proc resistor_geometry {kit kind r_ohm} {
        variable longest_bar_um
        variable width_step_um
        set resistor [resistor $kit $kind]
        need_positive $kind $r_ohm ohm
        set end [dict get $resistor end_ohm_um]

        # width: the two ends at most a third of the resistance
        set steps [expr {ceil(6.0 * $end / $r_ohm / $width_step_um - 1e-9)}]
        set w [expr {max([dict get $resistor min_w_um], $steps * $width_step_um)}]
        if {$w > [dict get $resistor max_w_um]} {
            return -code error "$kind of $r_ohm ohm needs [figure $w] um of width, past the kit's largest,\
                [figure [dict get $resistor max_w_um]] um ([limit_name $kind max_w_um])"
        }

        # length over all bars, then the fewest bars within the longest bar
        set leff [resistor_body_um $kit $kind $r_ohm $w]
        set turn [resistor_turn_um $kit $kind $w]
        set bars [expr {max(1, int(ceil(($leff + $turn) / ($longest_bar_um + $turn) - 1e-9)))}]
        set most [expr {int([dict get $resistor max_b]) + 1}]
        if {$bars > $most} {
            return -code error "$kind of $r_ohm ohm needs $bars bars, past the kit's most, $most bars\
                ([limit_name $kind max_b] of [figure [dict get $resistor max_b]] turns)"
        }
        set l [on_grid [expr {($leff - $turn * ($bars - 1)) / $bars}] [dict get $kit grid_um]]
        if {$l < [dict get $resistor min_l_um]} {
            return -code error "$kind of $r_ohm ohm needs [figure $l] um of length, under the kit's least,\
                [figure [dict get $resistor min_l_um]] um ([limit_name $kind min_l_um])"
        }
        if {$l > [dict get $resistor max_l_um]} {
            return -code error "$kind of $r_ohm ohm needs [figure $l] um of length a bar, past the kit's largest,\
                [figure [dict get $resistor max_l_um]] um ([limit_name $kind max_l_um])"
        }
        return [dict create w_um $w l_um $l bars $bars]
    }

    # each end to the substrate: half the body and one head, as a0 and p0 of the kit's subcircuits give it
    proc resistor_end_f {kit kind w_um l_um bars} {
        set resistor [resistor $kit $kind]
        set long [expr {[resistor_leff_um $kit $kind $w_um $l_um $bars] + [dict get $resistor head_um]}]
        return [expr {[dict get $resistor area_f_um2] * 0.5 * $long * $w_um + [dict get $resistor edge_f_um] * ($long + $w_um)}]
    }

    proc resistor_drawn_end_f {kit kind r_ohm} {
        set size [resistor_geometry $kit $kind $r_ohm]
        return [resistor_end_f $kit $kind [dict get $size w_um] [dict get $size l_um] [dict get $size bars]]
    }

    # each head's resistance of the resistor drawn for r_ohm, at a temperature; the ends' capacitance sits
    # behind it, as the kit's model places it
    proc resistor_head_ohm {kit kind r_ohm temp_c} {
        set size [resistor_geometry $kit $kind $r_ohm]
        return [expr {[dict get [resistor $kit $kind] end_ohm_um] / [dict get $size w_um] * [end_ratio $kit $kind $temp_c]}]
    }

    # the value at a corner and temperature of the resistor drawn for r_ohm at res_typ and 27 C
    proc corner_ohm {kit kind r_ohm section temp_c} {
        set size [resistor_geometry $kit $kind $r_ohm]
        return [resistor_ohm $kit $kind [dict get $size w_um] [dict get $size l_um] [dict get $size bars] $section $temp_c]
    }

    proc rppd_turn_um {kit w_um} {
        return [resistor_turn_um $kit rppd $w_um]
    }

    proc rppd_leff_um {kit w_um l_um bars} {
        return [resistor_leff_um $kit rppd $w_um $l_um $bars]
    }

    proc rppd_ohm {kit w_um l_um bars} {
        return [resistor_ohm $kit rppd $w_um $l_um $bars]
    }

    proc rppd_body_um {kit r_ohm w_um} {
        return [resistor_body_um $kit rppd $r_ohm $w_um]
    }

    proc rppd_geometry {kit r_ohm} {
        return [resistor_geometry $kit rppd $r_ohm]
    }

    proc rppd_end_f {kit w_um l_um bars} {
        return [resistor_end_f $kit rppd $w_um $l_um $bars]
    }

    proc rppd_drawn_end_f {kit r_ohm} {
        return [resistor_drawn_end_f $kit rppd $r_ohm]
    }

    proc cmim_f {kit w_um l_um} {
        set cmim [dict get $kit cmim]
        return [expr {[dict get $cmim area_f_um2] * $w_um * $l_um + [dict get $cmim edge_f_um] * 2.0 * ($w_um + $l_um)}]
    }

    # a square cap_cmim
    proc cmim_geometry {kit c_f} {
        need_positive cap_cmim $c_f F
        set cmim [dict get $kit cmim]
        if {$c_f < [dict get $cmim min_f]} {
            return -code error "cap_cmim of $c_f F is under the kit's least, [figure [dict get $cmim min_f]] F\
                ([limit_name cmim min_f])"
        }
        if {$c_f > [dict get $cmim max_f]} {
            return -code error "cap_cmim of $c_f F is past the kit's largest, [figure [dict get $cmim max_f]] F\
                ([limit_name cmim max_f])"
        }

        # side from area s^2 + 4 edge s = c
        set area [dict get $cmim area_f_um2]
        set edge [dict get $cmim edge_f_um]
        set side [expr {(sqrt(16.0 * $edge * $edge + 4.0 * $area * $c_f) - 4.0 * $edge) / (2.0 * $area)}]
        set side [on_grid $side [dict get $kit grid_um]]
        if {$side < [dict get $cmim min_side_um]} {
            return -code error "cap_cmim of $c_f F needs a side of [figure $side] um, under the kit's least,\
                [figure [dict get $cmim min_side_um]] um ([limit_name cmim min_side_um])"
        }
        if {$side > [dict get $cmim max_side_um]} {
            return -code error "cap_cmim of $c_f F needs a side of [figure $side] um, past the kit's largest,\
                [figure [dict get $cmim max_side_um]] um ([limit_name cmim max_side_um])"
        }
        return [dict create w_um $side l_um $side]
    }

    # name -> {expected measured error_pct within} and whether every row is within; a value not measured
    # fails its row, and a comparison of nothing fails
    proc compare {expected measured tolerance_pct} {
        set rows {}
        set pass [expr {[dict size $expected] > 0}]
        dict for {name value} $expected {
            if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]} {
                dict set rows $name [dict create expected $value measured missing error_pct missing within 0]
                set pass 0
                continue
            }
            set got [dict get $measured $name]
            set error_pct [expr {100.0 * ($got - $value) / $value}]
            set within [expr {abs($error_pct) <= $tolerance_pct}]
            if {!$within} {
                set pass 0
            }
            dict set rows $name [dict create expected $value measured $got error_pct $error_pct within $within]
        }
        return [dict create rows $rows pass $pass]
    }

    # rppd keeps the figure names it had before the other kinds
    proc case_name {kind target} {
        return [expr {$kind eq "rppd" ? "r$target" : "${kind}_r$target"}]
    }

    proc corner_suffix {section temp_c} {
        return ${section}_[string map {- m} $temp_c]c
    }

    # name -> geometry with its target and the formula's value, one a target
    proc resistor_cases {kit kind} {
        variable resistor_targets_ohm
        resistor $kit $kind
        set cases {}
        foreach target [dict get $resistor_targets_ohm $kind] {
            set geometry [resistor_geometry $kit $kind $target]
            dict set geometry target $target
            dict set geometry formula [resistor_ohm $kit $kind [dict get $geometry w_um] [dict get $geometry l_um] \
                [dict get $geometry bars]]
            dict set cases [case_name $kind $target] $geometry
        }
        return $cases
    }

    proc rppd_cases {kit} {
        return [resistor_cases $kit rppd]
    }

    # the same, drawn at res_typ and 27 C, its formula the value at each checked corner and temperature
    proc corner_cases {kit} {
        variable corner_targets_ohm
        variable corner_checks
        set cases {}
        foreach {section temp_c} $corner_checks {
            dict for {kind target} $corner_targets_ohm {
                set geometry [resistor_geometry $kit $kind $target]
                dict set geometry target $target
                dict set geometry formula [corner_ohm $kit $kind $target $section $temp_c]
                dict set cases [case_name $kind $target]_[corner_suffix $section $temp_c] $geometry
            }
        }
        return $cases
    }

    proc cmim_cases {kit} {
        variable cmim_targets_f
        set cases {}
        foreach target $cmim_targets_f {
            set geometry [cmim_geometry $kit $target]
            dict set geometry target $target
            dict set geometry formula [cmim_f $kit [dict get $geometry w_um] [dict get $geometry l_um]]
            dict set cases c[expr {round($target * 1e15)}]ff $geometry
        }
        return $cases
    }

    # the deck's instances take their geometry from slots 1, 2, ... in the order of the cases
    proc include_text {cases} {
        set lines {}
        set slot 0
        dict for {name geometry} $cases {
            incr slot
            set line ".param w${slot}_um=[dict get $geometry w_um] l${slot}_um=[dict get $geometry l_um]"
            if {[dict exists $geometry bars]} {
                append line " b$slot=[expr {[dict get $geometry bars] - 1}]"
            }
            lappend lines "* $name" $line
        }
        return "[join $lines \n]\n"
    }

    # figures of the .out: geometry, target, formula, ngspice, its error from the expected value and within for
    # each case, then the verdict
    proc figures {cases comparison unit} {
        set figures {}
        dict for {name geometry} $cases {
            set row [dict get $comparison rows $name]
            dict set figures ${name}_w_um [dict get $geometry w_um]
            dict set figures ${name}_l_um [dict get $geometry l_um]
            if {[dict exists $geometry bars]} {
                dict set figures ${name}_bars [dict get $geometry bars]
            }
            set scale [expr {$unit eq "ff" ? 1e15 : 1.0}]
            dict set figures ${name}_target_$unit [format %.7g [expr {[dict get $geometry target] * $scale}]]
            dict set figures ${name}_formula_$unit [format %.7g [expr {[dict get $geometry formula] * $scale}]]
            if {[dict get $row measured] eq "missing"} {
                dict set figures ${name}_ngspice_$unit missing
                dict set figures ${name}_error_pct missing
            } else {
                dict set figures ${name}_ngspice_$unit [format %.7g [expr {[dict get $row measured] * $scale}]]
                dict set figures ${name}_error_pct [regsub {^-(0\.0+)$} [format %.4f [dict get $row error_pct]] {\1}]
            }
            dict set figures ${name}_within [dict get $row within]
        }
        dict set figures within_tolerances [dict get $comparison pass]
        return $figures
    }

    # the deck prints prefix1_unit, prefix2_unit, ... for the slots of the include file; inputs are further
    # files to write beside it, name -> text
    proc measure {cases deck folder prefix unit {inputs {}}} {
        set deck_path [::rumble::ngspice::prepare $folder $deck]
        ::rumble::char::write_whole [file join $folder geometry.inc] [include_text $cases]
        dict for {name text} $inputs {
            ::rumble::char::write_whole [file join $folder $name] $text
        }
        set names {}
        for {set slot 1} {$slot <= [dict size $cases]} {incr slot} {
            lappend names $prefix${slot}_$unit
        }
        set values [::rumble::ngspice::read_values [::rumble::ngspice::run $deck_path] $names $deck_path]
        set measured {}
        foreach name [dict keys $cases] slot_name $names {
            dict set measured $name [dict get $values $slot_name]
        }
        return $measured
    }

    proc corner_text {section temp_c} {
        return ".lib cornerRES.lib $section\n.temp $temp_c\n"
    }

    # part -> figures of each ngspice run against the targets that the geometry procs drew; the resistors of
    # every kind share the rppd deck, run at res_typ and 27 C against their targets and again at each checked
    # corner against corner_ohm
    proc check {kit folder rppd_deck cmim_deck} {
        variable kinds
        variable corner_targets_ohm
        variable corner_checks
        variable rppd_tolerance_pct
        variable cmim_tolerance_pct
        set result {}

        set cases {}
        foreach kind $kinds {
            set cases [dict merge $cases [resistor_cases $kit $kind]]
        }
        set measured [measure $cases $rppd_deck [file join $folder rppd] xr ohm \
            [dict create corner.inc [corner_text res_typ 27]]]
        set expected [dict map {name geometry} $cases {dict get $geometry target}]

        # at the corners only one resistor of each kind is compared, though the deck draws them all
        foreach {section temp_c} $corner_checks {
            set suffix [corner_suffix $section $temp_c]
            set at_corner [measure $cases $rppd_deck [file join $folder rppd_$suffix] xr ohm \
                [dict create corner.inc [corner_text $section $temp_c]]]
            dict for {kind target} $corner_targets_ohm {
                set name [case_name $kind $target]
                dict set measured ${name}_$suffix [dict get $at_corner $name]
            }
        }
        dict for {name geometry} [corner_cases $kit] {
            dict set cases $name $geometry
            dict set expected $name [dict get $geometry formula]
        }
        dict set result rppd [figures $cases [compare $expected $measured $rppd_tolerance_pct] ohm]

        set cases [cmim_cases $kit]
        set measured [measure $cases $cmim_deck [file join $folder cmim] xc f]
        set expected [dict map {name geometry} $cases {dict get $geometry target}]
        dict set result cmim [figures $cases [compare $expected $measured $cmim_tolerance_pct] ff]
        return $result
    }
}
