* passband lift of the offset loop at tuning codes 0, 12 and 63, mid-scale trim
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
x0 vdd out0 vcm0 sig ti1a ti2a tioa filter_copy tune=0
x12 vdd out12 vcm12 sig ti1b ti2b tiob filter_copy tune=12
x63 vdd out63 vcm63 sig ti1c ti2c tioc filter_copy tune=63
.control
ac dec 20 10 1meg
* each code's gain well above the loop's unity-gain frequency and well below f0, against DC
let gain = mag(v(out0))
meas ac dc0 find gain at=10
meas ac mid0 find gain at=20k
let gain = mag(v(out12))
meas ac dc12 find gain at=10
meas ac mid12 find gain at=50k
let gain = mag(v(out63))
meas ac dc63 find gain at=10
meas ac mid63 find gain at=100k
let lift_pct = 100*(mid0/dc0 - 1)
print lift_pct
let lift_pct = 100*(mid12/dc12 - 1)
print lift_pct
let lift_pct = 100*(mid63/dc63 - 1)
print lift_pct
.endc
.end
