* 100 mV input step at tuning codes 0, 12 and 63, mid-scale trim
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 pwl(0 -50m 5u -50m 5.001u 50m)
x0 vdd out0 vcm0 sig ti1a ti2a tioa filter_copy tune=0
x12 vdd out12 vcm12 sig ti1b ti2b tiob filter_copy tune=12
x63 vdd out63 vcm63 sig ti1c ti2c tioc filter_copy tune=63
.tran 5n 30u 0 10n
.save v(out0) v(out12) v(out63)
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
  let dout$code = v(out$code) - initial
end
* response for the datasheet, into the run folder: time and each output minus its value before the step,
* interpolated linearly onto a 20 ns grid in a plot of its own
set simplot = $curplot
setplot new
compose time start=0 stop=30u step=20n
setscale time
set polydegree=1
foreach code 0 12 63
  let dout$code = interpolate({$simplot}.dout$code)
end
set wr_singlescale
set wr_vecnames
wrdata step.txt dout0 dout12 dout63
.endc
.end
