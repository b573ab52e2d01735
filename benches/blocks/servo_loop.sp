servo closing the offset loop around a behavioural stand-in of the filter at code 12
.param g=4.7u q=0.6667 vt=0.45 vos=30m cfilter=0.7p tmhigh=1 ramp=0
.options method=gear

* supply steady, or from 0 V in 10 us when ramp = 1
vvdd vdd 0 pwl(0 {(1 - ramp)*vdd} 10u {vdd})
vsup vdd supply 0

* bias unit diode, with soft compliance on the sink and on the dac copy
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
biref vbp 0 i = 1u*tanh(max(v(vbp), 0)/50m)
biz vdd iz i = 1u*tanh(max(v(vdd) - v(iz), 0)/100m)

* filter input at vcm through 1 kOhm
vsig signal 0 dc 0.63 ac 0
rsig signal in 1k

* stand-in, the feedback from v2 into the first integrator reads vos low
* so that without the servo v2 settles vos above in
bint1 0 v1 i = {g}*(v(in) - v(v2) + {vos})
bint2 0 v2 i = {g}*(v(v1) - {vt}) - {g}/{q}*(v(v2) - {vt})
c1 v1 0 {cfilter}
c2 v2 0 {cfilter}

* the same stand-in without the servo, for the passband lift
bref1 0 r1 i = {g}*(v(in) - v(r2))
bref2 0 r2 i = {g}*(v(r1) - {vt}) - {g}/{q}*(v(r2) - {vt})
cr1 r1 0 {cfilter}
cr2 r2 0 {cfilter}

* loop broken at the servo's v2 pin for the loop gain
vinj v2pin v2 dc 0 ac 0

vtm tm 0 pwl(0 {tmhigh*vdd} 5u {tmhigh*vdd} 5.01u 0)

xdut supply 0 in v2pin v1 iz vbp tm servo

.control
setplot const
let f0_hz = 4.7u/(2*pi*0.7p)
let error_held_mv = 0
let error_release_mv = 0
let tau_us = 0
let error_end_uv = 0
let release_us = 0
let fu_hz = 0
let fu_over_f0 = 0
let tau_from_fu_us = 0
let phase_margin_deg = 0
let lift_pct = 0
let loading_pct = 0
let noise_uvrms = 0
let supply_ua = 0
let error_ramp_mv = vector(4)

* held at the start, tm falls at 5 us, error read against in
tran 0.2u 600u
linearize v(v2) v(in) v(xdut.hold)
let error = 1e3*(v(v2) - v(in))
let held = v(xdut.hold) gt 0.9
let released = floor(mean(held)*length(held) + 0.5)
let const.release_us = 0.2*released - 5
let const.error_held_mv = error[10]
let const.error_release_mv = error[released + 10]
* decay time from two readings 50 and 250 us after release, above the level left at 600 us
let floor = error[2999]
let e1 = error[released + 250] - floor
let e2 = error[released + 1250] - floor
let const.tau_us = 200/ln(e1/e2)
let const.error_end_uv = 1e3*floor
destroy all
setplot const
print release_us error_held_mv error_release_mv tau_us error_end_uv

* loop gain with the servo released, T = -v(v2)/v(v2pin)
alterparam tmhigh = 0
reset
op
let const.supply_ua = 1e6*i(vsup)
alter vinj ac = 1
ac dec 100 10 10meg
let loopgain = -v(v2)/v(v2pin)
let magnitude = abs(loopgain)
meas ac fu_found when magnitude=1 fall=1
let const.fu_hz = fu_found
let const.fu_over_f0 = fu_found/const.f0_hz
let const.tau_from_fu_us = 1e6/(2*pi*fu_found)
let phase = 180*cph(loopgain)/pi
let crossing = floor(100*log10(fu_found/10) + 0.5)
let const.phase_margin_deg = 180 + phase[crossing]
destroy all

* passband against the stand-in alone
* the lift is read from 20 to 50 kHz, about 10 fu to f0/20, where the pin capacitance of the
* servo does not count yet, and the change from that capacitance at f0/3
alter vinj ac = 0
alter vsig ac = 1
ac dec 100 20k 50k
let ratio = abs(v(v2))/abs(v(r2))
let const.lift_pct = 100*(mean(ratio) - 1)
destroy all
ac lin 1 356k 356k
let const.loading_pct = 100*(abs(v(v2))/abs(v(r2)) - 1)
destroy all

* output noise of the servo alone, the stand-in is noiseless
noise v(v2) vsig dec 20 10 10meg
let const.noise_uvrms = 1e6*onoise_total
destroy all
setplot const
print f0_hz fu_hz fu_over_f0 tau_from_fu_us phase_margin_deg lift_pct loading_pct noise_uvrms supply_ua

* supply ramp from 0 V with tm low, error 100, 200, 300 and 500 us after the ramp
alterparam ramp = 1
reset
tran 0.2u 510u uic
linearize v(v2) v(in)
let error = 1e3*(v(v2) - v(in))
let const.error_ramp_mv[0] = error[550]
let const.error_ramp_mv[1] = error[1050]
let const.error_ramp_mv[2] = error[1550]
let const.error_ramp_mv[3] = error[2550]
destroy all
setplot const
let error_ramp_mv_100us = error_ramp_mv[0]
let error_ramp_mv_200us = error_ramp_mv[1]
let error_ramp_mv_300us = error_ramp_mv[2]
let error_ramp_mv_500us = error_ramp_mv[3]
print error_ramp_mv_100us error_ramp_mv_200us error_ramp_mv_300us error_ramp_mv_500us
.endc
.end
