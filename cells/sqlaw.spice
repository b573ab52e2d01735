* sqlaw: square-law converters and the vcm replica

.subckt sqlaw vdd vss vcp in v1 v2 vcm ixa ixb ixc cap
* converters at l = 6, beta about 27 uA/V2 (19 at l = 10), which holds the cutoff at code 12 with
* the larger c1 that the 3:2 turn of cell c and the code 0 step need; vcm sits 0.13 V above vt at code 12
* w = 2 cuts the kit's narrow-width spread of beta from ss to ff to 1.04 (1.10 at w = 0.86)
* with i1 = iu the top of the input at code 63 drives i1 to about half its value at l = 10 with
* the 1:1 turn (hand estimate), inside cell c's range at ss
xmu du in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 d1 v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d2 v2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos copies into the cells; small gates keep their poles well above the cutoff
* both drains held by cascodes on vcp, sized for about half the cell's current density
xpud dus du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpudk du vcp dus vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xpuc cus du vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuck ixa vcp cus vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* the i1 cascodes are narrow, so the diode runs out of vsd and i1 stops before cell c's output
* falls too far: at code 0 it falls beyond about 4 io on some mismatched parts (weak inversion),
* and at ss 0 c at the top codes beyond 1.5 io (headroom). with v1 at the rail v2 would otherwise
* sit below the input. w=3 below code 38 stops i1 near 8 io at code 0, w=2 from code 38 up (cap
* high) near 2 io; at the full w=8 it ran to about 13 io at code 0
xp1d d1s d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1dk d1 vcp d1s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1dw d1 vcpw d1s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c c1s d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1ck ixc vcp c1s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1cw ixc vcpw c1s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcpw follows vcp below code 38 and sits at vdd above it
xcap_inv_n cap_b cap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_inv_p cap_b cap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_n vcpw cap_b vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_p vcpw cap vcp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull vcpw cap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2d d2s d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2dk d2 vcp d2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp2c c2s d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2ck ixb vcp c2s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* vcm replica, sized as the converters; icm is pushed into vcm
xmr vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw_ixa ixa vss 8f
cw_ixb ixb vss 8f
cw_ixc ixc vss 8f
cw_vcm vcm vss 10f
.ends sqlaw
