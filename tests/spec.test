package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import ::rumble::spec::*

set root [file dirname [file dirname [file normalize [info script]]]]
set committed [file join $root specs cascode135.tcl]
set scratch [makeDirectory spec_scratch]

proc spec_lines {} {
    set channel [open $::committed r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return $lines
}

# the committed spec with one line replaced, dropped (empty) or added
proc spec_with {name old new} {
    set lines {}
    foreach line [spec_lines] {
        if {$old ne "" && [string match "set $old *" $line]} {
            if {$new ne ""} {
                lappend lines $new
            }
            continue
        }
        lappend lines $line
    }
    if {$old eq ""} {
        lappend lines $new
    }
    return [write_lines [file join $::scratch $name.tcl] $lines]
}

test spec-1.1 "the committed spec reads with every key" -body {
    set spec [read_spec $committed]
    list [dict size $spec] [dict get $spec f0_ghz] [dict get $spec size_corner] [dict get $spec vdd_min_v]
} -result {53 135 hbt_typ 1.08}

test spec-1.2 "a comment and a quoted value are read" -body {
    set path [write_lines [file join $scratch comment.tcl] {{# a comment} {set a "1.5"} {set b {2}}}]
    read_sets $path
} -result {a 1.5 b 2}

test spec-2.1 "a missing key fails naming the key and the file" -body {
    read_spec [spec_with missing sigma_design_pct ""]
} -returnCodes error -match glob -result {*missing.tcl: key sigma_design_pct is missing}

test spec-2.2 "an unknown key fails naming the key and the file" -body {
    read_spec [spec_with unknown "" {set psat_dbm_typo 8}]
} -returnCodes error -match glob -result {*unknown.tcl: unknown key psat_dbm_typo}

test spec-2.3 "a value with a unit attached is not a number" -body {
    read_spec [spec_with unit vcc_v {set vcc_v 2.5V}]
} -returnCodes error -match glob -result {*unit.tcl: vcc_v = 2.5V is not a number}

test spec-2.4 "a value of inf or nan is not a number" -body {
    list [catch {read_spec [spec_with inf f0_ghz {set f0_ghz Inf}]} a] [string match {*f0_ghz = Inf is not a number} $a] \
        [catch {read_spec [spec_with nan f0_ghz {set f0_ghz NaN}]} b] [string match {*f0_ghz = NaN is not a number} $b]
} -result {1 1 1 1}

test spec-2.5 "a leading zero, which Tcl reads as octal, is not a number" -body {
    read_spec [spec_with octal size_temp_c {set size_temp_c 027}]
} -returnCodes error -match glob -result {*size_temp_c = 027 is not a number}

test spec-2.6 "a sizing corner that the characterisation does not hold fails" -body {
    read_spec [spec_with corner size_corner {set size_corner nokit_typ}]
} -returnCodes error -match glob -result {*corner.tcl: size_corner = nokit_typ is not one of hbt_typ, hbt_bcs, hbt_wcs}

test spec-2.7 "a key set twice fails" -body {
    read_spec [spec_with twice "" {set f0_ghz 140}]
} -returnCodes error -match glob -result {*twice.tcl line 54: key f0_ghz is set twice*}

test spec-2.8 "set with two values fails" -body {
    read_spec [spec_with arity f0_ghz {set f0_ghz 135 140}]
} -returnCodes error -match glob -result {*arity.tcl line *: set f0_ghz needs exactly one value*}

test spec-2.9 "a missing spec file fails naming it" -body {
    read_spec [file join $scratch none.tcl]
} -returnCodes error -match glob -result {settings file *none.tcl is missing}

test spec-3.1 "any command but set fails with its line" -body {
    read_spec [spec_with puts "" {puts hello}]
} -returnCodes error -match glob -result {*puts.tcl line 54: invalid command name "puts"*}

test spec-3.2 "a command substitution does not run" -body {
    set marker [file join $scratch ran]
    set path [spec_with exec f0_ghz "set f0_ghz \[exec touch [list $marker]\]"]
    list [catch {read_spec $path} message] [file exists $marker] [string match {*invalid command name "exec"*} $message]
} -result {1 0 1}

test spec-3.3 "a variable substitution fails" -body {
    read_spec [spec_with variable vdd_v {set vdd_v $vcc_v}]
} -returnCodes error -match glob -result {*can't read "vcc_v"*}

test spec-3.4 "a namespaced command is gone" -body {
    read_spec [spec_with namespaced "" {::oo::object create thing}]
} -returnCodes error -match glob -result {*invalid command name "::oo::object"*}

test spec-3.5 "set cannot be renamed or redefined" -body {
    read_spec [spec_with rename "" {rename set {}}]
} -returnCodes error -match glob -result {*invalid command name "rename"*}

test spec-3.6 "an open brace at the end fails" -body {
    read_spec [spec_with open "" "set f1 \{1"]
} -returnCodes error -match glob -result {*open.tcl line 54: command not complete at the end of the file}

test spec-4.1 "vcc_min above vcc fails" -body {
    read_spec [spec_with order vcc_min_v {set vcc_min_v 2.6}]
} -returnCodes error -match glob -result {*vcc_min_v = 2.6 is above vcc_v = 2.5}

test spec-4.2 "jc_fraction just past 1 fails and 1 reads" -body {
    list [catch {read_spec [spec_with past jc_fraction {set jc_fraction 1.001}]} message] \
        [string match {*jc_fraction = 1.001 is past the peak-fmax current*} $message] \
        [dict get [read_spec [spec_with peak jc_fraction {set jc_fraction 1}]] jc_fraction]
} -result {1 1 1}

test spec-4.3 "a ballast of 0 fails" -body {
    read_spec [spec_with zero ballast_ohm {set ballast_ohm 0}]
} -returnCodes error -match glob -result {*ballast_ohm = 0 must be above 0}

test spec-4.5 "the bypass goes to ground or to the paired emitters, and nowhere else" -body {
    list [dict get [read_spec [spec_with paired bypass_to {set bypass_to pair}]] bypass_to] \
        [catch {read_spec [spec_with elsewhere bypass_to {set bypass_to rail}]} message] \
        [string match {*bypass_to = rail is not one of ground, pair} $message]
} -result {pair 1 1}

test spec-4.6 "a stabilising resistor of 0 ohm fails, and a bypass resistor just under 0 fails while 0 reads" -body {
    list [catch {read_spec [spec_with nostab stab_ohm {set stab_ohm 0}]} m1] [string match {*stab_ohm = 0 must be above 0} $m1] \
        [catch {read_spec [spec_with below bypass_ohm {set bypass_ohm -0.001}]} m2] [string match {*bypass_ohm = -0.001 must not be below 0} $m2] \
        [dict get [read_spec [spec_with none bypass_ohm {set bypass_ohm 0}]] bypass_ohm]
} -result {1 1 1 1 0}

test spec-4.7 "a damping resistor without its capacitor fails, in either order" -body {
    set r [spec_with ronly out_damp_ff {set out_damp_ff 0}]
    list [catch {read_spec $r} m1] [string match {*out_damp_ohm and out_damp_ff make one network and are both 0 or both above 0} $m1] \
        [catch {read_spec [spec_with conly out_damp_ohm {set out_damp_ohm 0}]} m2] \
        [string match {*out_damp_ohm and out_damp_ff make one network*} $m2]
} -result {1 1 1 1}

test spec-4.8 "each resistor's kind is rppd, rsil or rhigh, and a kind of another process fails" -body {
    list [dict get [read_spec [spec_with silicide stab_kind {set stab_kind rsil}]] stab_kind] \
        [catch {read_spec [spec_with nokind tie_kind {set tie_kind nokit_poly}]} message] \
        [string match {*tie_kind = nokit_poly is not one of rppd, rsil, rhigh} $message]
} -result {rsil 1 1}

test spec-4.9 "an in-line capacitor with no resistor to stand across fails; a resistor alone reads" -body {
    set bare [spec_with bare out_line_ff {set out_line_ff 100}]
    list [catch {read_spec $bare} message] \
        [string match {*out_line_ff = 100 stands across no resistor, because out_line_ohm is 0} $message] \
        [dict get [read_spec [spec_with alone out_line_ohm {set out_line_ohm 10}]] out_line_ohm]
} -result {1 1 10}

test spec-4.10 "a reverse bias Vr just under 0 fails, 0 reads; a source of 0 ohm fails" -body {
    list [catch {read_spec [spec_with forward cb_vr_v {set cb_vr_v -0.001}]} m1] [string match {*cb_vr_v = -0.001 must not be below 0} $m1] \
        [dict get [read_spec [spec_with flat cb_vr_v {set cb_vr_v 0}]] cb_vr_v] \
        [catch {read_spec [spec_with nosource cb_source_ohm {set cb_source_ohm 0}]} m2] [string match {*cb_source_ohm = 0 must be above 0} $m2]
} -result {1 1 0 1 1}

test spec-4.11 "a names value takes points such as slow_hot/-40 and refuses anything else" -body {
    set kinds {at names}
    set good [write_lines [file join $scratch names.tcl] {{set at slow_hot/-40,tt/27}}]
    set none [write_lines [file join $scratch none.tcl] {{set at none}}]
    set bad [write_lines [file join $scratch badnames.tcl] {{set at {slow_hot/-40, tt}}}]
    list [dict get [read_checked $good $kinds] at] [dict get [read_checked $none $kinds] at] \
        [catch {read_checked $bad $kinds} message] [string match {*at = {slow_hot/-40, tt} is not a list of names*} $message]
} -result {slow_hot/-40,tt/27 none 1 1}

test spec-4.4 "the reader leaves no value behind after a failure" -body {
    catch {read_spec [spec_with leftover "" {puts x}]}
    set ::rumble::spec::taken
} -result {}

cleanupTests
