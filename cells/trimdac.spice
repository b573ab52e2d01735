.subckt trimdac vdd vss iin iu fine3 fine2 fine1 fine0

* code inverters, minimum size
xinv3_a_n fine3_b fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_a_p fine3_b fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_b_n en3 fine3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_b_p en3 fine3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_a_n fine2_b fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_a_p fine2_b fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_b_n en2 fine2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_b_p en2 fine2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_a_n fine1_b fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_a_p fine1_b fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_b_n en1 fine1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_b_p en1 fine1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_a_n fine0_b fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_a_p fine0_b fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_b_n en0 fine0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_b_p en0 fine0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input diode, 51 units of 20 nA
* the 51st unit makes mid-scale fine (35 + 16 units) exactly the input current, so io at code 12 is 1.00 uA
* every unit is a long 0.5/8 device under a wide 2x(2/1) device on the same
* gate; the wide device holds the long device's drain near 0.1 V, so the ratio
* holds at any iu voltage without a cascode bias. the units of one group are one
* unit-sized instance with mult and m, because the kit's corner vt shift scales
* with the instance width and mult scales the mismatch as for separate units. the wide
* devices of one group share their nodes and are merged
xin_long in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=51 m=51
xin_wide iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=204 l=1 nf=102 ad=59.16 as=59.16 pd=467.2 ps=467.2
* estimated wire load
cw_iin iin vss 5f

* fixed 0.70, 35 units
xfix_long fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=35 m=35
xfix_wide iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=140 l=1 nf=70 ad=40.6 as=40.6 pd=320.6 ps=320.6

* binary 0.32 to 0.04, 16 8 4 2 units
xbit3_long bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xbit3_wide iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xbit2_long bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xbit2_wide iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xbit1_long bit1_mid gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xbit1_wide iu gate1 bit1_mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xbit0_long bit0_mid gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xbit0_wide iu gate0 bit0_mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* estimated wire load
cw_iu iu vss 5f

* gate switches, each line is tied to iin when on and to vss when off
* the lines sit near 0.45 V, so an nmos pass is enough. long l keeps the
* leakage of the off devices small, and each line carries an estimated wire load
xpass3 gate3 en3 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 gate3 fine3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate3 gate3 vss 5f
xpass2 gate2 en2 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 gate2 fine2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate2 gate2 vss 5f
xpass1 gate1 en1 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1 gate1 fine1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate1 gate1 vss 5f
xpass0 gate0 en0 iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff0 gate0 fine0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate0 gate0 vss 5f

.ends trimdac
