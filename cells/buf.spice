* buf: pmos source follower from the second state node to the adc sampling capacitor

.subckt buf vdd vss in out vbp
* follower in its own n-well; 40 um2 keeps its offset sigma near 1.7 mV, since only the
* offset loop's own pair and this follower are left outside the loop
* wide and short so it runs in weak inversion and leaves headroom for the source
xmf vss in out out sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* 25 uA copy of the bias unit
xms out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5

* estimated wire load
cw_out out vss 5f
.ends buf
