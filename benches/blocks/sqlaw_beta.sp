* sqlaw converter law: beta, vt, overdrive and gate capacitance at the code 0, 12 and 63 icm currents
vvdd vdd 0 {vdd}

* cascode bias as gm_core makes it at io = 1 uA
xmref vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
iref vcp 0 1u

* icm into the replica diode; every converter gate sits at vcm, the input with the ac drive
iicm vdd vcm 472.5n
ein inx 0 vcm 0 1
vin inx in dc 0 ac 1
ev1 v1 0 vcm 0 1
ev2 v2 0 vcm 0 1
xdut vdd 0 vcp in v1 v2 vcm ixa ixb ixc 0 sqlaw

* the cells' inputs sit near 0.6 V
vixa ixa 0 0.6
vixb ixb 0 0.6
vixc ixc 0 0.6

.control
setplot const
let beta_ua = 0
let vt = 0
let vcm_code0 = 0
let vov_code0 = 0
let cgg_ff_code0 = 0
let vcm_code12 = 0
let vov_code12 = 0
let cgg_ff_code12 = 0
let vcm_code63 = 0
let vov_code63 = 0
let cgg_ff_code63 = 0

* beta and vt from sqrt(i) against vgs of the replica diode, 0.40 to 0.54 uA
dc iicm 0.40u 0.54u 0.14u
let slope = (sqrt(0.54u) - sqrt(0.40u)) / (v(vcm)[1] - v(vcm)[0])
let const.beta_ua = 1e6 * slope * slope
let const.vt = v(vcm)[0] - sqrt(0.40u) / slope

* overdrive and the input converter's gate capacitance at icm of codes 0, 12 and 63, mid-scale trim
alter iicm dc = 52.5n
op
let const.vcm_code0 = v(vcm)
let const.vov_code0 = v(vcm) - const.vt
ac lin 1 100k 100k
let const.cgg_ff_code0 = 1e15 * abs(imag(i(vin))) / (2 * pi * 100k)

alter iicm dc = 472.5n
op
let const.vcm_code12 = v(vcm)
let const.vov_code12 = v(vcm) - const.vt
ac lin 1 100k 100k
let const.cgg_ff_code12 = 1e15 * abs(imag(i(vin))) / (2 * pi * 100k)

alter iicm dc = 1.4u
op
let const.vcm_code63 = v(vcm)
let const.vov_code63 = v(vcm) - const.vt
ac lin 1 100k 100k
let const.cgg_ff_code63 = 1e15 * abs(imag(i(vin))) / (2 * pi * 100k)

setplot const
print beta_ua vt
print vcm_code0 vcm_code12 vcm_code63
print vov_code0 vov_code12 vov_code63
print cgg_ff_code0 cgg_ff_code12 cgg_ff_code63
.endc
.end
