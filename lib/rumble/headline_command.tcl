namespace eval ::rumble::headline {
    namespace import ::rumble::paths::*

    # the record's first figures and the prediction at each corner of the specification
    proc command {arguments} {
        namespace upvar ::rumble::paths default_spec default_spec
        lassign $arguments spec_path
        if {[llength $arguments] > 1} {
            return -code error -errorcode {RUMBLE USAGE} "headline takes one spec file at most"
        }
        if {$spec_path eq ""} {
            set spec_path $default_spec
        }
        set spec [::rumble::spec::read_spec $spec_path]
        set record [::rumble::checks::read_record [record_path $spec_path]]
        set rows [::rumble::char::read_ops_table [ops_path $spec_path]]
        ::rumble::kit::load
        set corners [dict keys $::rumble::char::cell_corners]
        set leads [::rumble::stabilise::lead_range $spec $::rumble::stabilise::design_range]
        set predictions {}
        foreach corner $corners {
            dict set predictions $corner [::rumble::stabilise::least_prediction $spec $record $rows $corner $leads]
        }
        puts "[project_path $spec_path] headline, from [project_path [record_path $spec_path]] and [project_path [ops_path $spec_path]];\
            the corners' figures are the least over the lead budget's cases (CB base [join [dict get $leads cb] {, }] pH,\
            emitter [join [dict get $leads emitter] {, }] pH, tie [dict get $leads tie] pH, ground [dict get $leads ground] pH)"
        puts [format_headline $spec $record $predictions $corners]
    }
}
