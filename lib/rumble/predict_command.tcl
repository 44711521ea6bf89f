package require cmdline

namespace eval ::rumble::predict {
    namespace import ::rumble::paths::*

    proc command {arguments} {
        set rest [lassign $arguments spec_path]
        if {$spec_path eq "" || [string match -* $spec_path]} {
            return -code error -errorcode {RUMBLE USAGE} "predict needs a spec file"
        }
        set options [dict create corner tt]
        while {[set found [::cmdline::getopt rest {corner.arg} option value]] == 1} {
            dict set options $option $value
        }
        if {$found < 0} {
            return -code error -errorcode {RUMBLE USAGE} "predict: $value"
        }
        if {[llength $rest] > 0} {
            return -code error -errorcode {RUMBLE USAGE} "predict does not take [list $rest]"
        }
        set spec [::rumble::spec::read_spec $spec_path]
        set record [::rumble::checks::read_record [record_path $spec_path]]
        set rows [::rumble::char::read_ops_table [ops_path $spec_path]]
        ::rumble::kit::load
        set prediction [predict $spec $record $rows [dict get $options corner]]
        puts "[project_path $spec_path] at [dict get $options corner]"
        puts [format_prediction $prediction [dict get $spec f0_ghz]]
    }
}
