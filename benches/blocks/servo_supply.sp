servo supply detector: the supply at which the hold starts its release delay on a 1 ms ramp
vvdd vdd 0 pwl(0 0 1m {vdd})

* bias unit diode from the bench's 1 uA reference
iiref vbp 0 1u
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* in at a fixed share of the supply, v2 on it, so the pair sits at balance
bin in 0 v = 0.35*v(vdd)
bv2 v2 in v = 0
bv1 v1 0 v = 0.42*v(vdd)
iiz vdd iz 1u
vtm tm 0 0

xdut vdd 0 in v2 v1 iz vbp tm servo

.control
save v(vdd) v(xdut.supply_low) v(xdut.hold)
tran 1u 1.2m 0 2u uic
let low = v(xdut.supply_low)
let halfway = v(vdd)/2
meas tran trip_s find time when low=halfway fall=1
meas tran trip_vdd find v(vdd) when low=halfway fall=1
meas tran release_s when v(xdut.hold)=0.5 fall=last
let release_after_trip_us = (release_s - trip_s)*1e6
print trip_vdd release_after_trip_us
.endc
.end
