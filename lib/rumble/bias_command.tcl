namespace eval ::rumble::bias {
    namespace import ::rumble::paths::*

    # the bias topology study: its runs, one folder each, and the report over them
    proc command {arguments} {
        namespace upvar ::rumble::paths root root study_runs study_runs
        set arguments [lassign $arguments action]
        set study [file join $root studies bias_topology]
        switch -- $action {
            jobs {
                puts [join [jobs] \n]
            }
            job {
                lassign $arguments spec_path name out
                if {$out eq ""} {
                    return -code error -errorcode {RUMBLE USAGE} "bias job needs SPEC NAME OUT"
                }
                set record [::rumble::checks::read_record [record_path $spec_path]]
                set kit [::rumble::kit::load]
                set paths [dict create study $study cells [file join $root cells] runs [file join $study_runs bias_topology]]
                set trims [read_trims [file join $study trims.csv]]
                set reference [diode_reference [::rumble::char::read_table [file join $root char npn13G2.csv]]]
                set result [run_job $kit $record $name $paths $trims $reference]
                ::rumble::char::write_whole $out [result_text $result]
            }
            report {
                lassign $arguments spec_path folder
                if {$folder eq ""} {
                    return -code error -errorcode {RUMBLE USAGE} "bias report needs SPEC RUNDIR"
                }
                set spec [::rumble::spec::read_spec $spec_path]
                set record [::rumble::checks::read_record [record_path $spec_path]]
                report $spec $record $folder $study
            }
            rf {
                lassign $arguments spec_path
                if {$spec_path eq "" || [llength $arguments] > 1} {
                    return -code error -errorcode {RUMBLE USAGE} "bias rf needs SPEC"
                }
                set spec [::rumble::spec::read_spec $spec_path]
                set record [::rumble::checks::read_record [record_path $spec_path]]
                set rows [::rumble::char::read_ops_table [ops_path $spec_path]]
                ::rumble::kit::load
                set paths [dict create study $study cells [file join $root cells] runs [file join $study_runs bias_topology]]
                set names [dict create spec [project_path $spec_path] record [project_path [record_path $spec_path]] \
                    ops [project_path [ops_path $spec_path]]]
                puts -nonewline [::rumble::biasrf::study $spec $record $rows $paths $names]
            }
            default {
                return -code error -errorcode {RUMBLE USAGE} "unknown bias action [list $action]"
            }
        }
    }
}
