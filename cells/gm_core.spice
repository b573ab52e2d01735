* gm_core: three stacked-MOS geometric-mean cells in nfet_01v8_lvt

.subckt gm_cell vdd vss vc nsk io ix o oq
* input stack, io on top, ix at the bottom
* bodies of the upper devices sit on their sources (isolated p-well) to keep body effect out of the loop
xmt io io ix ix sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xmb ix ix nb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
* io leaves the middle node again, so the bottom device carries ix alone
xmsm ix nsk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16

* output stack at twice the input beta
xm3 x io n4 n4 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=4 ad=1.74 as=1.74 pd=14.3 ps=14.3
xm4 n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=4 ad=1.74 as=1.74 pd=14.3 ps=14.3

* vc triode devices under the ix diode and its half copy
* the drop grows with ix and cancels the loop's deficit at high current
xmvc nb vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmvch nh vc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stack current copied to y
* short pmos for speed, cascoded on the copy side so both see about the same vds
xmd x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmdc z x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmcc y nsk z vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* (io + ix)/2 taken from the same stack
xmh y ix nh vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmsh y nsk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* one-way output: the diode at y can only sink, so a negative difference reads zero
xmo y y vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=5 ad=0.73 as=0.73 pd=7.9 ps=7.9
xmoa o y vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=5 ad=0.73 as=0.73 pd=7.9 ps=7.9
* 3:2 copy for the damping path: 7:5 left 11% overshoot on a 100 mV step at code 12, and 8:5 lost its operating point at ss 0 C
xmoq oq y vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=4 nf=7 ad=1.09 as=1.09 pd=11.6 ps=11.6

* estimated wire load
cw_io io vss 4f
cw_x x vss 4f
cw_y y vss 4f
.ends gm_cell

.subckt gm_core vdd vss vc isk ioa ixa oa iob ixb ob obq ioc ixc oc
* shared io sink reference
xmsk isk isk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16

* cells a, b, c; the damping copy of a and c is grounded so all three stay alike
xa vdd vss vc isk ioa ixa oa vss gm_cell
xb vdd vss vc isk iob ixb ob obq gm_cell
xc vdd vss vc isk ioc ixc oc vss gm_cell

* estimated wire load
cw_isk isk vss 10f
cw_vc vc vss 15f
.ends gm_core
