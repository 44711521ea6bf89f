hbt_unit pair halves: monte carlo of the half-to-half collector current mismatch
.include mc.inc
.include seeds.inc
.include units.inc
.include hbt_unit.spice

vbb b 0 dc {vb}
vcc c 0 dc {vce}
vca c ca dc 0
vcb c cb dc 0

.control
let seed = first_seed
while seed <= last_seed
  setseed $&seed
  reset
  op
  let ia_ma = i(vca)*1e3
  let ib_ma = i(vcb)*1e3
  let dic_pct = 200*(ia_ma - ib_ma)/(ia_ma + ib_ma)
  echo sample $&seed dic_pct $&dic_pct ia_ma $&ia_ma ib_ma $&ib_ma
  * drop the seed's plot, because hundreds of kept plots slow each op several times over
  destroy all
  let seed = seed + 1
end
.endc
.end
