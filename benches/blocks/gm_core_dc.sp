* gm_core cell a over the 0 to 10 uA triangle, io = 1 uA, vc swept
.param vcv=1.0

vvdd vdd 0 {vdd}
vvc vc 0 {vcv}
iisk vdd isk 1u
iio vdd ioa 1u
iix vdd ixs 0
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
foreach v 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25
  alterparam vcv=$v
  reset
  dc iix 0.0 10u 0.1u
  let ix = i(vix)
  let err = (-i(vtio) - sqrt(abs(1e-6*ix)))*1e6
  let emax = maximum(abs(err))
  let e10 = err[100]
  let e1 = err[10]
  let e03 = err[3]
  echo vc $v
  print emax e03 e1 e10
end
.endc
.end
