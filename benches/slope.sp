* geometric-mean cell slope over the state range of the step at the code 0, 12 and 63 currents
.param iov=0.143u
vvdd vdd 0 {vdd}
vvc vc 0 0.956
iisk vdd isk {iov}
iio vdd ioa {iov}
iix vdd ixs {iov}
vix ixs ixa 0
vsense vdd oas 0
xload oa oa oas oas sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iiob vdd iob {iov}
iixb vdd ixb {0.4*iov}
iioc vdd ioc {iov}
iixc vdd ixc {0.9*iov}
vob ob 0 0.6
vobq obq 0 0.6
voc oc 0 1.2
xdut vdd 0 vc isk vcp ioa ixa oa iob ixb ob obq ioc ixc oc gm_core
.control
* ix from 0.05 io to 4 io covers both ends of the 100 mV step at codes 0 and 12
* at code 63 icm is held at 20 iu, so the state range ends near io and the sweep at 2 io
foreach current 0.143u 1.0u 4.64u
  alterparam iov=$current
  reset
  let start = 0.05*$current
  let stop = 4*$current - 2*$current*($current gt 2u)
  let step = 0.05*$current
  dc iix $&start $&stop $&step
  let iout = i(vsense)
  let min_slope = minimum(deriv(iout))
  let gain_at_io = iout[19]/$current
  echo io $current
  print min_slope gain_at_io
end
.endc
.end
