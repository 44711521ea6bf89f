package require Tcl 8.6

namespace eval ::rumble {
    variable sources {ngspice.tcl kit.tcl char.tcl spec.tcl size.tcl checks.tcl twoport.tcl predict.tcl stabilise.tcl netlist.tcl ratings.tcl bias.tcl biasrf.tcl layout.tcl headline.tcl leads.tcl sparam.tcl
        paths.tcl char_command.tcl size_command.tcl predict_command.tcl headline_command.tcl checks_command.tcl
        stabilise_command.tcl netlist_command.tcl kit_command.tcl bias_command.tcl bench_command.tcl
        biasbench.tcl mc.tcl startup.tcl fourier.tcl balun.tcl pa.tcl pa_command.tcl}
    variable libdir [file dirname [file normalize [info script]]]
}

foreach ::rumble::file $::rumble::sources {
    uplevel #0 [list source [file join $::rumble::libdir $::rumble::file]]
}
unset ::rumble::file

package provide rumble 0.1
