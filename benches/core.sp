* gm_core alone: slope of cell a against ix, loaded as integ loads it
.param iov=0.143u
vvdd vdd 0 {vdd}
vvc vc 0 0.956
iisk vdd isk {iov}
iio vdd ioa {iov}
iix vdd ixa {iov}

* cell a drives a pmos diode from vdd; vsa carries its output current
vsa vdd pa 0
xpad oa oa pa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cells b and c at their usual levels
iiob vdd iob {iov}
iixb vdd ixb {2*iov}
vob ob 0 0.7
vobq obq 0 0.65
iioc vdd ioc {iov}
iixc vdd ixc {2*iov}
xpcd oc oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vdd 0 vc isk vcp ioa ixa oa iob ixb ob obq ioc ixc oc gm_core

.control
foreach current 0.143u 1.0u
  alterparam iov=$current
  reset
  let start = 0.1*$current
  let stop = 4*$current
  let step = 0.05*$current
  dc iix $&start $&stop $&step
  let iout = i(vsa)
  let min_slope = minimum(deriv(iout))
  echo io $current
  print min_slope
end
.endc
.end
