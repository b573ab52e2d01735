* 100 mV input step at tuning code 0, mid-scale trim, one copy for the mismatch samples
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vsig sig 0 pwl(0 -50m 5u -50m 5.001u 50m)
x0 vdd out vcm sig ti1 ti2 tio filter_copy tune=0
.tran 5n 30u 0 10n
.control
run
meas tran initial avg v(out) from=4u to=5u
meas tran final avg v(out) from=28u to=30u
meas tran peak max v(out) from=5u to=30u
let overshoot_pct = 100*(peak - final)/(abs(final - initial) + 1u)
let swing_mv = 1000*(final - initial)
print overshoot_pct swing_mv
.endc
.end
