namespace eval ::rumble::ngspice {
    namespace export spiceinit_path prepare run run_first log_problems read_values read_wrdata

    variable program ngspice

    # ngspice exits 0 after these, so the log is read for them
    variable problem_patterns {
        {^\s*error}
        {no such vector}
        {is not available}
        {warning from checkvalid}
        {singular matrix}
        {timestep too small}
        {gmin stepping failed}
        {source stepping failed}
        {doanalyses}
        {run simulation\(s\) aborted}
    }

    proc spiceinit_path {} {
        global env
        if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
            return -code error "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"
        }
        set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file isfile $path]} {
            return -code error "PDK_ROOT=$env(PDK_ROOT) has no ihp-sg13g2 ngspice set-up ($path is missing)"
        }
        return $path
    }

    # ngspice 45 loads its devices in two threads unless num_threads is set, whatever OMP_NUM_THREADS says
    variable thread_lines {{* one thread a run} {set num_threads=1}}

    # fresh run folder holding the kit's .spiceinit with the thread setting after it, the deck and its inputs
    proc prepare {folder deck {files {}}} {
        variable thread_lines
        set spiceinit [spiceinit_path]
        foreach path [list $deck {*}$files] {
            if {![file isfile $path]} {
                return -code error "ngspice input $path is missing"
            }
        }
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit $deck {*}$files $folder
        set channel [open [file join $folder .spiceinit] a]
        try {
            puts $channel \n[join $thread_lines \n]
        } finally {
            close $channel
        }
        return [file join $folder [file tail $deck]]
    }

    # the kit named in PDK; the log is written beside the deck
    proc run {deck_path} {
        variable program
        set folder [file dirname $deck_path]
        set deck [file tail $deck_path]
        set log [file rootname $deck].log
        set here [pwd]
        cd $folder
        try {
            set code [catch {
                exec env PDK=ihp-sg13g2 $program -b $deck >$log 2>@1
            } message]
        } finally {
            cd $here
        }
        set log_path [file join $folder $log]
        set text [expr {[file isfile $log_path] ? [read_file $log_path] : ""}]
        if {$code != 0} {
            set tail [join [lrange [split [string trimright $text] \n] end-4 end] \n]
            return -code error "ngspice failed on $deck_path ($message)\n$tail"
        }
        set problems [log_problems $text]
        if {[llength $problems] > 0} {
            return -code error "ngspice reported a problem in $log_path: [lindex $problems 0]"
        }
        return $text
    }

    # the log of the first of several includes from which a deck runs cleanly: each attempt {label text} is
    # written to the include before its run, and the error lists every attempt
    proc run_first {deck_path include attempts} {
        set failures {}
        foreach attempt $attempts {
            lassign $attempt label text
            set channel [open $include w]
            try {
                puts -nonewline $channel $text
            } finally {
                close $channel
            }
            if {![catch {run $deck_path} log]} {
                return $log
            }
            lappend failures "from $label: $log"
        }
        return -code error [join $failures \n]
    }

    proc read_file {path} {
        set channel [open $path r]
        try {
            return [read $channel]
        } finally {
            close $channel
        }
    }

    proc log_problems {text} {
        variable problem_patterns
        set found {}
        foreach line [split $text \n] {
            foreach pattern $problem_patterns {
                if {[regexp -nocase $pattern $line]} {
                    lappend found [string trim $line]
                    break
                }
            }
        }
        return $found
    }

    # the values of print lines "name = number" for each of names
    proc read_values {text names source} {
        set values {}
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
                if {$name ni $names} {
                    continue
                }
                if {![string is double -strict $value]} {
                    return -code error "$source: $name = [list $value] is not a number"
                }
                dict set values $name $value
            }
        }
        foreach name $names {
            if {![dict exists $values $name]} {
                return -code error "$source: no value printed for $name"
            }
        }
        return $values
    }

    # rows of a wrdata file written with wr_vecnames and wr_singlescale; each complex vector
    # takes two columns, so its name appears twice in the header
    proc read_wrdata {path header} {
        if {![file isfile $path]} {
            return -code error "ngspice output $path is missing"
        }
        set lines [split [string trim [read_file $path]] \n]
        set found [regexp -all -inline {\S+} [lindex $lines 0]]
        if {$found ne $header} {
            foreach name $header {
                if {$name ni $found} {
                    return -code error "$path: column $name is missing from the header [list $found]"
                }
            }
            return -code error "$path: header [list $found] is not [list $header]"
        }
        set width [llength $header]
        set rows {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                return -code error "$path line $number: [llength $fields] fields, not $width: [list $line]"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    return -code error "$path line $number: [list $field] is not a number"
                }
            }
            lappend rows $fields
        }
        if {[llength $rows] == 0} {
            return -code error "$path holds no data row"
        }
        return $rows
    }

    # user and system time of this process and of the runs it has waited for, from /proc/PID/stat, whose fields
    # after the command's name in brackets start at the third; utime, stime, cutime and cstime are the 14th to 17th
    proc stat_cpu_seconds {text ticks_per_s} {
        set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
        if {[string first ")" $text] < 0 || [llength $fields] < 15} {
            return -code error "cannot read the cpu times of [list [string range $text 0 60]]"
        }
        set ticks 0
        foreach field [lrange $fields 11 14] {
            if {![string is entier -strict $field] || $field < 0} {
                return -code error "cpu time [list $field] of [list [string range $text 0 60]] is not a count of ticks"
            }
            incr ticks $field
        }
        return [expr {double($ticks) / $ticks_per_s}]
    }

    proc cpu_seconds {} {
        set ticks_per_s [exec getconf CLK_TCK]
        return [stat_cpu_seconds [read_file /proc/[pid]/stat] $ticks_per_s]
    }

    # rumble-sizer deck: a hand-written study deck in its own run folder, prepared as every other run
    proc command {arguments} {
        lassign $arguments folder deck
        if {$deck eq ""} {
            return -code error -errorcode {RUMBLE USAGE} "deck needs RUNDIR and DECK"
        }
        run [prepare $folder $deck [lrange $arguments 2 end]]
        puts "[file rootname [file join $folder [file tail $deck]]].log"
    }
}
