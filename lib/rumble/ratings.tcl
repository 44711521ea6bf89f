namespace eval ::rumble::ratings {
    namespace export read_ratings ratings_from_text mos_devices control_lines read_values largest check format_largest \
        read_hbt_card hbt_card_from_text hbt_devices hbt_control_lines read_hbt_values mos_class hbt_class figure_limits \
        rows_toml

    # the kit's file under ngspice/models -> subcircuit -> the model card that holds its ratings
    variable sources {
        sg13g2_moslv_parm.lib {sg13_lv_nmos sg13g2_lv_nmos_psp sg13_lv_pmos sg13g2_lv_pmos_psp}
        sg13g2_moshv_parm.lib {sg13_hv_nmos sg13g2_hv_nmos_psp sg13_hv_pmos sg13g2_hv_pmos_psp}
    }

    # kind -> the kit's name of its rating
    variable rating_names {vgs VGS_MAX vgd VGD_MAX vgb VGB_MAX vds VDS_MAX vdb VDB_MAX vsb VSB_MAX}

    # kind -> the terminals whose difference it is, the first less the second
    variable terminals {vgs {g s} vgd {g d} vgb {g b} vds {d s} vdb {d b} vsb {s b}}

    variable slack_v 1e-9

    # ngspice cuts print lines that grow too long
    variable print_width 6

    proc subckts {} {
        variable sources
        return [concat {*}[lmap models [dict values $sources] {dict keys $models}]]
    }

    # subcircuit -> {vgs_v vgd_v vgb_v vds_v vdb_v vsb_v} from the .model cards that models names, subcircuit -> model
    proc ratings_from_text {text path models} {
        variable rating_names
        set cards [::rumble::kit::cards [split $text \n] $path]
        set ratings {}
        dict for {subckt model} $models {
            set found [::rumble::kit::cards_matching $cards "^\\.model\\s+${model}(\\s|\$)" $path ".model $model"]
            if {[llength $found] > 1} {
                return -code error "$path has [llength $found] cards .model $model, not 1"
            }

            # the kit writes the names in capitals, ngspice takes them in any case
            set values {}
            dict for {name value} [::rumble::kit::assignments [lindex $found 0]] {
                dict set values [string toupper $name] $value
            }

            dict for {kind name} $rating_names {
                if {![dict exists $values $name]} {
                    return -code error "$path: .model $model has no $name"
                }
                set value_text [dict get $values $name]
                if {[catch {::rumble::kit::spice_number $value_text} rating] || $rating <= 0} {
                    return -code error "$path: .model $model: $name = [list $value_text] is not a positive SPICE number"
                }
                dict set ratings $subckt ${kind}_v $rating
            }
        }
        return $ratings
    }

    proc read_ratings {pdk_root} {
        variable sources
        set folder [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
        set ratings {}
        dict for {file models} $sources {
            set path [file join $folder $file]
            set wanted ".model [join [dict values $models] { and }]"
            try {
                set text [::rumble::kit::read_kit_file $path $wanted]
            } trap POSIX {message} {
                return -code error "the kit's file $path cannot be read (it holds $wanted): $message"
            }
            set ratings [dict merge $ratings [ratings_from_text $text $path $models]]
        }
        return $ratings
    }

    # an x card's name, nodes and subcircuit, or nothing for another card; nodes and subcircuit stand
    # before the first parameter, and a parameter may hold spaces
    proc instance_words {card} {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $card =]]
        if {![string match {[xX]*} [lindex $words 0]]} {
            return {}
        }
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        return [lsearch -all -inline -not -nocase -exact [lrange $words 0 $first-1] params:]
    }

    # instances of the kit's MOS subcircuits, {name d g s b model} each, the model in lower case
    proc mos_devices {text {source "the deck"}} {
        set mos [subckts]
        set devices {}
        set seen {}
        foreach card [::rumble::kit::cards [split $text \n] $source] {
            set plain [instance_words $card]
            if {[llength $plain] == 0} {
                continue
            }
            set name [lindex $plain 0]
            set model [string tolower [lindex $plain end]]
            if {$model ni $mos} {
                continue
            }

            set nodes [lrange $plain 1 end-1]
            if {[llength $nodes] != 4} {
                return -code error "$source: $name of $model has [llength $nodes] nodes, not the four d g s b"
            }
            if {[string tolower $name] in $seen} {
                return -code error "$source: $name is named twice"
            }
            lappend seen [string tolower $name]
            lassign $nodes d g s b
            lappend devices [dict create name $name d $d g $g s $s b $b model $model]
        }
        return $devices
    }

    # ngspice takes vector names in any case and prints them in lower case
    proc vector_name {device kind} {
        if {![regexp {^[A-Za-z0-9_]+$} $device]} {
            return -code error "device [list $device] cannot name an ngspice vector"
        }
        return r_[string tolower $device]_$kind
    }

    # node 0 and gnd are ground inside every subcircuit too
    proc node_voltage {device node prefix ports} {
        set node [string tolower $node]
        if {[dict exists $ports $node]} {
            set node [string tolower [dict get $ports $node]]
            set prefix ""
        }
        if {$node in {0 gnd}} {
            return 0
        }
        if {![regexp {^[a-z0-9_.#]+$} $node]} {
            return -code error "device $device: node [list $node] cannot stand in an ngspice expression"
        }
        if {$prefix eq ""} {
            return "v($node)"
        }
        return "v([string tolower $prefix].$node)"
    }

    # v(0) is not valid in the expressions of every ngspice
    proc difference {plus minus} {
        if {$minus eq "0"} {
            return $plus
        }
        if {$plus eq "0"} {
            return "-$minus"
        }
        return "$plus-$minus"
    }

    # .control lines to follow an op; with a prefix the devices sit in that instance, ports mapping its
    # ports to the outer nodes
    proc control_lines {devices {prefix ""} {ports {}}} {
        variable terminals
        if {[llength $devices] == 0} {
            return -code error "no MOS device to rate"
        }
        return [terminal_lines $devices $terminals $prefix $ports]
    }

    # a let line for each device and kind of terminals, kind -> {plus minus}, and print lines for them all
    proc terminal_lines {devices terminals prefix ports} {
        variable print_width
        if {$prefix eq "" && [dict size $ports] > 0} {
            return -code error "a port map needs the prefix of its instance"
        }
        set map {}
        dict for {port node} $ports {
            dict set map [string tolower $port] $node
        }

        set lines {}
        set names {}
        foreach device $devices {
            set name [dict get $device name]
            dict for {kind pair} $terminals {
                lassign $pair plus minus
                set vector [vector_name $name $kind]
                set expression [difference [node_voltage $name [dict get $device $plus] $prefix $map] \
                    [node_voltage $name [dict get $device $minus] $prefix $map]]
                lappend lines "let $vector = $expression"
                lappend names $vector
            }
        }

        for {set first 0} {$first < [llength $names]} {incr first $print_width} {
            lappend lines "print [join [lrange $names $first [expr {$first + $print_width - 1}]]]"
        }
        return $lines
    }

    # rows {point device model kind value_v} from the log of one point
    proc read_values {text devices point} {
        variable terminals
        return [read_kinds $text $devices $point [dict keys $terminals]]
    }

    proc read_kinds {text devices point kinds} {
        set printed {}
        foreach line [split $text \n] {
            if {[regexp {^\s*(r_\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
                dict set printed [string tolower $name] $value
            }
        }

        set number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
        set rows {}
        foreach device $devices {
            set name [dict get $device name]
            foreach kind $kinds {
                set vector [vector_name $name $kind]
                if {![dict exists $printed $vector]} {
                    return -code error "point $point: device $name: no value printed for $vector"
                }
                set value [dict get $printed $vector]
                if {![regexp $number $value]} {
                    return -code error "point $point: device $name: $vector = [list $value] is not a number"
                }
                lappend rows [dict create point $point device $name model [dict get $device model] kind $kind \
                    value_v [expr {double($value)}]]
            }
        }
        return $rows
    }

    # kind -> {device point value_v model} of the greatest magnitude; of equal ones the first row
    proc largest {rows kinds} {
        set table {}
        foreach kind $kinds {
            set best {}
            foreach row $rows {
                if {[dict get $row kind] ne $kind} {
                    continue
                }
                if {$best eq "" || abs([dict get $row value_v]) > abs([dict get $best value_v])} {
                    set best $row
                }
            }
            if {$best eq ""} {
                return -code error "no row of kind $kind"
            }
            dict set table $kind [dict create device [dict get $best device] point [dict get $best point] \
                value_v [dict get $best value_v] model [dict get $best model]]
        }
        return $table
    }

    proc rating_v {ratings model kind device point} {
        if {![dict exists $ratings $model]} {
            return -code error "device $device at point $point: model $model has no rating (rated: [join [dict keys $ratings] {, }])"
        }
        if {![dict exists $ratings $model ${kind}_v]} {
            return -code error "device $device at point $point: model $model has no rating of $kind"
        }
        return [dict get $ratings $model ${kind}_v]
    }

    # rows past their model's rating, as {device point kind value_v rating_v}
    proc check {rows ratings} {
        variable slack_v
        if {[llength $rows] == 0} {
            return -code error "no row to check"
        }
        set violations {}
        foreach row $rows {
            lassign [lmap key {device point model kind value_v} {dict get $row $key}] device point model kind value
            set rating [rating_v $ratings $model $kind $device $point]
            if {abs($value) > $rating + $slack_v} {
                lappend violations [dict create device $device point $point kind $kind value_v $value rating_v $rating]
            }
        }
        return $violations
    }

    proc format_largest {table ratings} {
        set lines [list "| kind | largest (V) | device | point | rating (V) |" "|---|---|---|---|---|"]
        dict for {kind row} $table {
            lassign [lmap key {device point model value_v} {dict get $row $key}] device point model value
            set rating [rating_v $ratings $model $kind $device $point]
            lappend lines [format "| %s | %.4f | %s | %s | %g |" $kind [expr {abs($value)}] $device $point $rating]
        }
        return $lines
    }
}

namespace eval ::rumble::ratings {
    # the card sits inside the kit's subcircuit, and npn13G2_5t repeats it under the same name
    variable hbt_source {sg13g2_hbt_mod.lib npn13G2 npn13G2_NX_vbic}
    variable hbt_rating_names {vbe VBE_MAX vbc VBC_MAX vce VCE_MAX}
    variable hbt_terminals {vce {c e} vcb {c b}}

    # minimum breakdown of npn13G2, SG13G2 Process Specification, Rev. 1.2, section 3.1
    variable breakdown_v {bvceo 1.4 bvcbo 3.8}

    variable mos_classes {lv {sg13_lv_nmos sg13_lv_pmos} hv {sg13_hv_nmos sg13_hv_pmos}}
    variable mos_kinds {vgs vds vgd vgb vdb vsb}

    # points of the bias rows, with vdd on and with vdd at 0 V and vcc up
    variable row_temps_c {-40 27 125}

    # {vbe_v vbc_v vce_v} from the card inside the subcircuit
    proc hbt_card_from_text {text path subckt model} {
        variable hbt_rating_names
        set block [::rumble::kit::subckt_block $text $subckt $path]
        set found [::rumble::kit::cards_matching [::rumble::kit::cards $block $path] "^\\.model\\s+${model}(\\s|\$)" $path \
            ".model $model in .subckt $subckt"]
        if {[llength $found] > 1} {
            return -code error "$path: .subckt $subckt has [llength $found] cards .model $model, not 1"
        }
        set values {}
        dict for {name value} [::rumble::kit::assignments [lindex $found 0]] {
            dict set values [string toupper $name] $value
        }
        set card {}
        dict for {kind name} $hbt_rating_names {
            if {![dict exists $values $name]} {
                return -code error "$path: .model $model has no $name"
            }
            set value_text [dict get $values $name]
            if {[catch {::rumble::kit::spice_number $value_text} rating] || $rating <= 0} {
                return -code error "$path: .model $model: $name = [list $value_text] is not a positive SPICE number"
            }
            dict set card ${kind}_v $rating
        }
        return $card
    }

    proc read_hbt_card {pdk_root} {
        variable hbt_source
        lassign $hbt_source file subckt model
        set path [file join $pdk_root ihp-sg13g2 libs.tech ngspice models $file]
        try {
            set text [::rumble::kit::read_kit_file $path ".model $model"]
        } trap POSIX {message} {
            return -code error "the kit's file $path cannot be read (it holds .model $model): $message"
        }
        return [hbt_card_from_text $text $path $subckt $model]
    }

    # instances of npn13G2, {name c b e bn} each
    proc hbt_devices {text {source "the deck"}} {
        set devices {}
        foreach card [::rumble::kit::cards [split $text \n] $source] {
            set plain [instance_words $card]
            if {[string tolower [lindex $plain end]] ne "npn13g2"} {
                continue
            }
            set name [lindex $plain 0]
            set nodes [lrange $plain 1 end-1]
            if {[llength $nodes] != 4} {
                return -code error "$source: $name of npn13G2 has [llength $nodes] nodes, not the four c b e bn"
            }
            lassign $nodes c b e bn
            lappend devices [dict create name $name c $c b $b e $e bn $bn model npn13g2]
        }
        return $devices
    }

    proc hbt_control_lines {devices {prefix ""} {ports {}}} {
        variable hbt_terminals
        if {[llength $devices] == 0} {
            return -code error "no npn13G2 to rate"
        }
        return [terminal_lines $devices $hbt_terminals $prefix $ports]
    }

    proc read_hbt_values {text devices point} {
        variable hbt_terminals
        return [read_kinds $text $devices $point [dict keys $hbt_terminals]]
    }

    proc mos_class {model} {
        variable mos_classes
        dict for {class models} $mos_classes {
            if {[string tolower $model] in $models} {
                return $class
            }
        }
        return -code error "model [list $model] is of no MOS class ([join [dict keys $mos_classes] {, }])"
    }

    # a base on a supply sees a low impedance, else the open-base limit holds
    proc hbt_class {device supplies} {
        if {[string tolower [dict get $device b]] in [lmap supply $supplies {string tolower $supply}]} {
            return shield
        }
        return hbt
    }

    # figure -> {limit_v what source} for every rating that the bias bench prints
    proc figure_limits {ratings card} {
        variable mos_classes
        variable mos_kinds
        variable breakdown_v
        set limits {}
        dict for {class models} $mos_classes {
            foreach kind $mos_kinds {
                set least {}
                foreach model $models {
                    if {![dict exists $ratings $model ${kind}_v]} {
                        return -code error "the kit's ratings hold no $kind of $model, of class $class"
                    }
                    set rating [dict get $ratings $model ${kind}_v]
                    if {$least eq "" || $rating < $least} {
                        set least $rating
                    }
                }
                set name [string toupper $kind]_MAX
                dict set limits ${kind}_${class}_v [list $least "largest |[string totitle $kind 0 0]| of any sg13_$class device of the bias cell" \
                    "the kit's sg13_$class model cards state $name [format %g $least] V"]
            }
        }
        set bvceo [dict get $breakdown_v bvceo]
        set bvcbo [dict get $breakdown_v bvcbo]
        set vce_card [dict get $card vce_v]
        set vbc_card [dict get $card vbc_v]
        dict set limits vce_hbt_v [list [expr {min($bvceo, $vce_card)}] \
            "largest Vce of any npn13G2 of the bias cell whose base is fed through a resistor or a device" \
            "the open-base NPN13G2_BVCEO (min $bvceo V, SG13G2 Process Specification section 3.1), under the card's vce_max of [format %g $vce_card] V"]
        dict set limits vce_shield_v [list $bvcbo \
            "largest Vce of any npn13G2 of the bias cell whose base sits on a supply, a low impedance (the shields, base at vdd)" \
            "NPN13G2_BVCBO (min $bvcbo V, SG13G2 Process Specification section 3.1) taken as a Vce bound, as the vce_cb row takes it; the card's vce_max of [format %g $vce_card] V is recorded in the bench's report"]
        dict set limits vcb_hbt_v [list [expr {min($bvcbo, $vbc_card)}] "largest Vcb of any npn13G2 of the bias cell" \
            "NPN13G2_BVCBO (min $bvcbo V, SG13G2 Process Specification section 3.1), under the card's vbc_max of [format %g $vbc_card] V"]
        return $limits
    }

    proc rows_generator {} {
        return "generated by bin/rumble-sizer bench rating-rows from the kit's model cards and the SG13G2 Process Specification, section 3.1; do not edit"
    }

    # The rows of every rating, vdd on and off, as TOML. Each is a stretch row, because its extracted item
    # waits for the layout and the locked open-items list takes no new row; the goal after it holds the
    # row's schematic figure to the limit and gates.
    proc rows_toml {limits generator} {
        variable row_temps_c
        set temps [join $row_temps_c ", "]
        set lines [list "# $generator"]
        dict for {figure entry} $limits {
            lassign $entry limit what source
            set row rating_[regsub {_v$} $figure ""]
            foreach {suffix at words} [list "" "{temp = \[$temps\]}" "" \
                _off "{vdd = \[0\], temp = \[$temps\]}" ", with vdd at 0 V and vcc up"] {
                lappend lines "" {[[spec]]} "name = \"$row$suffix\"" "figure = \"bias.$figure\"" "max = [format %g $limit]" \
                    {unit = "V"} "stretch = true" "at = $at" "about = \"$what$words; $source\"" \
                    "" {[[goal]]} "figure = \"spec.$row$suffix.schematic\"" "max = [format %g $limit]"
            }
        }
        return "[join $lines \n]\n"
    }
}
