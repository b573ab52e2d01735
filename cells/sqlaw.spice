* sqlaw: square-law converters and the vcm replica

.subckt sqlaw vdd vss in v1 v2 vcm ixa ixb ixc
* converters, beta about 22 uA/V2, so vcm sits about 0.15 V above vt at code 12 with the lower icm
* long l keeps the square law
xmu du in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.86 l=4 nf=1 ad=0.25 as=0.25 pd=2.3 ps=2.3
xm1 d1 v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.86 l=4 nf=1 ad=0.25 as=0.25 pd=2.3 ps=2.3
xm2 d2 v2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.86 l=4 nf=1 ad=0.25 as=0.25 pd=2.3 ps=2.3

* pmos copies into the cells; small gates keep their poles well above the cutoff
xpud du du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuc ixa du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1d d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1c ixc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2d d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2c ixb d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm replica of the converters; icm is pushed into vcm
xmr vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.86 l=4 nf=1 ad=0.25 as=0.25 pd=2.3 ps=2.3

* estimated wire load
cw_ixa ixa vss 8f
cw_ixb ixb vss 8f
cw_ixc ixc vss 8f
cw_vcm vcm vss 10f
.ends sqlaw
