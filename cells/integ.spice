* integ: integrating capacitors and the pmos mirrors that turn cells a and c into sources

.subckt integ vdd vss vcp oa oc v1 v2
* cell outputs sink, so a and c are turned round here; b sinks straight from v1 and v2
* both drains held by cascodes on vcp, so the copies do not move with the supply
xpad oas oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpadk oa vcp oas vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xpac v1s oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpack v1 vcp v1s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* cell c's turn copies 3:2, units of w/l = 1, so at dc i1 equals i2 and iu and cell c works over
* the same ix range as a and b; at 1:1 i1 sat at 2.25 iu, near the weak-inversion peak of the
* cell's law at code 0, where a mismatched cell c could no longer reach the level that v2 needs
xpcd1 ocs oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcd2 ocs oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcdk oc vcp ocs vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xpcc1 v2s oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc2 v2s oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcc3 v2s oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode at the diode's current density
xpcck v2 vcp v2s vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48

* mim capacitors with a series res_high_po whose zero cancels the loop lag
* with the 3:2 turn q = sqrt(1.5 c2 / c1) / 1.5 in node totals, and v2's total is mostly the
* servo pair, converter and buffer gates; c1 sets the damping of the code 0 step from the input's
* low end, where cell c leaves its clamp (26.5 um keeps it near 6% at ff against 14% at 24.6 um)
xc1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xr1 v1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=4
xc2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xr2 v2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=9.6

* estimated wire load
cw_v1 v1 vss 15f
cw_v2 v2 vss 15f
.ends integ
