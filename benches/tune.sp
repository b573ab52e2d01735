* cutoff at tuning codes 0, 12 and 63 in one ac run, mid-scale trim
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
x0 vdd out0 vcm0 sig ti1a ti2a tioa filter_copy tune=0
x12 vdd out12 vcm12 sig ti1b ti2b tiob filter_copy tune=12
x63 vdd out63 vcm63 sig ti1c ti2c tioc filter_copy tune=63
.control
ac dec 50 10k 50meg
let gain0 = mag(v(out0))
let gain12 = mag(v(out12))
let gain63 = mag(v(out63))
foreach code 0 12 63
  meas ac g$code find gain$code at=10k
end
* a copy on a false operating point has no -3 dB point; its cutoff then reads 0
let f0 = 0
let f12 = 0
let f63 = 0
let threshold = g0/sqrt(2)
meas ac f0 when gain0=$&threshold fall=1
let threshold = g12/sqrt(2)
meas ac f12 when gain12=$&threshold fall=1
let threshold = g63/sqrt(2)
meas ac f63 when gain63=$&threshold fall=1
let fc0_mhz = f0/1e6
let fc12_mhz = f12/1e6
let fc63_mhz = f63/1e6
let ratio = f63/f0
print fc0_mhz fc12_mhz fc63_mhz ratio
* response for the datasheet, into the run folder: frequency, gain0, gain12, gain63
set wr_singlescale
set wr_vecnames
wrdata tune_ac.txt gain0 gain12 gain63
.endc
.end
