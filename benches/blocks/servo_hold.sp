servo release delay after the supply ramp and after test mode, and Ic while held
.param io=1u
.options method=gear

* supply from 0 V in 10 us
vvdd vdd 0 pwl(0 0 10u {vdd})

* bias unit diode, with soft compliance on the sink and on the dac copy as real mirrors have
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
biref vbp 0 i = 1u*tanh(max(v(vbp), 0)/50m)
biz vdd iz i = {io}*tanh(max(v(vdd) - v(iz), 0)/100m)

* in at vcm, v2 20 mV above it so the amplifier is driven while held
bin in 0 v = 0.35*v(vdd)
bv2 v2 in v = 20m*v(vdd)/{vdd}
bv1 v1 0 v = 0.42*v(vdd)
vsense_v1 v1 v1pin 0

* test mode from 250 to 260 us
vtm tm 0 pwl(0 0 250u 0 250.01u {vdd} 260u {vdd} 260.01u 0)

xdut vdd 0 in v2 v1pin iz vbp tm servo

.control
setplot const
let release_after_supply_us = vector(2)
let release_after_tm_us = vector(2)
let ic_held_pct = vector(2)
let ic_ramp_pct = vector(2)
let mirror_step_mv = vector(2)
let n = 0

* the pair's load must have settled at release, or the state integrates its charging current
* mirror_step_mv is its move in the last 5 us before release
* steady hold is read from 5 us after the ramp to 1 us before release, and from 1 us after tm rises
* the ramp window runs to 15 us and takes in the settling of the slow bias nodes
foreach current 0.1u 1u
  alterparam io = $current
  reset
  tran 0.1u 450u uic
  linearize v(xdut.hold) i(vsense_v1) v(vdd) v(xdut.mirror) v(xdut.early)
  let early = v(xdut.early) gt 0.5*v(vdd)[4499]
  let early_us = mean(early[100,2499])*240
  print early_us
  let held = v(xdut.hold) gt 0.5*v(vdd)[4499]
  let first = floor(mean(held[100,2499])*2400 + 0.5)
  let second = floor(mean(held[2600,4499])*1900 + 0.5)
  let ic = abs(i(vsense_v1))
  let heldmax = vecmax(ic[150,100 + first - 10])
  let testmax = vecmax(ic[2510,2600 + second - 10])
  if testmax gt heldmax
    let heldmax = testmax
  end
  let const.release_after_supply_us[const.n] = 0.1*first
  let const.release_after_tm_us[const.n] = 0.1*second
  let const.ic_held_pct[const.n] = 100*heldmax/$current
  let const.ic_ramp_pct[const.n] = 100*vecmax(ic[0,150])/$current
  let mirror = v(xdut.mirror)
  let const.mirror_step_mv[const.n] = 1000*(mirror[100 + first] - mirror[50 + first])
  destroy all
  setplot const
  let n = n + 1
end

let release_after_supply_us_io0u1 = release_after_supply_us[0]
let release_after_supply_us_io1u0 = release_after_supply_us[1]
let release_after_tm_us_io0u1 = release_after_tm_us[0]
let release_after_tm_us_io1u0 = release_after_tm_us[1]
let ic_held_pct_io0u1 = ic_held_pct[0]
let ic_held_pct_io1u0 = ic_held_pct[1]
let ic_ramp_pct_io0u1 = ic_ramp_pct[0]
let ic_ramp_pct_io1u0 = ic_ramp_pct[1]
print release_after_supply_us_io0u1 release_after_supply_us_io1u0 release_after_tm_us_io0u1 release_after_tm_us_io1u0
let mirror_step_mv_io1u0 = mirror_step_mv[1]
print mirror_step_mv_io1u0
print ic_held_pct_io0u1 ic_held_pct_io1u0 ic_ramp_pct_io0u1 ic_ramp_pct_io1u0
.endc
.end
