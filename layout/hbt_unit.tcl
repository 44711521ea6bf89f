lappend auto_path [file join $::env(ROOT) lib]
package require rumble
# fixed seed keeps the names of generated cells
random seed 1
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
load hbt_unit -silent
# ballast 4 x 2.74 um, 178 ohm of body and 17.5 ohm of heads
rumble::layout::hbt_unit 4.0 2.74
gds write hbt_unit.raw.gds
quit -noprompt
