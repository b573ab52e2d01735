* gm_core: three stacked-MOS geometric-mean cells in nfet_01v8_lvt

.subckt gm_cell vdd vss vc nsk vcp vcn vcs io ix o oq
* stack devices are units of 1/2 so that the half copies match by count, not by width
* input stack, io on top, ix at the bottom, w/l = 1 a device
* bodies of the upper devices sit on their sources (isolated p-well) to keep body effect out of the loop
* the upper devices of both stacks are self-cascoded by a wide device on io, so xmt and xm3 see
* nearly the same vds; with xm3 alone at vds near 1 V the stack read 8% high at code 0
xmt1 t3 io ix ix sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 t3 io ix ix sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtk io io t3 ix sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 ix ix nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 ix ix nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* io leaves the middle node again, so the bottom device carries ix alone
* sink units of w/l = 1 so their vdsat fits under ms, which sits near 0.14 V
xmsm1 ms nsk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsm2 ms nsk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* low-voltage cascode, so the sink's drain no longer follows ix; ix falls to 0.25 V at I2 = 0 at ff
* l = 4 holds ms within 2 mV of sk over the triangle, w = 24 keeps its vgs low
xmsmk ix vcs ms vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
* about 3.5% of io pushed into ms, so the sink takes that much less out of ix and the law's zero,
* near 0.035 io at io = 1 uA, lies below ix = 0. into ms rather than onto isk, so the half copy
* xmsh still takes io/2 and the output is not lifted by half the offset
xmoff ms vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stack at twice the input beta
xm3a x3 io n4 n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b x3 io n4 n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c x3 io n4 n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3d x3 io n4 n4 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3k x io x3 n4 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xm4a n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d n4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vc triode devices under the ix diode and its half copy
* the drop grows with ix and cancels the loop's deficit at high current
xmvc1 nb vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmvc2 nb vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmvch nh vc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* stack current copied to y
* both drains held by cascodes on vcp, so the copy sees the diode's vsd at any supply
* w/l = 8 keeps the diode's vsg low enough for xm3 at code 63, fine 15, ss 0 C, and l = 0.6 keeps x fast at code 0
xmd dd x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.6 nf=2 ad=1.04 as=1.04 pd=8.36 ps=8.36
xmdk x vcp dd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmdc z x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.6 nf=2 ad=1.04 as=1.04 pd=8.36 ps=8.36
xmcc y vcp z vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* (io + ix)/2 taken from the same stack, one unit each
xmh y ix nh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh sh nsk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of the sink cascode, so sh sits at sk
xmshk y vcs sh vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* one-way output: the diode at y can only sink, so a negative difference reads zero
* cascoded on vcn, so o and oq copy y whatever their own level
xmok y vcn yd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1 yd y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 yd y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoa1 od y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoa2 od y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoak o vcn od vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 3:2 copy for the damping path, three units against two
xmoq1 oqd y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoq2 oqd y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoq3 oqd y vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoqk oq vcn oqd vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16

.ends gm_cell

.subckt gm_core vdd vss vc isk vcp ioa ixa oa iob ixb ob obq ioc ixc oc
* shared io sink reference, its drain held at the copies' level by the same cascode
xmsk1 sk isk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsk2 sk isk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmskk isk vcs sk vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* cascode gates from an io replica, so they follow the code and the supply
* vcp sits one long pmos vsg below vdd, about 0.1 V more than the cascodes need at io
* replica units follow the sink unit, so vcp stays within 10 mV of its former level
xrs1 vcp isk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrs2 vcp isk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* vcn is one narrow nmos vgs above vss, the output cascodes' drain then sits near 0.1 V
xrpc vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcs sits about 0.14 V above the sink cascodes' vgs at io; vcn would put ms near 0.3 V,
* above ix at I2 = 0
xrps vcs vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrns vcs vcs vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cells a, b, c; the damping copy of a and c is grounded so all three stay alike
xa vdd vss vc isk vcp vcn vcs ioa ixa oa vss gm_cell
xb vdd vss vc isk vcp vcn vcs iob ixb ob obq gm_cell
xc vdd vss vc isk vcp vcn vcs ioc ixc oc vss gm_cell

.ends gm_core
