* vcdac: 32-tap res_high_po string and transmission-gate tree for the geometric-mean cell vc

.subckt vcdac_mux in0 in1 out sel seln vdd vss
* minimum width, l=0.5 keeps subthreshold leak of the off gates low
xn0 in0 seln out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 in0 sel out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 in1 sel out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 in1 seln out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vcdac_mux

.subckt vcdac vdd vss vbp vc4 vc3 vc2 vc1 vc0 vc
* string current, 5 uA copy of the bias unit
xmi t31 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9

* string of 65 equal units, about 3.85 kohm each
* the bottom 34 units set the code 0 tap; one unit per step above it
xr31 t31 t30 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr30 t30 t29 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr29 t29 t28 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr28 t28 t27 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr27 t27 t26 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr26 t26 t25 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr25 t25 t24 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr24 t24 t23 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr23 t23 t22 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr22 t22 t21 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr21 t21 t20 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr20 t20 t19 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr19 t19 t18 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr18 t18 t17 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr17 t17 t16 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr16 t16 t15 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr15 t15 t14 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr14 t14 t13 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr13 t13 t12 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr12 t12 t11 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr11 t11 t10 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr10 t10 t9 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr9 t9 t8 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr8 t8 t7 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr7 t7 t6 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr6 t6 t5 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr5 t5 t4 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr4 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xr1 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb1 t0 b1 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb8 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb9 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb10 b9 b10 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb11 b10 b11 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb12 b11 b12 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb13 b12 b13 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb14 b13 b14 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb15 b14 b15 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb16 b15 b16 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb17 b16 b17 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb18 b17 b18 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb19 b18 b19 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb20 b19 b20 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb21 b20 b21 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb22 b21 b22 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb23 b22 b23 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb24 b23 b24 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb25 b24 b25 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb26 b25 b26 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb27 b26 b27 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb28 b27 b28 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb29 b28 b29 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb30 b29 b30 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb31 b30 b31 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb32 b31 b32 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb33 b32 b33 vss sky130_fd_pr__res_high_po w=0.35 l=2.9
xrb34 b33 vss vss sky130_fd_pr__res_high_po w=0.35 l=2.9

* code decode, standard vt to keep the hot leakage out of the supply
xin0 s0n vc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip0 s0n vc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn0 s0 s0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp0 s0 s0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1 s1n vc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip1 s1n vc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn1 s1 s1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp1 s1 s1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2 s2n vc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip2 s2n vc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn2 s2 s2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2 s2 s2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin3 s3n vc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip3 s3n vc3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn3 s3 s3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp3 s3 s3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin4 s4n vc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip4 s4n vc4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn4 s4 s4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp4 s4 s4n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* level 0, selected by vc0
xm0_0 t0 t1 m0_0 s0 s0n vdd vss vcdac_mux
xm0_1 t2 t3 m0_1 s0 s0n vdd vss vcdac_mux
xm0_2 t4 t5 m0_2 s0 s0n vdd vss vcdac_mux
xm0_3 t6 t7 m0_3 s0 s0n vdd vss vcdac_mux
xm0_4 t8 t9 m0_4 s0 s0n vdd vss vcdac_mux
xm0_5 t10 t11 m0_5 s0 s0n vdd vss vcdac_mux
xm0_6 t12 t13 m0_6 s0 s0n vdd vss vcdac_mux
xm0_7 t14 t15 m0_7 s0 s0n vdd vss vcdac_mux
xm0_8 t16 t17 m0_8 s0 s0n vdd vss vcdac_mux
xm0_9 t18 t19 m0_9 s0 s0n vdd vss vcdac_mux
xm0_10 t20 t21 m0_10 s0 s0n vdd vss vcdac_mux
xm0_11 t22 t23 m0_11 s0 s0n vdd vss vcdac_mux
xm0_12 t24 t25 m0_12 s0 s0n vdd vss vcdac_mux
xm0_13 t26 t27 m0_13 s0 s0n vdd vss vcdac_mux
xm0_14 t28 t29 m0_14 s0 s0n vdd vss vcdac_mux
xm0_15 t30 t31 m0_15 s0 s0n vdd vss vcdac_mux

* level 1, selected by vc1
xm1_0 m0_0 m0_1 m1_0 s1 s1n vdd vss vcdac_mux
xm1_1 m0_2 m0_3 m1_1 s1 s1n vdd vss vcdac_mux
xm1_2 m0_4 m0_5 m1_2 s1 s1n vdd vss vcdac_mux
xm1_3 m0_6 m0_7 m1_3 s1 s1n vdd vss vcdac_mux
xm1_4 m0_8 m0_9 m1_4 s1 s1n vdd vss vcdac_mux
xm1_5 m0_10 m0_11 m1_5 s1 s1n vdd vss vcdac_mux
xm1_6 m0_12 m0_13 m1_6 s1 s1n vdd vss vcdac_mux
xm1_7 m0_14 m0_15 m1_7 s1 s1n vdd vss vcdac_mux

* level 2, selected by vc2
xm2_0 m1_0 m1_1 m2_0 s2 s2n vdd vss vcdac_mux
xm2_1 m1_2 m1_3 m2_1 s2 s2n vdd vss vcdac_mux
xm2_2 m1_4 m1_5 m2_2 s2 s2n vdd vss vcdac_mux
xm2_3 m1_6 m1_7 m2_3 s2 s2n vdd vss vcdac_mux

* level 3, selected by vc3
xm3_0 m2_0 m2_1 m3_0 s3 s3n vdd vss vcdac_mux
xm3_1 m2_2 m2_3 m3_1 s3 s3n vdd vss vcdac_mux

* level 4, selected by vc4
xm4_0 m3_0 m3_1 vc s4 s4n vdd vss vcdac_mux

* estimated wire load
cw_t31 t31 vss 5f
cw_vc vc vss 5f
.ends vcdac
