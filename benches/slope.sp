* geometric-mean cell slope at the code 0 and code 12 currents, ix from 0.5 io to 12 io
.param iov=0.146u
vvdd vdd 0 {vdd}
vvc vc 0 0.956
iisk vdd isk {iov}
iio vdd ioa {iov}
iix vdd ixs {iov}
vix ixs ixa 0
vtio oa 0 0.9
iiob vdd iob {iov}
iixb vdd ixb {2*iov}
iioc vdd ioc {iov}
iixc vdd ixc {2*iov}
vob ob 0 0.7
vobq obq 0 0.65
voc oc 0 1.2
xdut vdd 0 vc isk ioa ixa oa iob ixb ob obq ioc ixc oc gm_core
.control
foreach current 0.146u 1.02u
  alterparam iov=$current
  reset
  let start = 0.5*$current
  let stop = 12*$current
  let step = 0.05*$current
  dc iix $&start $&stop $&step
  let iout = -i(vtio)
  let min_slope = minimum(deriv(iout))
  echo io $current
  print min_slope
end
.endc
.end
