* start-up from a 10 us supply ramp at codes 0, 12 and 63, and test-mode exit at code 12, input at vcm
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 pwl(0 0 10u {vdd})
vsig sig 0 0
x0 vdd out0 vcm0 sig ti1a ti2a tioa filter_copy tune=0
x12 vdd out12 vcm12 sig ti1b ti2b tiob filter_copy tune=12
x63 vdd out63 vcm63 sig ti1c ti2c tioc filter_copy tune=63
xtm12 vdd outtm12 vcmtm12 sig ti1d ti2d tiod filter_copy tune=12 tm=1 tm_to=0 tchange=30u
.tran 10n 60u 0 40n uic
.control
save all
foreach copy 0 12 63
  save @m.x{$copy}.xdut.xservo.xcasc_source.msky130_fd_pr__pfet_01v8_lvt[id] @m.x{$copy}.xdut.xservo.xcasc_sink.msky130_fd_pr__nfet_01v8_lvt[id]
end
run

* settling after the ramp, against the level at the end of the run
foreach copy 0 12 63
  let level = v(out$copy) - v(vcm$copy)
  meas tran final avg level from=55u to=60u
  let late = abs(level - final) gt 5m
  let settle_us = maximum(time*late)*1e6 - 10
  echo copy $copy
  print settle_us
end

* test-mode exit, timed from the exit
let level = v(outtm12) - v(vcmtm12)
meas tran final avg level from=55u to=60u
let late = (abs(level - final) gt 5m)*(time gt 30u)
let settle_us = maximum(time*late)*1e6 - 30
echo copy tm12
print settle_us

* levels against code 12
let level = v(out12) - v(vcm12)
meas tran reference avg level from=55u to=60u
foreach copy 0 63
  let level = v(out$copy) - v(vcm$copy)
  meas tran final avg level from=55u to=60u
  let level_mv = 1000*(final - reference)
  echo copy $copy
  print level_mv
end
* offset loop's correction into v1 at the end of the run, after its release
foreach copy 0 12 63
  let correction = @m.x{$copy}.xdut.xservo.xcasc_source.msky130_fd_pr__pfet_01v8_lvt[id] - @m.x{$copy}.xdut.xservo.xcasc_sink.msky130_fd_pr__nfet_01v8_lvt[id]
  meas tran servo_ua avg correction from=55u to=60u
  let servo_na = 1e9*servo_ua
  echo copy $copy
  print servo_na
end
.endc
.end
