* vcdac code sweep, supply step and settling into the cell gate load
vvdd vdd 0 {vdd}

* bias unit diode on an ideal 1 uA sink
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vbp 0 1u

* code pins; in the transient every bit toggles, code 0 to 31 and back
vb4 p4 0 dc 0 pulse(0 {vdd} 2u 1n 1n 10u 20u)
vb3 p3 0 dc 0 pulse(0 {vdd} 2u 1n 1n 10u 20u)
vb2 p2 0 dc 0 pulse(0 {vdd} 2u 1n 1n 10u 20u)
vb1 p1 0 dc 0 pulse(0 {vdd} 2u 1n 1n 10u 20u)
vb0 p0 0 dc 0 pulse(0 {vdd} 2u 1n 1n 10u 20u)
rb4 p4 vc4 1k
rb3 p3 vc3 1k
rb2 p2 vc2 1k
rb1 p1 vc1 1k
rb0 p0 vc0 1k

xdut vdd 0 vbp vc4 vc3 vc2 vc1 vc0 vc vcdac

* gate load of the three cells
cload vc 0 0.3p

.control
setplot const
let vdd_nominal = 0
let string_current_ua = 0
let diode_current_ua = 0
let vc_reference = 0
let supply_current_ua = 0
let tap = vector(32)
let supply_vc = vector(6)
op
let const.vdd_nominal = v(vdd)
let const.string_current_ua = 1e6*@m.xdut.xmi.msky130_fd_pr__pfet_01v8_lvt[id]
let const.diode_current_ua = 1e6*@m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[id]
let const.vc_reference = v(xdut.t25)
let const.supply_current_ua = 1e6*(-i(vvdd) - 1e-6)
destroy all

* all 32 codes at the nominal supply
let code = 0
while code < 32
  let h4 = vdd_nominal*floor(code/16)
  let h3 = vdd_nominal*(floor(code/8) - 2*floor(code/16))
  let h2 = vdd_nominal*(floor(code/4) - 2*floor(code/8))
  let h1 = vdd_nominal*(floor(code/2) - 2*floor(code/4))
  let h0 = vdd_nominal*(code - 2*floor(code/2))
  alter vb4 dc = $&h4
  alter vb3 dc = $&h3
  alter vb2 dc = $&h2
  alter vb1 dc = $&h1
  alter vb0 dc = $&h0
  op
  let const.tap[const.code] = v(vc)
  destroy all
  let code = code + 1
end

* every tap and the steps
let code = 0
while code < 32
  let value = tap[code]
  echo "vc_code$&code = $&value"
  let code = code + 1
end
let step = tap[1,31] - tap[0,30]
let fine_step_min_mv = 1e3*minimum(step[0,22])
let fine_step_max_mv = 1e3*maximum(step[0,22])
let step_min_mv = 1e3*minimum(step)
let step_max_mv = 1e3*maximum(step)
let vc_range = tap[31] - tap[0]
let top_headroom = vdd_nominal - tap[31]
print fine_step_min_mv fine_step_max_mv step_min_mv step_max_mv vc_range top_headroom
print vc_reference string_current_ua diode_current_ua supply_current_ua

* codes 0, 16 and 31 at both supply limits
let n = 0
foreach supply 1.71 1.89
  alter vvdd dc = $supply
  foreach c 0 16 31
    let code = $c
    let h4 = $supply*floor(code/16)
    let h3 = $supply*(floor(code/8) - 2*floor(code/16))
    let h2 = $supply*(floor(code/4) - 2*floor(code/8))
    let h1 = $supply*(floor(code/2) - 2*floor(code/4))
    let h0 = $supply*(code - 2*floor(code/2))
    alter vb4 dc = $&h4
    alter vb3 dc = $&h3
    alter vb2 dc = $&h2
    alter vb1 dc = $&h1
    alter vb0 dc = $&h0
    op
    let const.supply_vc[const.n] = v(vc)
    destroy all
    let n = n + 1
  end
end
let vc_code0_vdd_low = supply_vc[0]
let vc_code16_vdd_low = supply_vc[1]
let vc_code31_vdd_low = supply_vc[2]
let vc_code0_vdd_high = supply_vc[3]
let vc_code16_vdd_high = supply_vc[4]
let vc_code31_vdd_high = supply_vc[5]
let supply_shift_code0_mv = 1e3*(vc_code0_vdd_high - vc_code0_vdd_low)
let supply_shift_code16_mv = 1e3*(vc_code16_vdd_high - vc_code16_vdd_low)
let supply_shift_code31_mv = 1e3*(vc_code31_vdd_high - vc_code31_vdd_low)
let headroom_vdd_low = 1.71 - vc_code31_vdd_low
print vc_code0_vdd_low vc_code16_vdd_low vc_code31_vdd_low
print vc_code0_vdd_high vc_code16_vdd_high vc_code31_vdd_high
print supply_shift_code0_mv supply_shift_code16_mv supply_shift_code31_mv headroom_vdd_low

* full-scale code steps at the nominal supply, settled to within 1 mV
alter vvdd dc = $&vdd_nominal
tran 5n 22u
meas tran vc_high find v(vc) at=11.9u
meas tran vc_low find v(vc) at=21.9u
let rise_target = vc_high - 1e-3
let fall_target = vc_low + 1e-3
meas tran rise_done when v(vc)=rise_target cross=last from=2u to=12u
meas tran fall_done when v(vc)=fall_target cross=last from=12u to=22u
let settle_rise_us = (rise_done - 2e-6)*1e6
let settle_fall_us = (fall_done - 12e-6)*1e6
print settle_rise_us settle_fall_us
.endc
.end
