package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::ngspice::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [makeDirectory ngspice_scratch]
set header {frequency y11 y11 y12 y12 y21 y21 y22 y22}

set good_row " 4.00000000e+10  4.1e-04  2.3e-03 -3.8e-05 -4.5e-04  1.9e-02 -4.5e-03  9.5e-05  9.8e-04"

test ngspice-1.1 "a wrdata table reads back" -body {
    set path [write_lines [file join $scratch good.dat] [list " $header" $good_row]]
    lindex [read_wrdata $path $header] 0 5
} -result 1.9e-02

test ngspice-1.2 "a garbled line fails naming the file and line" -body {
    set path [write_lines [file join $scratch garbled.dat] [list " $header" $good_row \
        " 1.00000000e+11  4.1e-04  2.3e-03 -3.8e-05 -4.5e-0#  1.9e-02 -4.5e-03  9.5e-05  9.8e-04"]]
    read_wrdata $path $header
} -returnCodes error -match glob -result {*garbled.dat line 3: -4.5e-0# is not a number}

test ngspice-1.3 "a cut line fails" -body {
    set path [write_lines [file join $scratch cut.dat] [list " $header" " 1.00000000e+11  4.1e-04  2.3e-03"]]
    read_wrdata $path $header
} -returnCodes error -match glob -result {*cut.dat line 2: 3 fields, not 9*}

test ngspice-1.4 "a missing column fails naming it" -body {
    set path [write_lines [file join $scratch nocol.dat] [list " [lrange $header 0 6]" [lrange $good_row 0 6]]]
    read_wrdata $path $header
} -returnCodes error -match glob -result {*nocol.dat: column y22 is missing*}

test ngspice-1.5 "a missing output file fails naming it" -body {
    read_wrdata [file join $scratch nothere.dat] $header
} -returnCodes error -match glob -result {ngspice output */nothere.dat is missing}

test ngspice-1.6 "a header with no data row fails" -body {
    read_wrdata [write_lines [file join $scratch empty.dat] [list " $header"]] $header
} -returnCodes error -match glob -result {*empty.dat holds no data row}

test ngspice-2.1 "print lines read back" -body {
    read_values "ic_ma = 1.995595e+00\nvbe_v = 9.185716e-01\n" {ic_ma vbe_v} log
} -result {ic_ma 1.995595e+00 vbe_v 9.185716e-01}

test ngspice-2.2 "a value not printed fails naming it" -body {
    read_values "ic_ma = 1.995595e+00\n" {ic_ma vbe_v} log
} -returnCodes error -result {log: no value printed for vbe_v}

test ngspice-2.3 "a garbled value fails naming it" -body {
    read_values "ic_ma = 1.99nan\nvbe_v = 0.9\n" {ic_ma vbe_v} log
} -returnCodes error -result {log: ic_ma = 1.99nan is not a number}

test ngspice-3.1 "a vector ngspice could not find is a problem" -body {
    log_problems "No. of Data Rows : 1\nWarning from checkvalid: vector zz is not available or has zero length.\n"
} -result {{Warning from checkvalid: vector zz is not available or has zero length.}}

test ngspice-3.2 "a singular matrix is a problem" -body {
    llength [log_problems "Warning: singular matrix:  check node lb2#branch\n"]
} -result 1

test ngspice-3.3 "a clean log has none" -body {
    log_problems "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 121\n"
} -result {}

test ngspice-4.1 "a non-zero ngspice exit fails with the log's tail" -body {
    set deck [write_lines [file join $scratch broken.sp] {{broken deck} {.include nothere.inc} {.end}}]
    run [prepare [file join $scratch broken_run] $deck]
} -returnCodes error -match glob -result {ngspice failed on */broken_run/broken.sp (*)*nothere.inc*}

test ngspice-4.2 "a missing deck fails before the run folder is touched" -body {
    file mkdir [file join $scratch kept_run]
    list [catch {prepare [file join $scratch kept_run] [file join $scratch nothere.sp]} message] \
        $message [file isdirectory [file join $scratch kept_run]]
} -match glob -result {1 {ngspice input */nothere.sp is missing} 1}

test ngspice-5.1 "no PDK_ROOT fails before any run folder is made" -body {
    set runs [file join $scratch no_pdk_runs]
    set code [catch {
        exec env -u PDK_ROOT [info nameofexecutable] [file join $root bin rumble-sizer] \
            char point hbt_typ_27c_nx1_p00 $runs 2>@1
    } message]
    list $code [string match "*PDK_ROOT is not set*" $message] [file exists $runs]
} -result {1 1 0}

test ngspice-5.2 "an empty PDK_ROOT fails the same way" -body {
    set runs [file join $scratch empty_pdk_runs]
    set code [catch {
        exec env PDK_ROOT= [info nameofexecutable] [file join $root bin rumble-sizer] \
            char point hbt_typ_27c_nx1_p00 $runs 2>@1
    } message]
    list $code [string match "*PDK_ROOT is not set*" $message] [file exists $runs]
} -result {1 1 0}

test ngspice-5.3 "a PDK_ROOT without the kit fails naming the missing set-up" -body {
    set code [catch {
        exec env PDK_ROOT=[file join $scratch nokit] [info nameofexecutable] [file join $root bin rumble-sizer] \
            char point hbt_typ_27c_nx1_p00 [file join $scratch nokit_runs] 2>@1
    } message]
    list $code [string match "*has no ihp-sg13g2 ngspice set-up*" $message]
} -result {1 1}

test ngspice-6.1 "the first include from which a deck runs cleanly is kept, after one that fails" -body {
    set deck [write_lines [file join $scratch tries.sp] {{tries deck} {.include start.inc} {v1 a 0 1} {r1 a 0 1k} \
        {.control} {op} {let va = v(a)} {print va} {.endc} {.end}}]
    set deck_path [prepare [file join $scratch tries_run] $deck]
    set log [run_first $deck_path [file join $scratch tries_run start.inc] \
        [list [list missing ".include nothere.inc\n"] [list plain "* no start\n"]]]
    list [dict get [read_values $log va log] va] [::rumble::ngspice::read_file [file join $scratch tries_run start.inc]]
} -result {1.000000e+00 {* no start
}}

test ngspice-6.2 "a deck that runs from no include fails naming every attempt" -body {
    set deck_path [prepare [file join $scratch tries_bad] [file join $scratch tries.sp]]
    set code [catch {run_first $deck_path [file join $scratch tries_bad start.inc] \
        [list [list first ".include nothere.inc\n"] [list second ".include gone.inc\n"]]} message]
    list $code [regexp -all -line {^from (first|second): ngspice failed} $message]
} -result {1 2}

# the thread count of a run, from the line its deck prints through the shell after an operating point
proc run_threads {log} {
    set found [regexp -all -inline -line {^Threads:\s+(\d+)$} $log]
    if {[llength $found] != 2} {
        error "the run printed [expr {[llength $found] / 2}] thread counts, not one"
    }
    return [lindex $found 1]
}

proc one_thread {log} {
    set threads [run_threads $log]
    if {$threads != 1} {
        error "the run used $threads threads"
    }
    return $threads
}

# a psp device loads in ngspice's threads, and the pool stays up after the analysis
set thread_deck {{thread probe} {.lib cornerMOSlv.lib mos_tt} {xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u} {vd d 0 1.2}
    {vg g 0 0.8} {.control} {op} {shell grep Threads /proc/$$/status} {.endc} {.end}}

test ngspice-7.1 "a run folder's .spiceinit is the kit's with one thread set after it" -body {
    set deck [write_lines [file join $scratch threads.sp] $thread_deck]
    set folder [file join $scratch threads_run]
    prepare $folder $deck
    set kit [string trimright [::rumble::ngspice::read_file [spiceinit_path]]]
    set copy [::rumble::ngspice::read_file [file join $folder .spiceinit]]
    list [string equal [string range $copy 0 [string length $kit]-1] $kit] \
        [lindex [split [string trimright $copy] \n] end]
} -result {1 {set num_threads=1}}

test ngspice-7.2 "a deck run through prepare and run loads its devices in one thread, by its own output" -body {
    one_thread [run [prepare [file join $scratch threads_run] [file join $scratch threads.sp]]]
} -result 1

test ngspice-7.3 "the same deck told to take two threads shows two, and the check fails on it" -body {
    set deck [write_lines [file join $scratch threads2.sp] [linsert $thread_deck 6 {set num_threads=2}]]
    set log [run [prepare [file join $scratch threads2_run] $deck]]
    list [run_threads $log] [catch {one_thread $log} message] $message
} -result {2 1 {the run used 2 threads}}

test ngspice-7.4 "a log without the thread count fails" -body {
    one_thread "No. of Data Rows : 1\n"
} -returnCodes error -result {the run printed 0 thread counts, not one}

test ngspice-7.5 "a study deck through rumble-sizer deck runs in one thread" -body {
    set folder [file join $scratch deck_command]
    set code [catch {exec [info nameofexecutable] [file join $root bin rumble-sizer] deck $folder \
        [file join $scratch threads.sp] 2>@1} message]
    list $code [one_thread [::rumble::ngspice::read_file [file join $folder threads.log]]]
} -result {0 1}

set stat_line {4242 (tcl sh) S 1 4242 4242 0 -1 4194304 900 0 0 0 1234 56 7000 89 20 0 1 0 100 1000 200}

test ngspice-8.1 "cpu time adds the process's and its waited runs' user and system ticks" -body {
    ::rumble::ngspice::stat_cpu_seconds $stat_line 100
} -result 83.79

test ngspice-8.2 "a name with a bracket in it is read from the last bracket" -body {
    ::rumble::ngspice::stat_cpu_seconds [string map {{(tcl sh)} {(a) b)}} $stat_line] 100
} -result 83.79

test ngspice-8.3 "a cut stat line fails" -body {
    ::rumble::ngspice::stat_cpu_seconds {4242 (tclsh) S 1 4242 4242 0 -1 4194304 900} 100
} -returnCodes error -match glob -result {cannot read the cpu times of*}

test ngspice-8.4 "a garbled tick count fails" -body {
    ::rumble::ngspice::stat_cpu_seconds [string map {" 7000 " " 70x0 "} $stat_line] 100
} -returnCodes error -match glob -result {cpu time 70x0 of * is not a count of ticks}

test ngspice-8.5 "this process's own cpu time reads" -body {
    expr {[::rumble::ngspice::cpu_seconds] >= 0}
} -result 1

cleanupTests
