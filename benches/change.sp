* live tuning-code changes from 12 and 63 to 0, and test-mode exit at code 0, input at vcm
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 0
x12to0 vdd out12to0 vcm12to0 sig ti1a ti2a tioa filter_copy tune=12 tune_to=0 tchange=5u
x63to0 vdd out63to0 vcm63to0 sig ti1b ti2b tiob filter_copy tune=63 tune_to=0 tchange=5u
xtm0 vdd outtm0 vcmtm0 sig ti1c ti2c tioc filter_copy tune=0 tm=1 tm_to=0 tchange=5u
.tran 10n 40u 0 40n
.control
run

* the code 12 level before the change is the reference for all three
let level = v(out12to0) - v(vcm12to0)
meas tran reference avg level from=4u to=5u
foreach copy 12to0 63to0 tm0
  let level = v(out$copy) - v(vcm$copy)
  meas tran final avg level from=35u to=40u
  let change_level_mv = 1000*(final - reference)
  echo copy $copy
  print change_level_mv
end
.endc
.end
