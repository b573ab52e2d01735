* supply current at tuning code 63, fine code 15, vc code 16
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 0
xf vdd out vcm sig ti1 ti2 tio filter_copy tune=63 fine=15 vcode=16
.tran 10n 4u
.meas tran idd avg i(vvdd) from=2u to=4u
.meas tran idd_ua param='-idd*1e6'
.end
