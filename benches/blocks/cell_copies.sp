* gm_core cell a: copy currents and cascode margins at I2 = 1 uA and 10 uA, io = 1 uA
.param vcv=0 offset=6n

vvdd vdd 0 {vdd}
vvc vc 0 {vcv}
iisk vdd isk {1u - offset}
iio vdd ioa 1u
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

* currents in uA, margins in V
foreach tag 1u 10u
  alter iix dc = $tag
  op
  let err_{$tag} = -1e6*i(vtio) - 1e6*sqrt(1e-6*$tag)
  let i3_{$tag} = 4e6*@m.xdut.xa.xm3a.msky130_fd_pr__nfet_01v8_lvt[id]
  let diode_{$tag} = 1e6*@m.xdut.xa.xmd.msky130_fd_pr__pfet_01v8_lvt[id]
  let copy_{$tag} = 1e6*@m.xdut.xa.xmdc.msky130_fd_pr__pfet_01v8_lvt[id]
  let half_ix_{$tag} = 1e6*@m.xdut.xa.xmh.msky130_fd_pr__nfet_01v8_lvt[id]
  let half_io_{$tag} = 1e6*@m.xdut.xa.xmsh.msky130_fd_pr__nfet_01v8_lvt[id]
  let output_{$tag} = -1e6*i(vtio)
  let vsd_diode_{$tag} = @m.xdut.xa.xmd.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vsd_copy_{$tag} = @m.xdut.xa.xmdc.msky130_fd_pr__pfet_01v8_lvt[vds]
  print err_{$tag} i3_{$tag} diode_{$tag} copy_{$tag} half_ix_{$tag} half_io_{$tag} output_{$tag} vsd_diode_{$tag} vsd_copy_{$tag}
  foreach dev xmdk xmcc
    let vds_{$dev}_{$tag} = @m.xdut.xa.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat_{$dev}_{$tag} = @m.xdut.xa.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    print vds_{$dev}_{$tag} vdsat_{$dev}_{$tag}
  end
  foreach dev xm3k xmtk xmok
    let vds_{$dev}_{$tag} = @m.xdut.xa.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat_{$dev}_{$tag} = @m.xdut.xa.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    print vds_{$dev}_{$tag} vdsat_{$dev}_{$tag}
  end
  let vds_xm3_{$tag} = @m.xdut.xa.xm3a.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vds_xmt_{$tag} = @m.xdut.xa.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let x_{$tag} = v(xdut.xa.x)
  let io_{$tag} = v(ioa)
  print vds_xm3_{$tag} vds_xmt_{$tag} x_{$tag} io_{$tag}
end
.endc
.end
