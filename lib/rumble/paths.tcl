package require cmdline

namespace eval ::rumble::paths {
    namespace export project_path record_path ops_path bias_path core_path command_options

    variable root

    # bin/rumble-sizer names the project from its own place, because the package may be loaded from
    # another copy on TCLLIBPATH
    proc set_root {path} {
        variable root $path
        variable default_spec [file join $root specs cascode135.tcl]
        variable char_deck [file join $root char npn13G2.sp]
        variable char_csv [file join $root char npn13G2.csv]
        variable char_runs [file join $root build char]
        variable ops_deck [file join $root char npn13G2_ops.sp]
        variable ops_runs [file join $root build ops]
        variable study_runs [file join $root build studies]
        variable checks_folder [file join $root studies sizing_checks]
        variable stabilisation_folder [file join $root studies stabilisation]
        variable kit_folder [file join $root studies kit_geometry]
    }

    # a path inside the project as written from its root, so no machine path reaches a generated file
    proc project_path {path} {
        variable root
        set full [file normalize $path]
        set prefix "$root/"
        if {[string first $prefix $full] == 0} {
            return [string range $full [string length $prefix] end]
        }
        return [file tail $full]
    }

    proc record_path {spec_path} {
        variable root
        return [file join $root cells "[file rootname [file tail $spec_path]].size.tcl"]
    }

    proc ops_path {spec_path} {
        variable root
        return [file join $root char "[file rootname [file tail $spec_path]].ops.csv"]
    }

    proc bias_path {spec_path} {
        variable root
        return [file join $root char "[file rootname [file tail $spec_path]].cb_bias.csv"]
    }

    proc core_path {spec_path} {
        variable root
        return [file join $root cells "[file rootname [file tail $spec_path]]_core.spice"]
    }

    # the options of a command's words over their defaults, name -> value; a wrong or left-over word is a
    # usage error that names the command
    proc command_options {words names defaults what} {
        set values $defaults
        while {[set found [::cmdline::getopt words [lmap name $names {set name $name.arg}] option value]] == 1} {
            dict set values $option $value
        }
        if {$found < 0} {
            return -code error -errorcode {RUMBLE USAGE} "$what: $value"
        }
        if {[llength $words] > 0} {
            return -code error -errorcode {RUMBLE USAGE} "$what does not take [list $words]"
        }
        return $values
    }
}
