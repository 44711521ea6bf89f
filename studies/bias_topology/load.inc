* the core as load, its collectors at vcc through ideal chokes
.include hbt_unit.spice
.include cascode135_core.spice
vmp vcc outp dc 0
vmn vcc outn dc 0
xcore inp inn outp outn bias_ce bias_cb 0 0 cascode135_core
