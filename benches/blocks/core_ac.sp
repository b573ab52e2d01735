* filter core (sqlaw, gm_core, integ) with bench currents, ac at io = 1 uA
* icm at code 12, (12 + 1.5) iu / 2 with iu = io / 14
.param io=1u icmv=0.482u vcv=1.0
vvdd vdd 0 {vdd}
vvc vc 0 {vcv}
iioa vdd ioa {io}
iiob vdd iob {io}
iioc vdd ioc {io}
iisk vdd isk {io}
iicm vdd vcm {icmv}
ein inx 0 vcm 0 1
vin inx ins dc 0 ac 1
rin ins in 1k
xsq vdd 0 vcp in v1 v2 vcm ixa ixb ixc 0 sqlaw
xgm vdd 0 vc isk vcp ioa ixa oa iob ixb v1 v2 ioc ixc oc gm_core
xint vdd 0 vcp oa oc v1 v2 integ
.control
op
print v(vcm) v(v1) v(v2) v(in)
ac dec 40 1k 20meg
let g = v(v2)
let gdb = db(g)
let g0 = gdb[0]
meas ac f3 when gdb=g0-3 fall=1
let pk = maximum(gdb) - g0
print pk g0
meas ac a10 find gdb at=10meg
.endc
.end
