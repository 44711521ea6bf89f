# hbt_unit: one npn13G2 emitter unit with its rppd emitter ballast (about 100 ohm).
# Run by `make layout` in a clean run folder: magic -dnull -noconsole -rcfile <kit magicrc> hbt_unit.tcl
# Needs ROOT (the project's root) and PDK_ROOT in the environment; writes hbt_unit.raw.gds in the run folder.
lappend auto_path [file join $::env(ROOT) lib]
package require rumble
# Fixed seed: the names Magic gives generated cells stay the same from run to run.
random seed 1
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
load hbt_unit -silent
# Ballast rppd 2 um wide, 0.5 um long: 260 ohm/sq x 0.25 sq + 2 x 35 ohm um / 2 um = 100 ohm.
rumble::layout::hbt_unit 2.0 0.5
gds write hbt_unit.raw.gds
quit -noprompt
