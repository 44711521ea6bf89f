output balun check with the lumped model loaded by 50 ohm and 1 A across its primary
* balun.sp is the model file, copied beside the deck
.include balun.sp

xbalun p n vcc out 0 balun135
vvcc vcc 0 dc 0
rload out 0 50
iin n p dc 0 ac 1

.control
* presented impedance and loss at 135 GHz
ac lin 1 135e9 135e9
let z_re_ohm = real(v(p) - v(n))
let z_im_ohm = imag(v(p) - v(n))
let loss_db = -10 * log10(mag(v(out))^2 / 50 / z_re_ohm)
print z_re_ohm z_im_ohm loss_db

* peak of the presented resistance
ac lin 2001 50e9 250e9
let r_ohm = real(v(p) - v(n))
let srf_ghz = vecmax(real(frequency) * (r_ohm ge vecmax(r_ohm))) / 1e9
print srf_ghz
.endc
.end
