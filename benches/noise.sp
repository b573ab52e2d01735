* output noise from 1 kHz to 2 MHz, tuning code 12, mid-scale trim
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
xf vdd out vcm sig ti1 ti2 tio filter_copy tune=12
.control
noise v(out) vsig dec 20 1k 2meg
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
