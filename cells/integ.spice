* integ: integrating capacitors and the pmos mirrors that turn cells a and c into sources

.subckt integ vdd vss vcp oa oc v1 v2
* cell outputs sink, so a and c are turned round here; b sinks straight from v1 and v2
* both drains held by cascodes on vcp, so the copies do not move with the supply
xpad oas oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpadk oa vcp oas vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xpac v1s oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpack v1 vcp v1s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xpcd ocs oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcdk oc vcp ocs vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xpcc v2s oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcck v2 vcp v2s vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* mim capacitors with a series res_high_po whose zero cancels the loop lag
xc1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1
xr1 v1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=8
xc2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xr2 v2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=8

* estimated wire load
cw_v1 v1 vss 15f
cw_v2 v2 vss 15f
.ends integ
