* gm_core cell a near ix = 0 and over 0 to 10 uA, io = 1 uA
* vcv of 0 runs both sweeps at vc_zero, where the error at 10 uA crosses zero
* offset moves the sink reference below io; the filter keeps isk at io and the cell holds its own offset
.param vcv=0 offset=0

vvdd vdd 0 {vdd}
vvc vc 0 {vcv}
iisk vdd isk {1u - offset}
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
op
let vc_given = v(vc)
set vc_given = "$&vc_given"

* vc at which the error at 10 uA crosses zero
alter iix dc = 10u
dc vvc 0.4 1.8 5m
let err = (-i(vtio) - sqrt(1e-11))*1e6
meas dc vc_zero when err=0 cross=1
if $vc_given = 0
  alter vvc dc = $&vc_zero
else
  alter vvc dc = $vc_given
end

* low end: the one-way output leaves its clamp at ix0
dc iix 0 0.2u 1n
let ix = i(vix)
let iout = -i(vtio)
if iout[0] ge 10n
  let ix0 = 0
  print ix0
else
  meas dc ix0 find ix when iout=10n cross=1
end
let err_fine = (iout - sqrt(abs(1e-6*ix)))*1e6
let fine_low = minimum(err_fine)
let fine_max = maximum(abs(err_fine))
set fine_low = "$&fine_low"
set fine_max = "$&fine_max"
wrdata fine.txt err_fine iout

* whole range, 20 nA a step
dc iix 0 10u 20n
let ix = i(vix)
let err_full = (-i(vtio) - sqrt(abs(1e-6*ix)))*1e6
wrdata full.txt err_full
let err_0 = err_full[0]
let err_low = minimum(err_full[0,50])
let err_low = err_low lt $fine_low ? err_low : $fine_low
let err_1u = err_full[50]
let err_10u = err_full[500]
let err_max = maximum(abs(err_full))
let err_max = err_max gt $fine_max ? err_max : $fine_max
print err_0 err_low err_1u err_10u err_max
.endc
.end
