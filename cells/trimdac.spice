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

* input diode, 50 units of 20 nA
* every unit is a long 0.5/8 device under a wide 2x(2/1) device on the same
* gate; the wide device holds the long device's drain near 0.1 V, so the ratio
* holds at any iu voltage without a cascode bias. units are separate instances
* because the kit's corner vt shift scales with the instance width
xin_long0 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide0 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long1 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide1 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long2 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide2 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long3 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide3 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long4 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide4 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long5 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide5 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long6 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide6 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long7 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide7 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long8 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide8 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long9 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide9 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long10 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide10 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long11 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide11 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long12 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide12 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long13 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide13 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long14 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide14 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long15 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide15 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long16 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide16 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long17 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide17 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long18 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide18 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long19 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide19 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long20 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide20 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long21 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide21 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long22 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide22 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long23 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide23 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long24 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide24 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long25 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide25 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long26 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide26 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long27 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide27 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long28 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide28 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long29 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide29 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long30 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide30 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long31 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide31 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long32 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide32 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long33 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide33 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long34 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide34 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long35 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide35 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long36 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide36 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long37 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide37 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long38 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide38 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long39 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide39 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long40 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide40 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long41 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide41 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long42 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide42 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long43 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide43 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long44 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide44 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long45 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide45 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long46 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide46 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long47 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide47 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long48 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide48 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xin_long49 in_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_wide49 iin iin in_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* estimated wire load
cw_iin iin vss 5f

* fixed 0.70, 35 units
xfix_long0 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide0 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long1 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide1 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long2 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide2 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long3 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide3 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long4 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide4 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long5 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide5 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long6 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide6 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long7 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide7 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long8 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide8 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long9 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide9 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long10 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide10 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long11 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide11 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long12 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide12 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long13 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide13 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long14 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide14 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long15 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide15 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long16 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide16 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long17 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide17 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long18 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide18 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long19 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide19 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long20 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide20 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long21 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide21 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long22 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide22 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long23 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide23 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long24 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide24 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long25 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide25 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long26 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide26 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long27 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide27 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long28 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide28 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long29 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide29 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long30 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide30 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long31 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide31 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long32 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide32 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long33 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide33 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfix_long34 fix_mid iin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfix_wide34 iu iin fix_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* binary 0.32 to 0.04, 16 8 4 2 units
xbit3_long0 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide0 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long1 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide1 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long2 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide2 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long3 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide3 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long4 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide4 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long5 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide5 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long6 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide6 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long7 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide7 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long8 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide8 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long9 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide9 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long10 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide10 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long11 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide11 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long12 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide12 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long13 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide13 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long14 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide14 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit3_long15 bit3_mid gate3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_wide15 iu gate3 bit3_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long0 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide0 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long1 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide1 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long2 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide2 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long3 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide3 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long4 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide4 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long5 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide5 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long6 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide6 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit2_long7 bit2_mid gate2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_wide7 iu gate2 bit2_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit1_long0 bit1_mid gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_wide0 iu gate1 bit1_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit1_long1 bit1_mid gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_wide1 iu gate1 bit1_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit1_long2 bit1_mid gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_wide2 iu gate1 bit1_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit1_long3 bit1_mid gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_wide3 iu gate1 bit1_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit0_long0 bit0_mid gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit0_wide0 iu gate0 bit0_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbit0_long1 bit0_mid gate0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit0_wide1 iu gate0 bit0_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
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
