* integ: integrating capacitors and the pmos mirrors that turn cells a and c into sources

.subckt integ vdd vss oa oc v1 v2
* cell outputs sink, so a and c are turned round here; b sinks straight from v1 and v2
xpad oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpac v1 oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcd oc oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcc v2 oc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mim capacitors with a series res_high_po whose zero cancels the loop lag
xc1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xr1 v1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=5
xc2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xr2 v2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=5

* estimated wire load
cw_v1 v1 vss 15f
cw_v2 v2 vss 15f
.ends integ
