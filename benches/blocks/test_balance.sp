* test mode: the tester's i1 against io of cell a, its sink reference, the sink copy and what leaves ix, over i2
vvdd vdd 0 {vdd}
iref iref 0 1u
vin in 0 0.6
vtm tm 0 {vdd}
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vf3 f3 0 {vdd}
vc4 c4 0 {vdd}
iti1 0 ti1x 1u
vti1 ti1x ti1 0
iti2 0 ti2x 0
vti2 ti2x ti2 0
vtio tio 0 0.9
cload out 0 2p
xdut vdd 0 in out vcm iref 0 0 t3 t2 0 0 f3 0 0 0 c4 0 0 0 0 tm ti1 ti2 tio tomsqrtlowpass

.control
save i(vti1) i(vti2) @m.xdut.xidac.xcasc_a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xidac.xcasc_s.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xgm_core.xa.xmoff.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xgm_core.xa.xmsm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xgm_core.xa.xmsm2.msky130_fd_pr__nfet_01v8_lvt[id]
dc iti2 0 10u 1u
let i1 = i(vti1)
let io = abs(@m.xdut.xidac.xcasc_a.msky130_fd_pr__pfet_01v8_lvt[id])
let isk = abs(@m.xdut.xidac.xcasc_s.msky130_fd_pr__pfet_01v8_lvt[id])
let copy = @m.xdut.xgm_core.xa.xmsm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xgm_core.xa.xmsm2.msky130_fd_pr__nfet_01v8_lvt[id]
* the cell's offset device supplies part of the copy, so less leaves the ix node
let sink = copy - abs(@m.xdut.xgm_core.xa.xmoff.msky130_fd_pr__pfet_01v8_lvt[id])
let io_pct = 100*(io/i1 - 1)
let offset_na = 1e9*(io - sink)
let sink_pct = 100*(copy/isk - 1)
let i2 = i(vti2)
print i2 i1 io isk copy sink
let io_err_pct = maximum(abs(io_pct))
let offset_min_na = minimum(offset_na)
let offset_max_na = maximum(offset_na)
let sink_err_pct = maximum(abs(sink_pct))
print io_err_pct offset_min_na offset_max_na sink_err_pct
.endc
.end
