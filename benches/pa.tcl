#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1

if {[catch {::rumble::pa::main $argv} message]} {
    puts stderr "pa bench: $message"
    exit 1
}
