* io and icm of the top-level netlist at all 64 tuning codes, mid-scale trim, in test mode
* in test mode the dacs run from the tester's 1 uA on ti1 and cell a is out of the loop, so io does not depend on it
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
vcode code 0 0
iref iref 0 1u
bt5 t5s 0 v={v(vdd)*(floor(v(code)/32+1e-3)-2*floor(v(code)/64+1e-3))}
bt4 t4s 0 v={v(vdd)*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))}
bt3 t3s 0 v={v(vdd)*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))}
bt2 t2s 0 v={v(vdd)*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))}
bt1 t1s 0 v={v(vdd)*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))}
bt0 t0s 0 v={v(vdd)*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))}
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
vf3 f3 0 {vdd}
vc4 c4 0 {vdd}
vtm tms 0 {vdd}
rtm tms tmh 1k
iti1 0 ti1 1u
rti2 ti2 0 1g
rtio tio 0 1g
ein ins 0 vcm 0 1
rin ins in 1k
cload out 0 2p
xdut vdd 0 in out vcm iref t5 t4 t3 t2 t1 t0 f3 0 0 0 c4 0 0 0 0 tmh ti1 ti2 tio tomsqrtlowpass
.control
save v(code) @m.xdut.xidac.xcasc_a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsqlaw.xmr.msky130_fd_pr__nfet_01v8_lvt[id]
dc vcode 0 63 1
let io_at = abs(@m.xdut.xidac.xcasc_a.msky130_fd_pr__pfet_01v8_lvt[id])
let icm_at = @m.xdut.xsqlaw.xmr.msky130_fd_pr__nfet_01v8_lvt[id]

* laws against iu taken from code 12
let code = v(code)
let unit = io_at[12]/14
let io_law = (code + 2)*unit
let capped = code ge 38
let icm_law = unit*((code + 1.5)/2*(1 - capped) + 20*capped)
let io_error = 100*(io_at/io_law - 1)
let icm_error = 100*(icm_at/icm_law - 1)
let io_err_pct = maximum(io_error)
print io_err_pct
let io_err_pct = minimum(io_error)
print io_err_pct
let icm_err_pct = maximum(icm_error)
print icm_err_pct
let icm_err_pct = minimum(icm_error)
print icm_err_pct
let unit_na = unit*1e9
print unit_na
.endc
.end
