* tmux routing in both modes, switch on-resistance and off leakage
.param tester_io=0 tester_ix=0

vvdd vdd 0 {vdd}
vtm tm 0 dc 0

* routing: bias copy, converter and tester as ideal sources, the trimdac input diode and cell a's ix stack as loads
iio vdd itrim 1u
iix vdd ix_conv 4u
iti1 vdd ti1 {tester_io}
iti2 vdd ti2 {tester_ix}
vtio tio 0 0.9
xdut vdd 0 tm itrim iin ix_conv oa_int ti1 ti2 tio ix_cell o_cell tmux
vsio iin io_stack 0
vsix ix_cell ix_stack 0
xmi io_stack io_stack 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmb ix_stack ix_stack 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
iob vdd ob 3u
xmob ob ob 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.73 as=0.73 pd=7.9 ps=7.9
xmoa o_cell ob 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=5 ad=0.73 as=0.73 pd=7.9 ps=7.9
* integrator diode
voa vdd oa_source 0
xmoi oa_int oa_int oa_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch characterization: every port of a second copy held by a source
vio_dac s_itrim 0 0.45
vix_conv s_ix_conv 0 0.65
voa_int s_oa_int 0 1.2
vti1 s_ti1 0 0.45
vti2 s_ti2 0 0.65
vtio_s s_tio 0 0.9
vio_cell s_iin 0 0.45
vix_cell s_ix_cell 0 0.65
vo_cell s_o_cell 0 1.2
xsw vdd 0 tm s_itrim s_iin s_ix_conv s_oa_int s_ti1 s_ti2 s_tio s_ix_cell s_o_cell tmux

.control
setplot const
let vdd_nominal = 0
let routing = vector(16)
let ron = vector(15)
let leak = vector(16)
op
let const.vdd_nominal = v(vdd)
destroy all
let vo = vdd_nominal - 0.6

* routing, normal then test
alter vtm dc = 0
op
let const.routing[0] = 1e6*i(vsio)
let const.routing[1] = 1e6*i(vsix)
let const.routing[2] = 1e6*i(voa)
let const.routing[3] = -1e6*i(vtio)
let const.routing[4] = v(itrim)
let const.routing[5] = v(ix_conv)
let const.routing[6] = v(iin)
let const.routing[7] = v(o_cell)
destroy all
alterparam tester_io = 1.5u
alterparam tester_ix = 3u
reset
alter vtm dc = $&vdd_nominal
op
let const.routing[8] = 1e6*i(vsio)
let const.routing[9] = 1e6*i(vsix)
let const.routing[10] = 1e6*i(voa)
let const.routing[11] = -1e6*i(vtio)
let const.routing[12] = v(itrim)
let const.routing[13] = v(ix_conv)
let const.routing[14] = v(iin)
let const.routing[15] = v(o_cell)
destroy all
let normal_iin_ua = routing[0]
let normal_ix_cell_ua = routing[1]
let normal_oa_int_ua = routing[2]
let normal_tio_ua = routing[3]
let normal_itrim_v = routing[4]
let normal_ix_conv_v = routing[5]
let normal_iin_v = routing[6]
let normal_o_cell_v = routing[7]
let test_iin_ua = routing[8]
let test_ix_cell_ua = routing[9]
let test_oa_int_ua = routing[10]
let test_tio_ua = routing[11]
let test_itrim_v = routing[12]
let test_ix_conv_v = routing[13]
let test_iin_v = routing[14]
let test_o_cell_v = routing[15]
print normal_iin_ua normal_ix_cell_ua normal_oa_int_ua normal_tio_ua
print normal_itrim_v normal_ix_conv_v normal_iin_v normal_o_cell_v
print test_iin_ua test_ix_cell_ua test_oa_int_ua test_tio_ua
print test_itrim_v test_ix_conv_v test_iin_v test_o_cell_v

* on-resistance from 10 mV across each closed switch, at the ends and middle of its range
alter vtm dc = 0
let n = 0
foreach v 0.35 0.45 0.6
  alter vio_cell dc = $v
  alter vti1 dc = $v
  let drive = $v + 0.01
  alter vio_dac dc = $&drive
  op
  let const.ron[const.n] = -0.01/i(vio_dac)
  destroy all
  let n = n + 1
end
alter vio_dac dc = 0.45
alter vio_cell dc = 0.45
alter vti1 dc = 0.45
foreach v 0.45 0.65 0.85
  alter vix_cell dc = $v
  alter vti2 dc = $v
  let drive = $v + 0.01
  alter vix_conv dc = $&drive
  op
  let const.ron[const.n] = -0.01/i(vix_conv)
  destroy all
  let n = n + 1
end
alter vix_conv dc = 0.65
alter vix_cell dc = 0.65
alter vti2 dc = 0.65
alter vo_cell dc = $&vo
alter vtio_s dc = $&vo
let drive = vo + 0.01
alter voa_int dc = $&drive
op
let const.ron[const.n] = -0.01/i(voa_int)
destroy all
let n = n + 1
alter voa_int dc = $&vo

alter vtm dc = $&vdd_nominal
foreach v 0.35 0.45 0.6
  alter vio_cell dc = $v
  alter vio_dac dc = $v
  let drive = $v + 0.01
  alter vti1 dc = $&drive
  op
  let const.ron[const.n] = -0.01/i(vti1)
  destroy all
  let n = n + 1
end
alter vio_dac dc = 0.45
alter vio_cell dc = 0.45
alter vti1 dc = 0.45
foreach v 0.45 0.65 0.85
  alter vix_cell dc = $v
  alter vix_conv dc = $v
  let drive = $v + 0.01
  alter vti2 dc = $&drive
  op
  let const.ron[const.n] = -0.01/i(vti2)
  destroy all
  let n = n + 1
end
alter vix_conv dc = 0.65
alter vix_cell dc = 0.65
alter vti2 dc = 0.65
alter vo_cell dc = 0.9
alter vtio_s dc = 0.91
op
let const.ron[const.n] = -0.01/i(vtio_s)
destroy all
alter vtio_s dc = 0.9

let ron_in_normal_kohm = maximum(ron[0,2])/1e3
let ron_ix_normal_kohm = maximum(ron[3,5])/1e3
let ron_o_normal_kohm = ron[6]/1e3
let ron_in_test_kohm = maximum(ron[7,9])/1e3
let ron_ix_test_kohm = maximum(ron[10,12])/1e3
let ron_o_test_kohm = ron[13]/1e3
print ron_in_normal_kohm ron_ix_normal_kohm ron_o_normal_kohm
print ron_in_test_kohm ron_ix_test_kohm ron_o_test_kohm

* leakage into the cell side of the open paths
* normal mode: tester pins at either rail; parking switches with itrim and ix_conv at their normal level
alter vtm dc = 0
alter vo_cell dc = $&vo
alter voa_int dc = $&vo
let n = 0
foreach far 0 $&vdd_nominal
  alter vti1 dc = $far
  alter vti2 dc = $far
  alter vtio_s dc = $far
  op
  let const.leak[const.n] = abs(i(vio_cell))
  let const.leak[const.n + 1] = abs(i(vix_cell))
  let const.leak[const.n + 2] = abs(i(vo_cell))
  let const.leak[const.n + 3] = abs(i(vio_dac))
  let const.leak[const.n + 4] = abs(i(vix_conv))
  destroy all
  let n = n + 5
end

* test mode: bias copy, converter and integrator ports at the ends of their parked range
alter vtm dc = $&vdd_nominal
alter vti1 dc = 0.45
alter vti2 dc = 0.65
alter vtio_s dc = 0.9
alter vo_cell dc = 0.9
let high_oa = vdd_nominal - 0.3
foreach corner 0 1
  let io_far = 0.6 + 0.6*$corner
  let ix_far = 0.45 + 0.4*$corner
  let oa_far = 0.7 + (high_oa - 0.7)*$corner
  alter vio_dac dc = $&io_far
  alter vix_conv dc = $&ix_far
  alter voa_int dc = $&oa_far
  op
  let const.leak[const.n] = abs(i(vio_cell))
  let const.leak[const.n + 1] = abs(i(vix_cell))
  let const.leak[const.n + 2] = abs(i(vo_cell))
  destroy all
  let n = n + 3
end

let leak_ti1_na = 1e9*max(leak[0], leak[5])
let leak_ti2_na = 1e9*max(leak[1], leak[6])
let leak_tio_na = 1e9*max(leak[2], leak[7])
let leak_park_itrim_na = 1e9*max(leak[3], leak[8])
let leak_park_ix_na = 1e9*max(leak[4], leak[9])
let leak_itrim_na = 1e9*max(leak[10], leak[13])
let leak_ix_conv_na = 1e9*max(leak[11], leak[14])
let leak_oa_int_na = 1e9*max(leak[12], leak[15])
print leak_ti1_na leak_ti2_na leak_tio_na leak_park_itrim_na leak_park_ix_na
print leak_itrim_na leak_ix_conv_na leak_oa_int_na
.endc
.end
