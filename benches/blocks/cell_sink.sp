* gm_core cell a: current into the top of the stack and the sink copy that leaves the ix node, against I2
.param vcv=0 offset=0
.csparam offset={offset}

vvdd vdd 0 {vdd}
vvc vc 0 {vcv}
iisk vdd isk {1u - offset}
iio vdd ios 1u
vio ios ioa 0
iix vdd ixa 0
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

* vc at which the error at 10 uA crosses zero, as cell_low finds it
alter iix dc = 10u
dc vvc 0.4 1.8 5m
let err = (-i(vtio) - sqrt(1e-11))*1e6
meas dc vc_zero when err=0 cross=1
if $vc_given = 0
  alter vvc dc = $&vc_zero
else
  alter vvc dc = $vc_given
end

* io and its sink copy against I2
save all @m.xdut.xa.xmsm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xa.xmsm2.msky130_fd_pr__nfet_01v8_lvt[id]
dc iix 0 10u 50n
let io_ua = 1e6*i(vio)
let sink_ua = 1e6*(@m.xdut.xa.xmsm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xa.xmsm2.msky130_fd_pr__nfet_01v8_lvt[id])
let io_0 = io_ua[0]
let sink_0 = sink_ua[0]
let io_100n = io_ua[2]
let sink_100n = sink_ua[2]
let io_1u = io_ua[20]
let sink_1u = sink_ua[20]
let io_3u = io_ua[60]
let sink_3u = sink_ua[60]
let io_10u = io_ua[200]
let sink_10u = sink_ua[200]
print io_0 sink_0 io_100n sink_100n io_1u sink_1u io_3u sink_3u io_10u sink_10u
let sink_pct = 100*(sink_ua/(1 - 1e6*offset) - 1)
let sink_min_pct = minimum(sink_pct)
let sink_max_pct = maximum(sink_pct)
print sink_min_pct sink_max_pct

* code 0 and code 63, with the same offset; the sweeps start where the filter's ix does,
* because at I2 = 0 the cascode at code 63 runs out of ix and the copy reads low
foreach code 0 63
  if $code = 0
    set io = 0.1u
  else
    set io = 5.9u
  end
  alter iio dc = $io
  alter iisk dc = $io - offset
  alter iiob dc = $io
  alter iioc dc = $io
  if $code = 0
    dc iix 5n 1u 5n
  else
    dc iix 0.3u 5.7u 30n
  end
  let sink = @m.xdut.xa.xmsm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xa.xmsm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let pct = 100*(sink/($io - offset) - 1)
  let sink_min_pct_code{$code} = minimum(pct)
  let sink_max_pct_code{$code} = maximum(pct)
  print sink_min_pct_code{$code} sink_max_pct_code{$code}
end
.endc
.end
