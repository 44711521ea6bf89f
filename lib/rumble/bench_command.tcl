namespace eval ::rumble::bench {
    namespace import ::rumble::paths::*

    # reports of the benches' signoff sim runs
    proc command {arguments} {
        namespace upvar ::rumble::paths root root
        set rest [lassign $arguments action]
        set benches [file join $root benches]
        switch -- $action {
            sparam {
                lassign $rest spec_path folder
                if {$folder eq "" || [llength $rest] != 2} {
                    return -code error -errorcode {RUMBLE USAGE} "bench sparam needs SPEC and RUNDIR"
                }
                set spec [::rumble::spec::read_spec $spec_path]
                set record [::rumble::checks::read_record [record_path $spec_path]]
                set rows [::rumble::char::read_ops_table [ops_path $spec_path]]
                ::rumble::kit::load
                set paths [dict create csv [file join $benches sparam.csv] report [file join $benches sparam.md]]
                set names [dict create run [project_path $folder] record [project_path [record_path $spec_path]] \
                    ops [project_path [ops_path $spec_path]]]
                lassign [::rumble::sparam::report $spec $record $rows $folder $paths $names] run comparison outside
                puts [::rumble::sparam::format_corners $run]
                puts [::rumble::sparam::format_comparison $comparison]
                puts "[project_path [dict get $paths csv]], [project_path [dict get $paths report]]: $outside figures outside their tolerance"
            }
            stab {
                if {[llength $rest] == 0} {
                    return -code error -errorcode {RUMBLE USAGE} "bench stab needs OHM=RUNDIR pairs"
                }
                set runs {}
                foreach pair $rest {
                    if {![regexp {^([0-9.]+)=(.+)$} $pair -> ohm folder]} {
                        return -code error "bench stab: [list $pair] is not OHM=RUNDIR"
                    }
                    dict set runs $ohm $folder
                }
                set paths [dict create csv [file join $benches sparam_stab.csv] report [file join $benches sparam_stab.md]]
                set names [dict create runs [join [lmap {ohm folder} $runs {project_path $folder}] {, }]]
                ::rumble::sparam::stab_report $runs $paths $names
                puts [::rumble::ngspice::read_file [dict get $paths report]]
            }
            bias {
                lassign $rest spec_path folder
                if {$folder eq "" || [llength $rest] != 2} {
                    return -code error -errorcode {RUMBLE USAGE} "bench bias needs SPEC and RUNDIR"
                }
                set spec [::rumble::spec::read_spec $spec_path]
                set study [file join $root studies bias_topology results.csv]
                set paths [dict create csv [file join $benches bias.csv] report [file join $benches bias.md]]
                set names [dict create run [project_path $folder] study [project_path $study]]
                lassign [::rumble::biasbench::report $spec $folder $study $paths $names] apart past
                puts [::rumble::ngspice::read_file [dict get $paths report]]
                puts "[project_path [dict get $paths report]]: $apart points apart from the study by more than\
                    $::rumble::biasbench::study_within_pct %, ratings past their limit: [expr {[llength $past] ? [join $past {, }] : "none"}]"
            }
            mc {
                ::rumble::mc::command $arguments
            }
            startup {
                ::rumble::startup::command $arguments
            }
            pa {
                ::rumble::pa::command $arguments
            }
            balun {
                lassign $rest spec_path
                if {$spec_path eq "" || [llength $rest] != 1} {
                    return -code error -errorcode {RUMBLE USAGE} "bench balun needs SPEC"
                }
                ::rumble::kit::load
                set paths [dict create model [file join $benches models balun.sp] report [file join $benches balun.md] \
                    deck [file join $benches balun_check.sp] runs [file join $root build balun]]
                set result [::rumble::balun::make $spec_path [record_path $spec_path] [ops_path $spec_path] $paths]
                puts [::rumble::ngspice::read_file [dict get $paths report]]
                if {[llength [dict get $result outside]] > 0} {
                    return -code error "balun check outside its limit: [join [dict get $result outside] {, }]"
                }
            }
            rating-rows {
                if {[llength $rest] > 0} {
                    return -code error -errorcode {RUMBLE USAGE} "bench rating-rows takes no argument"
                }
                set limits [::rumble::ratings::figure_limits [::rumble::ratings::read_ratings $::env(PDK_ROOT)] \
                    [::rumble::ratings::read_hbt_card $::env(PDK_ROOT)]]
                puts -nonewline [::rumble::ratings::rows_toml $limits [::rumble::ratings::rows_generator]]
            }
            default {
                return -code error -errorcode {RUMBLE USAGE} "unknown bench action [list $action]"
            }
        }
    }
}
