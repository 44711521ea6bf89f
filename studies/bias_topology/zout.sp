cascode135 bias cell: output impedance of the cb base generator with the core drawing its base current
* point.inc sets the corner's model sections, .temp, the supplies and fzero (Hz)
.include point.inc
.include hbt_unit.spice
.include cascode135_core.spice
.include cascode135_bias.spice

* supplies
vdd vdd 0 dc {vdd_v}
vcc vcc 0 dc {vcc_v}

xbias vdd vcc bias_ce bias_cb 0 0 cascode135_bias

* core with its collectors held at vcc
vmp vcc outp dc 0
vmn vcc outn dc 0
xcore inp inn outp outn bias_ce core_cb 0 0 cascode135_core

* bench choke: the core still draws its dc base current from the generator, while the ac test sees the
* generator alone, without the core's tie bypass
lchoke bias_cb core_cb 1

* test current into the generator's output: z = v(bias_cb) / 1 A
itest 0 bias_cb dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
op
let vcb_v = v(bias_cb)
print vcb_v

* the predictor's grid: 10 a decade from 1 GHz to 10^2.3 GHz, then 200 GHz and f0
ac dec 10 1e9 199.5262315e9
let z = v(bias_cb)
wrdata zout.dat z
set appendwrite
unset wr_vecnames
foreach f 200e9 $&fzero
  ac lin 1 $f $f
  let z = v(bias_cb)
  wrdata zout.dat z
end
.endc
.end
