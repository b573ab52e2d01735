* ac response at tuning code 12, mid-scale trim
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
xf vdd out vcm sig ti1 ti2 tio filter_copy tune=12 fine=8 vcode=16
.control
ac dec 50 1k 20meg
let gain = mag(v(out))
meas ac g1k find gain at=1k
meas ac g10m find gain at=10meg
meas ac gmax max gain from=1k to=20meg
let threshold = g1k/sqrt(2)
meas ac f3db when gain=$&threshold fall=1
let f3db_mhz = f3db/1e6
let atten_db = 20*log10(g1k/g10m)
let peaking_db = 20*log10(gmax/g1k)
let gain_db = 20*log10(g1k)
print f3db_mhz atten_db peaking_db gain_db
.endc
.end
