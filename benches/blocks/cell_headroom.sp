* gm_core at code 63, fine 15 (io = 5.9 uA): smallest saturation margin of each device over ix
.param vcv=0.64

vvdd vdd 0 {vdd}
vvc vc 0 {vcv}
iisk vdd isk 5.9u
iioa vdd ioa 5.9u
iiob vdd iob 5.9u
iioc vdd ioc 5.9u
vix ix 0 0
fixa vdd ixa vix 1
fixb vdd ixb vix 1
fixc vdd ixc vix 1
iix 0 ix 0
voa oa 0 0.7
vob ob 0 0.7
vobq obq 0 0.7
voc oc 0 0.7

xdut vdd 0 vc isk vcp ioa ixa oa iob ixb ob obq ioc ixc oc gm_core

.control
* every cell at the same ix, from where the filter's converters start at this code
set nfets = ( xm3k xmtk xmh xmsm1 xmsmk xmsh xmshk xmok xmoak )
set pfets = ( xmdk xmcc )
set saves = ( all )
foreach dev $nfets
  set saves = ( $saves @m.xdut.xc.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xc.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat] )
end
foreach dev $pfets
  set saves = ( $saves @m.xdut.xc.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xc.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
end
save $saves
dc iix 0.3u 5.7u 0.1u

let io_headroom = minimum(v(vdd) - v(ioc))
print io_headroom
foreach dev $nfets
  let margin_{$dev} = minimum(@m.xdut.xc.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xc.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  print margin_{$dev}
end
foreach dev $pfets
  let margin_{$dev} = minimum(@m.xdut.xc.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xc.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  print margin_{$dev}
end
.endc
.end
