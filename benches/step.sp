* 100 mV input step at tuning codes 0, 12 and 63, mid-scale trim
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 pwl(0 -50m 5u -50m 5.001u 50m)
x0 vdd out0 vcm0 sig ti1a ti2a tioa filter_copy tune=0
x12 vdd out12 vcm12 sig ti1b ti2b tiob filter_copy tune=12
x63 vdd out63 vcm63 sig ti1c ti2c tioc filter_copy tune=63
.tran 5n 30u 0 10n
.control
run
foreach code 0 12 63
  meas tran initial avg v(out$code) from=4u to=5u
  meas tran final avg v(out$code) from=28u to=30u
  meas tran peak max v(out$code) from=5u to=30u
  let overshoot_pct = 100*(peak - final)/(abs(final - initial) + 1u)
  let swing_mv = 1000*(final - initial)
  echo code $code
  print overshoot_pct swing_mv
end
.endc
.end
