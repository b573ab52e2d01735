servo input offset, correction range, integrator gain K and supply current
.param io=1u dv=0 kloop=1 rv1=100k v1level=0.75 tmhigh=0 vcm=0.63
.options method=gear

vvdd vdd 0 {vdd}
vsup vdd supply 0

* bias unit diode on an ideal 1 uA sink
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vbp 0 1u

iiz vdd iz {io}
vin in 0 {vcm}
vtm tm 0 pwl(0 {tmhigh*vdd} 1u {tmhigh*vdd} 1.01u 0)

* v1 through rv1, and with kloop = 1 v2 follows v1 to close the loop at dc
vv1 v1drive 0 dc {v1level} ac 1
rv1 v1drive v1 {rv1}
bv2 v2 in v = {dv} + {kloop}*(v(v1) - {v1level})
vsense_v1 v1 v1pin 0
vsense_v2 v2 v2pin 0
xdut supply 0 in v2pin v1pin iz vbp tm servo

.control
setplot const
let offset_mv = 0
let offset_pair_sigma_mv = 0
let offset_sigma_mv = 0
let supply_ua_io1u0 = 0
let supply_ua_io5u9 = 0
let offset_mv_vcm0v45 = 0
let offset_mv_vcm0v80 = 0
let cin_v2_ff = 0
let cout_v1_ff = 0
let range_min = vector(3)
let range_spread_pct = vector(3)
let k_per_ua = vector(3)
let k_v1 = vector(3)
let ic_release = vector(3)
let k_peak_ratio = 0
let sinkmin = 0
let sinkspread = 0
let sourcemin = 0
let sourcespread = 0
let up = 0
let down = 0
let step = 0
let n = 0

* closed loop at Io = 1 uA: systematic offset, mismatch estimate, pin capacitance
op
let const.offset_mv = 1e3*(v(v2) - v(in))
let const.supply_ua_io1u0 = 1e6*i(vsup)
let gm_pair = @m.xdut.xpair_in.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_mirror = @m.xdut.xmirror_diode.msky130_fd_pr__nfet_01v8_lvt[gm]
* kit mismatch constants of 10.89 (pfet_01v8_lvt) and 5.46 (nfet_01v8_lvt) mV um, both devices of a pair
let sigma_pair = 10.89*sqrt(2/85)
let sigma_mirror = 5.46*sqrt(2/80)*gm_mirror/gm_pair
let const.offset_pair_sigma_mv = sigma_pair
let const.offset_sigma_mv = sqrt(sigma_pair^2 + sigma_mirror^2)
ac lin 10 1meg 10meg
let const.cin_v2_ff = 1e15*imag(i(vsense_v2)[0]/v(v2)[0])/(2*pi*1e6)
let const.cout_v1_ff = 1e15*imag(i(vsense_v1)[9]/v(v1)[9])/(2*pi*1e7)
destroy all
alterparam io = 5.9u
reset
op
let const.supply_ua_io5u9 = 1e6*i(vsup)
destroy all

* input level at code 0 and at code 63
alterparam io = 0.146u
alterparam vcm = 0.45
reset
op
let const.offset_mv_vcm0v45 = 1e3*(v(v2) - v(in))
destroy all
alterparam io = 4.6u
alterparam vcm = 0.80
reset
op
let const.offset_mv_vcm0v80 = 1e3*(v(v2) - v(in))
destroy all
alterparam vcm = 0.63
setplot const
print offset_mv offset_mv_vcm0v45 offset_mv_vcm0v80 offset_pair_sigma_mv offset_sigma_mv supply_ua_io1u0 supply_ua_io5u9 cin_v2_ff cout_v1_ff

* correction range with v2 50 mV off either way and v1 swept over its range
alterparam kloop = 0
alterparam rv1 = 1
let n = 0
foreach current 0.146u 1u 4.6u
  alterparam io = $current
  alterparam dv = 50m
  reset
  dc vv1 0.3 1.2 0.05
  let sink = i(vsense_v1)/$current
  let sinkmid = sink[9]
  let const.sinkmin = vecmin(sink)
  let const.sinkspread = 100*(vecmax(sink) - vecmin(sink))/sinkmid
  destroy all
  alterparam dv = -50m
  reset
  dc vv1 0.3 1.2 0.05
  let source = -i(vsense_v1)/$current
  let sourcemid = source[9]
  let const.sourcemin = vecmin(source)
  let const.sourcespread = 100*(vecmax(source) - vecmin(source))/sourcemid
  destroy all
  setplot const
  let range_min[n] = sinkmin
  let range_spread_pct[n] = sourcespread
  if sinkmin gt sourcemin
    let range_min[n] = sourcemin
  end
  if sinkspread gt sourcespread
    let range_spread_pct[n] = sinkspread
  end
  let n = n + 1
end
let range_min_0u146 = range_min[0]
let range_min_1u0 = range_min[1]
let range_min_4u6 = range_min[2]
let range_spread_pct_0u146 = range_spread_pct[0]
let range_spread_pct_1u0 = range_spread_pct[1]
let range_spread_pct_4u6 = range_spread_pct[2]
print range_min_0u146 range_min_1u0 range_min_4u6 range_spread_pct_0u146 range_spread_pct_1u0 range_spread_pct_4u6

* K from the ramp after release, v2 held 10 mV above and below in
* tm falls at 1 us and the delay releases the loop near 32 us, the ramp is read from 60 to 110 us
alterparam tmhigh = 1
let n = 0
foreach current 0.146u 1u 4.6u
  alterparam io = $current
  alterparam dv = 10m
  reset
  tran 0.2u 120u
  linearize i(vsense_v1)
  let const.up = i(vsense_v1)[300] - i(vsense_v1)[550]
  destroy all
  alterparam dv = -10m
  reset
  tran 0.2u 120u
  linearize i(vsense_v1)
  let const.down = i(vsense_v1)[300] - i(vsense_v1)[550]
  destroy all
  setplot const
  let k_per_ua[n] = (down - up)/2/50u/10m/($current*1e6)
  let n = n + 1
end
let k_per_ua_0u146 = k_per_ua[0]
let k_per_ua_1u0 = k_per_ua[1]
let k_per_ua_4u6 = k_per_ua[2]
print k_per_ua_0u146 k_per_ua_1u0 k_per_ua_4u6

* K and the step at release against the v1 level, Io = 1 uA
* the step is read 2 us after release, before the ramp has moved it
alterparam io = 1u
let n = 0
foreach level 0.3 0.75 1.2
  alterparam v1level = $level
  alterparam dv = 10m
  reset
  tran 0.2u 120u
  linearize i(vsense_v1) v(xdut.hold) v(vdd)
  let const.up = i(vsense_v1)[300] - i(vsense_v1)[550]
  let held = v(xdut.hold) gt 0.5*v(vdd)
  let released = floor(mean(held)*length(held) + 0.5)
  let const.step = -i(vsense_v1)[released + 10]
  destroy all
  alterparam dv = -10m
  reset
  tran 0.2u 120u
  linearize i(vsense_v1)
  let const.down = i(vsense_v1)[300] - i(vsense_v1)[550]
  destroy all
  setplot const
  let k_v1[n] = (down - up)/2/50u/10m
  let ic_release[n] = 100*step/1u
  let n = n + 1
end
let k_v1_spread_pct = 100*(vecmax(k_v1) - vecmin(k_v1))/k_v1[1]
let ic_release_pct_v1_0v3 = ic_release[0]
let ic_release_pct_v1_0v75 = ic_release[1]
let ic_release_pct_v1_1v2 = ic_release[2]
print k_v1_spread_pct ic_release_pct_v1_0v3 ic_release_pct_v1_0v75 ic_release_pct_v1_1v2

* K over the correction range, from the slope of one long ramp with v2 20 mV high, Io = 1 uA
* the ratio is the highest K within a correction of Io against K at the centre
alterparam v1level = 0.75
alterparam dv = 20m
reset
tran 1u 1500u
linearize i(vsense_v1) v(xdut.hold) v(vdd)
let held = v(xdut.hold) gt 0.5*v(vdd)
let released = floor(mean(held)*length(held) + 0.5)
let last = length(held) - 1
let slope = deriv(i(vsense_v1))
let slope = slope[released + 10, last]
let inside = abs(i(vsense_v1)) lt 1u
let inside = inside[released + 10, last]
let const.k_peak_ratio = vecmax(slope*inside)/slope[10]
destroy all
setplot const
print k_peak_ratio
.endc
.end
