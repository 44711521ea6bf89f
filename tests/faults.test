package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [temporaryDirectory] faults_scratch]

# a copy of what the netlist emitter reads, with one planted patch, and the core it then writes
proc planted_core {patch} {
    global root scratch
    set copy [file join $scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {bin lib cells specs benches char} {
        file copy [file join $root $folder] $copy
    }
    exec patch -s -p1 -d $copy -i [file join $root tests faults $patch]
    # the copy's own lib, which tests/all.tcl would otherwise put behind the project's on TCLLIBPATH
    exec env TCLLIBPATH=[file join $copy lib] [file join $copy bin rumble-sizer] netlist [file join $copy specs cascode135.tcl]
    set channel [open [file join $copy cells cascode135_core.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

proc count {text pattern} {
    llength [regexp -all -inline -line $pattern $text]
}

test faults-1.1 "every planted patch starts by saying that it is a deliberate test bug" -body {
    lmap path [glob -directory [file join $root tests faults] *.patch] {
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {[string match "deliberate test bug: *" $first]} continue
        file tail $path
    }
} -result {}

test faults-2.1 "one_unit_fewer: half n has four units in each row and four paired bypass capacitors, half p five" -body {
    set core [planted_core one_unit_fewer.patch]
    list [count $core {^xce_p\d }] [count $core {^xce_n\d }] [count $core {^xcb_p\d }] [count $core {^xcb_n\d }] \
        [count $core {^xcbyp_\d }] [count $core {emit_n5}]
} -result {5 4 5 4 4 0}

test faults-2.2 "no_cb_resistor: no stabilising resistor, and every CB base on the tie node" -body {
    set core [planted_core no_cb_resistor.patch]
    list [count $core {^xstab_}] [count $core {^xcb_[pn]\d \S+ bias_cb }] [count $core {bcb_}]
} -result {0 10 0}

test faults-2.3 "the clean emitter writes five units a half and both resistors" -body {
    set channel [open [file join $root cells cascode135_core.spice] r]
    set core [read $channel]
    close $channel
    list [count $core {^xce_n\d }] [count $core {^xcb_n\d }] [count $core {^xstab_}]
} -result {5 5 2}

file delete -force $scratch
cleanupTests
