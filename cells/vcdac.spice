* vcdac: 32-tap res_high_po string on an lvt diode reference and a transmission-gate tree for the cell vc

.subckt vcdac_mux in0 in1 out sel seln vdd vss
* minimum width, l=0.5 keeps subthreshold leak of the off gates low
xn0 in0 seln out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 in0 sel out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 in1 sel out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 in1 seln out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends vcdac_mux

.subckt vcdac vdd vss vbp vc4 vc3 vc2 vc1 vc0 vc
* eight copies of the bias unit, 8 uA
xmi t31 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64

* upper string on the full 8 uA, about 48 mV a code
* it serves only cells whose own offset pushes the zero up, where the error is nearly flat
xru31 t31 t30 vss sky130_fd_pr__res_high_po w=0.35 l=5
xru30 t30 t29 vss sky130_fd_pr__res_high_po w=0.35 l=5
xru29 t29 t28 vss sky130_fd_pr__res_high_po w=0.35 l=5
xru28 t28 t27 vss sky130_fd_pr__res_high_po w=0.35 l=5
xru27 t27 t26 vss sky130_fd_pr__res_high_po w=0.35 l=5
xru26 t26 t25 vss sky130_fd_pr__res_high_po w=0.35 l=5

* vc reference, an lvt diode at 7 uA near its zero temperature coefficient
* the cell error's zero at ix = 10 uA moves by 2 mV from 0 to 70 C and by +2.7% (ss) and -2.8% (ff) at 27 C,
* the diode by 2 mV and +3.2% and -3.1% (cell_vc and vcdac_dc block benches, schematic). A string current
* into res_high_po alone would carry the res corner (+14%, -15%) into every tap, a wider swing than the
* 0.12 V at tt between the zero and the 3 uA error where the trim stops.
xmd t25 t25 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lower string, 121 units across the diode (about 1 uA)
* its taps are fractions of the diode voltage, so the res corner moves them by less than 0.4%
* one unit (about 6 mV) a code up to code 23, where the error is steep, then two
xr25a t25 t25a vss sky130_fd_pr__res_high_po w=0.35 l=5
xr25b t25a t24 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr24a t24 t24a vss sky130_fd_pr__res_high_po w=0.35 l=5
xr24b t24a t23 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr23 t23 t22 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr22 t22 t21 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr21 t21 t20 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr20 t20 t19 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr19 t19 t18 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr18 t18 t17 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr17 t17 t16 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr16 t16 t15 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr15 t15 t14 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr14 t14 t13 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr13 t13 t12 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr12 t12 t11 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr11 t11 t10 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr10 t10 t9 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr9 t9 t8 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr8 t8 t7 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr7 t7 t6 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr6 t6 t5 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr5 t5 t4 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr4 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=5
xr1 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=5

* 94 units under code 0
xrb1 t0 b1 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb8 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb9 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb10 b9 b10 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb11 b10 b11 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb12 b11 b12 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb13 b12 b13 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb14 b13 b14 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb15 b14 b15 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb16 b15 b16 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb17 b16 b17 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb18 b17 b18 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb19 b18 b19 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb20 b19 b20 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb21 b20 b21 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb22 b21 b22 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb23 b22 b23 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb24 b23 b24 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb25 b24 b25 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb26 b25 b26 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb27 b26 b27 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb28 b27 b28 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb29 b28 b29 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb30 b29 b30 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb31 b30 b31 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb32 b31 b32 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb33 b32 b33 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb34 b33 b34 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb35 b34 b35 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb36 b35 b36 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb37 b36 b37 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb38 b37 b38 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb39 b38 b39 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb40 b39 b40 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb41 b40 b41 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb42 b41 b42 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb43 b42 b43 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb44 b43 b44 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb45 b44 b45 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb46 b45 b46 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb47 b46 b47 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb48 b47 b48 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb49 b48 b49 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb50 b49 b50 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb51 b50 b51 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb52 b51 b52 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb53 b52 b53 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb54 b53 b54 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb55 b54 b55 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb56 b55 b56 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb57 b56 b57 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb58 b57 b58 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb59 b58 b59 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb60 b59 b60 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb61 b60 b61 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb62 b61 b62 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb63 b62 b63 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb64 b63 b64 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb65 b64 b65 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb66 b65 b66 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb67 b66 b67 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb68 b67 b68 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb69 b68 b69 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb70 b69 b70 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb71 b70 b71 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb72 b71 b72 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb73 b72 b73 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb74 b73 b74 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb75 b74 b75 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb76 b75 b76 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb77 b76 b77 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb78 b77 b78 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb79 b78 b79 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb80 b79 b80 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb81 b80 b81 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb82 b81 b82 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb83 b82 b83 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb84 b83 b84 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb85 b84 b85 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb86 b85 b86 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb87 b86 b87 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb88 b87 b88 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb89 b88 b89 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb90 b89 b90 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb91 b90 b91 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb92 b91 b92 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb93 b92 b93 vss sky130_fd_pr__res_high_po w=0.35 l=5
xrb94 b93 vss vss sky130_fd_pr__res_high_po w=0.35 l=5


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
