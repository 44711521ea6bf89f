package require Tcl 8.6

set testdir [file dirname [file normalize [info script]]]
set libdir  [file join [file dirname $testdir] lib]

# lib on the path here and in every child tclsh
lappend auto_path $libdir
if {[info exists env(TCLLIBPATH)]} {
    set env(TCLLIBPATH) [linsert $env(TCLLIBPATH) 0 $libdir]
} else {
    set env(TCLLIBPATH) [list $libdir]
}

# counts of the last tcltest summary line, or an empty list
proc summary_counts {output} {
    set re {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}
    set counts {}
    foreach {- total passed skipped failed} [regexp -all -inline -line $re $output] {
        set counts [list $total $passed $skipped $failed]
    }
    return $counts
}

# listed misses: tests that fail and stay in, each with its reason
proc read_misses {path} {
    set misses {}
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path line $number: a miss needs a test name and a reason: [list $line]"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

proc failed_tests {output} {
    set names {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend names $name
    }
    return $names
}

set misses [read_misses [file join $testdir misses]]
set missed {}
set tclsh [info nameofexecutable]
set passed 0
set skipped 0
set failed 0
set files [lsort [glob -nocomplain -directory $testdir *.test]]
if {[llength $files] == 0} {
    puts "no *.test file in tests/"
}

foreach path $files {
    set name [file tail $path]
    set code [catch {exec $tclsh $path 2>@1} output opts]
    puts $output
    set counts [summary_counts $output]
    if {[llength $counts] > 0} {
        lassign $counts total p s f
        incr passed $p
        incr skipped $s
        incr failed $f
        foreach name [failed_tests $output] {
            if {[dict exists $misses $name]} {
                lappend missed $name
                incr failed -1
            }
        }
    }
    # a file that exits non-zero or prints no summary counts as one failure
    set problems {}
    if {$code != 0} {
        set status [dict get $opts -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            lappend problems "exited with status [lindex $status 2]"
        } else {
            lappend problems "could not be run ($status)"
        }
    }
    if {[llength $counts] == 0} {
        lappend problems "printed no tcltest summary line"
    }
    if {[llength $problems] > 0} {
        puts "$name: [join $problems {, }]; counted as 1 failure"
        incr failed
    }
}

foreach name [dict keys $misses] {
    if {$name ni $missed} {
        puts "listed miss $name did not fail: take it off tests/misses"
        incr failed
    }
}
foreach name $missed {
    puts "listed miss $name: [dict get $misses $name]"
}
if {$skipped > 0} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {($failed > 0 || $passed == 0) ? 1 : 0}]
