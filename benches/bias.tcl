#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1

if {[catch {::rumble::biasbench::main $argv} message]} {
    puts stderr "bias bench: $message"
    exit 1
}
