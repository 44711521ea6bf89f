lappend auto_path [file join $::env(ROOT) lib]
package require rumble
# fixed seed keeps the names of generated cells
random seed 1
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
load hbt_unit -silent
# ballast 2 x 1.24 um, 160 ohm of body and 35 ohm of heads
rumble::layout::hbt_unit 2.0 1.24
gds write hbt_unit.raw.gds
quit -noprompt
