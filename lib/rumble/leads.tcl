package require csv

namespace eval ::rumble::leads {
    namespace export parse flatten has_wire_resistance netlist_text read_table cases insert

    variable columns {lead group net touching l_ph r_ohm}

    # ngspice takes both as ground wherever they appear, so flattening never renames them
    variable grounds {0 gnd}

    # netlist parsing
    proc logical_lines {text name} {
        set lines {}
        set number 0
        foreach raw [split $text \n] {
            incr number
            set line [string trim [string tolower $raw]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} {
                    return -code error "$name line $number: a continuation with no line before it"
                }
                lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
                continue
            }
            lappend lines [list $number $line]
        }
        set result {}
        foreach item $lines {
            lassign $item number line
            set tokens [regexp -all -inline {\S+} $line]
            if {[regexp {[][{}"\\;$]} $line]} {
                return -code error "$name line $number: cannot read [list $line]"
            }
            lappend result [list $number $tokens]
        }
        return $result
    }

    # {name nodes tail} of an element line: a subcircuit call's nodes come before its model and parameters, and a
    # two-terminal element's nodes are its first two
    proc element {tokens where} {
        set line [join $tokens]
        set name [lindex $tokens 0]
        foreach token $tokens {
            if {$token eq "=" || [string match *=*=* $token] || [string match =* $token] || [string match *= $token]} {
                return -code error "$where: cannot read [list $line]"
            }
        }
        switch -- [string index $name 0] {
            x {
                set plain [lmap token [lrange $tokens 1 end] {
                    if {[string first = $token] >= 0} break
                    set token
                }]
                if {[llength $plain] < 2} {
                    return -code error "$where: a subcircuit call with no nodes [list $line]"
                }
                set count [expr {[llength $plain] - 1}]
                return [list $name [lrange $plain 0 [expr {$count - 1}]] [lrange $tokens [expr {$count + 1}] end]]
            }
            r - c - l {
                if {[llength $tokens] < 4} {
                    return -code error "$where: cannot read [list $line]"
                }
                return [list $name [lrange $tokens 1 2] [lrange $tokens 3 end]]
            }
            default {
                return -code error "$where: element kind [string index $name 0] is not read [list $line]"
            }
        }
    }

    # subcircuits of a netlist: name -> {ports elements}
    proc parse {text name} {
        set cells {}
        set open ""
        foreach item [logical_lines $text $name] {
            lassign $item number line
            set where "$name line $number"
            set first [lindex $line 0]
            switch -glob -- $first {
                .subckt {
                    if {$open ne ""} {
                        return -code error "$where: .subckt inside $open"
                    }
                    set ports [lrange $line 2 end]
                    if {[llength $ports] == 0 || [lsearch -glob $ports *=*] >= 0 || "params:" in $ports} {
                        return -code error "$where: subcircuits with parameters or no ports are not read [list $line]"
                    }
                    set open [lindex $line 1]
                    dict set cells $open [dict create ports $ports elements {}]
                }
                .ends {
                    if {$open eq ""} {
                        return -code error "$where: .ends with no .subckt"
                    }
                    set open ""
                }
                .end {}
                .* {
                    return -code error "$where: cannot read [list $line]"
                }
                default {
                    if {$open eq ""} {
                        return -code error "$where: an element outside a subcircuit [list $line]"
                    }
                    dict with cells $open {
                        lappend elements [element $line $where]
                    }
                }
            }
        }
        if {$open ne ""} {
            return -code error "$name: .subckt $open has no .ends"
        }
        return $cells
    }

    # the top cell flat, x1/n written x1_n: {ports elements}; calls of cells the netlist defines are expanded,
    # and every other call is a device
    proc flatten {cells top name} {
        if {![dict exists $cells $top]} {
            return -code error "$name: no subcircuit $top"
        }
        set ports [dict get $cells $top ports]
        set map {}
        foreach port $ports {
            dict set map $port $port
        }
        return [dict create ports $ports elements [expand $cells $top $map "" [list $top]]]
    }

    proc expand {cells cell map prefix path} {
        variable grounds
        set result {}
        foreach item [dict get $cells $cell elements] {
            lassign $item name nodes tail
            set outer [lmap node $nodes {
                if {$node in $grounds} {
                    set node
                } elseif {[dict exists $map $node]} {
                    dict get $map $node
                } else {
                    expr {$prefix eq "" ? $node : "${prefix}_$node"}
                }
            }]
            set model [lindex $tail 0]
            set flat_name [expr {$prefix eq "" ? $name : "${prefix}_$name"}]
            if {[string index $name 0] eq "x" && [dict exists $cells $model]} {
                if {$model in $path} {
                    return -code error "subcircuit $model calls itself through [join $path { > }]"
                }
                set inner_ports [dict get $cells $model ports]
                if {[llength $inner_ports] != [llength $outer]} {
                    return -code error "$flat_name: [llength $outer] nodes for the [llength $inner_ports] ports of $model"
                }
                if {[llength $tail] > 1} {
                    return -code error "$flat_name: parameters of a call of $model are not flattened"
                }
                set inner {}
                foreach port $inner_ports node $outer {
                    dict set inner $port $node
                }
                lappend result {*}[expand $cells $model $inner $flat_name [concat $path $model]]
            } else {
                if {[string index $name 0] ne "x" && $prefix ne ""} {
                    set flat_name "[string index $name 0]_$flat_name"
                }
                lappend result [list $flat_name $outer $tail]
            }
        }
        return $result
    }

    proc nets {flat} {
        set found {}
        foreach item [dict get $flat elements] {
            foreach node [lindex $item 1] {
                dict set found $node 1
            }
        }
        foreach port [dict get $flat ports] {
            dict set found $port 1
        }
        return [dict keys $found]
    }

    # Magic's resistance extraction splits a net into pieces named NET__n
    proc has_wire_resistance {flat} {
        expr {[llength [lsearch -all -glob [nets $flat] *__*]] > 0}
    }

    proc netlist_text {flat top} {
        set lines [list ".subckt $top [join [dict get $flat ports]]"]
        foreach item [dict get $flat elements] {
            lassign $item name nodes tail
            lappend lines [join [concat $name $nodes $tail]]
        }
        lappend lines ".ends $top"
        return "[join $lines \n]\n"
    }

    # the lead table
    proc read_table {path} {
        variable columns
        if {[catch {open $path r} channel]} {
            return -code error "lead table $path: cannot be read"
        }
        set rows [split [string trim [read $channel]] \n]
        close $channel
        set header [::csv::split [lindex $rows 0]]
        if {$header ne $columns} {
            return -code error "lead table $path: header [list $header], not [list $columns]"
        }
        set table {}
        set number 1
        foreach line [lrange $rows 1 end] {
            incr number
            set fields [::csv::split $line]
            if {[llength $fields] != [llength $columns]} {
                return -code error "lead table $path line $number: [llength $fields] fields, not [llength $columns]"
            }
            set row {}
            foreach column $columns field $fields {
                dict set row $column [string tolower [string trim $field]]
            }
            foreach column {lead group net touching} {
                if {![regexp {^[a-z0-9_*?]+$} [dict get $row $column]] || ($column in {lead group} && [string match {*[*?]*} [dict get $row $column]])} {
                    return -code error "lead table $path line $number: $column [list [dict get $row $column]] is not a name"
                }
            }
            foreach column {l_ph r_ohm} {
                set values [dict get $row $column]
                if {[llength $values] == 0} {
                    return -code error "lead table $path line $number: no $column"
                }
                foreach value $values {
                    if {![string is double -strict $value] || [catch {expr {$value < 0 || $value >= Inf}} bad] || $bad} {
                        return -code error "lead table $path line $number: $column [list $value] is not a number of 0 or more"
                    }
                }
            }
            lappend table $row
        }
        if {[llength $table] == 0} {
            return -code error "lead table $path: no lead"
        }
        return $table
    }

    # each case of the table, the groups' values taken together: a list of {label leads}, where every lead has
    # its l_ph and r_ohm of the case
    proc cases {table} {
        set counts {}
        foreach row $table {
            set group [dict get $row group]
            foreach column {l_ph r_ohm} {
                set count [llength [dict get $row $column]]
                if {$count == 1} {
                    continue
                }
                if {[dict exists $counts $group] && [dict get $counts $group] != $count} {
                    return -code error "lead [dict get $row lead]: $count values of $column where group $group has [dict get $counts $group]"
                }
                dict set counts $group $count
            }
        }
        set groups [lsort -unique [lmap row $table {dict get $row group}]]
        set picks {{}}
        foreach group [lmap row $table {dict get $row group}] {
            if {[lsearch -exact $groups $group] < 0} {
                continue
            }
            set groups [lsearch -all -inline -not -exact $groups $group]
            set count [expr {[dict exists $counts $group] ? [dict get $counts $group] : 1}]
            set next {}
            foreach pick $picks {
                for {set index 0} {$index < $count} {incr index} {
                    lappend next [dict replace $pick $group $index]
                }
            }
            set picks $next
        }
        set result {}
        foreach pick $picks {
            set leads {}
            set label {}
            foreach row $table {
                set index [dict get $pick [dict get $row group]]
                foreach column {l_ph r_ohm} {
                    set values [dict get $row $column]
                    dict set row $column [lindex $values [expr {[llength $values] == 1 ? 0 : $index}]]
                }
                lappend leads $row
            }
            lappend result [list [case_label $leads] $leads]
        }
        return $result
    }

    proc case_label {leads} {
        set parts {}
        set seen {}
        foreach lead $leads {
            set group [dict get $lead group]
            if {$group in $seen} {
                continue
            }
            lappend seen $group
            lappend parts "$group [dict get $lead l_ph] pH"
        }
        return [join $parts {, }]
    }

    # insertion
    proc insert {flat leads} {
        set wire_r [has_wire_resistance $flat]
        foreach lead $leads {
            set flat [insert_lead $flat $lead $wire_r]
        }
        return $flat
    }

    # the lead's series L, and its R where the netlist has no wire resistance, between its net and a new node that
    # takes every pin on the net of an element that also touches the lead's other nets. A pattern net gives each
    # net that matches its own element, count times the value, so that together they are the table's value.
    proc insert_lead {flat lead wire_r} {
        set name [dict get $lead lead]
        set pattern [dict get $lead net]
        set touching [dict get $lead touching]
        set all [nets $flat]
        set matched [lsort -dictionary [lsearch -all -inline -glob $all $pattern]]
        if {[string match {*[*?]*} $pattern]} {
            set matched [lsearch -all -inline -not -glob $matched *__*]
        } else {
            set matched [lsearch -all -inline -exact $matched $pattern]
        }
        if {[llength $matched] == 0} {
            return -code error "lead $name: net $pattern is not in the netlist"
        }
        set count [llength $matched]
        set index 0
        foreach net $matched {
            incr index
            set suffix [expr {$count == 1 ? "" : "_$index"}]
            set node "${net}_$name"
            if {$node in $all} {
                return -code error "lead $name: node $node is in the netlist already"
            }
            set moved 0
            set elements {}
            foreach item [dict get $flat elements] {
                lassign $item element nodes tail
                set on [lsearch -all -exact $nodes $net]
                if {[llength $on] > 0 && [llength [lsearch -all -glob [lsearch -all -inline -not -exact $nodes $net] $touching]] > 0} {
                    foreach position $on {
                        lset nodes $position $node
                        incr moved
                    }
                }
                if {$wire_r} {
                    foreach position [lsearch -all -glob $nodes ${net}__*] {
                        if {[llength [lsearch -all -glob $nodes $touching]] > 0} {
                            return -code error "lead $name: $element sits on [lindex $nodes $position], a piece of $net, and leads are placed on whole nets only"
                        }
                    }
                }
                lappend elements [list $element $nodes $tail]
            }
            if {$moved == 0} {
                return -code error "lead $name: no element on net $net touches $touching"
            }
            set l_h [expr {$count * [dict get $lead l_ph] * 1e-12}]
            set r_ohm [expr {$count * [dict get $lead r_ohm]}]
            set taken [lmap item $elements {lindex $item 0}]
            foreach element [list l$name$suffix r$name$suffix] {
                if {$element in $taken} {
                    return -code error "lead $name: element $element is in the netlist already"
                }
            }
            if {$r_ohm > 0 && !$wire_r} {
                lappend elements [list r$name$suffix [list $node ${node}_r] [list [format %.6g $r_ohm]]]
                set node ${node}_r
            }
            lappend elements [list l$name$suffix [list $node $net] [list [format %.6g $l_h]]]
            dict set flat elements $elements
        }
        return $flat
    }
}
