* gm_core cell a error at io = 1 uA, ix = 10 uA against an ideal vc, and the law's zero near ix = 0
vvdd vdd 0 {vdd}
vvc vc 0 0.65
iisk vdd isk 1u
iio vdd ioa 1u
iix vdd ixs 10u
vix ixs ixa 0
vtio oa 0 0.9

* cells b and c idle at io = ix = 1 uA
iiob vdd iob 1u
iixb vdd ixb 1u
iioc vdd ioc 1u
iixc vdd ixc 1u
vob ob 0 0.9
vobq obq 0 0.7
voc oc 0 0.9
xdut vdd 0 vc isk vcp ioa ixa oa iob ixb ob obq ioc ixc oc gm_core

.control
* signed error against vc
dc vvc 0.45 1.2 0.005
let err = (-i(vtio) - sqrt(1e-6*10e-6))*1e6
meas dc vc_zero when err=0 cross=last
wrdata errvc.txt err

* output near ix = 0 at the crossing
alter vvc dc = $&vc_zero
alter iix dc=0
dc iix 0 0.2u 0.0005u
let iout = -i(vtio)*1e6
meas dc ix0 when iout=0.002 cross=1
print vc_zero ix0
.endc
.end
