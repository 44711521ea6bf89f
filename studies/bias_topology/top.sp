cascode135 bias study: the emitted cell, its bias cell feeding the core
* point.inc sets the corner's model sections, .temp and the supplies; values.inc is empty here, as the cells
* carry the record's values; the analysis comes from analysis.inc
.include point.inc
.include values.inc
.include hbt_unit.spice
.include cascode135_core.spice
.include cascode135_bias.spice
.include cascode135.spice

* supplies, ramped from 0 V for the start-up run
vdd vdd 0 dc {vdd_v} pwl(0 0 {ramp_s} {vdd_v})
vcc vcc 0 dc {vcc_v} pwl(0 0 {ramp_s} {vcc_v})

* collectors at vcc through ideal chokes
vmp vcc outp dc 0
vmn vcc outn dc 0

xtop inp inn outp outn vcc vdd 0 0 cascode135

* a start for the operating point, which fails to converge at fast_cold and 27 C without one; the start-up
* runs take none, as in mirror.inc
.if (startup_run == 0)
.nodeset v(xtop.bias_ce)=1.2 v(xtop.bias_cb)=2.1
.endif

.include analysis.inc
.end
