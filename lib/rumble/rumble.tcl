# rumble.tcl -- entry point of the rumble package (sizing of D-band SiGe
# output cells on IHP SG13G2). Sources the package's files, in a fixed
# order, from this file's directory, then provides the package.

package require Tcl 8.6

namespace eval ::rumble {
    # Package files, loaded in this order, relative to this directory.
    variable sources {layout.tcl}
    variable libdir [file dirname [file normalize [info script]]]
}

foreach ::rumble::file $::rumble::sources {
    uplevel #0 [list source [file join $::rumble::libdir $::rumble::file]]
}
unset ::rumble::file

package provide rumble 0.1
