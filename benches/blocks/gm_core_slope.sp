* gm_core cell a at low io: output against ix up to 12 io, slope must stay positive
.param iov=0.146u vcv=1.0
vvdd vdd 0 {vdd}
vvc vc 0 {vcv}
iisk vdd isk {iov}
iio vdd ioa {iov}
iix vdd ixs 0
vix ixs ixa 0
vtio oa 0 0.9
iiob vdd iob {iov}
iixb vdd ixb {iov}
iioc vdd ioc {iov}
iixc vdd ixc {iov}
vob ob 0 0.9
vobq obq 0 0.7
voc oc 0 0.9
xdut vdd 0 vc isk ioa ixa oa iob ixb ob obq ioc ixc oc gm_core
.control
foreach iv 0.10u 0.146u 0.2u 1u 4.74u
  alterparam iov=$iv
  reset
  let stop = 12*$iv
  let step = 0.25*$iv
  dc iix 0 $&stop $&step
  wrdata slope_$iv -i(vtio) v(xdut.xa.x) v(ioa) v(xdut.xa.y)
end
.endc
.end
