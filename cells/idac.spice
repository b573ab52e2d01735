.subckt idac vdd vss iu tune5 tune4 tune3 tune2 tune1 tune0 ioa iob ioc ios icm

* code inverters, minimum size
xinv5_a_n tune5_b tune5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5_a_p tune5_b tune5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5_b_n en5 tune5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5_b_p en5 tune5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_a_n tune4_b tune4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_a_p tune4_b tune4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_b_n en4 tune4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_b_p en4 tune4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_a_n tune3_b tune3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_a_p tune3_b tune3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_b_n en3 tune3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_b_p en3 tune3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_a_n tune2_b tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_a_p tune2_b tune2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_b_n en2 tune2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_b_p en2 tune2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_a_n tune1_b tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_a_p tune1_b tune1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_b_n en1 tune1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_b_p en1 tune1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_a_n tune0_b tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_a_p tune0_b tune0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_b_n en0 tune0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_b_p en0 tune0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cap decode, cap = tune5 | tune4 | tune3 & tune2, pmos doubled for the stack
xcap_n5 cap_b en5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_n4 cap_b en4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_n3 cap_b en3 cap_n32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_n2 cap_n32 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_p5 cap_p5 en5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcap_p4 cap_p4 en4 cap_p5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcap_p3 cap_b en3 cap_p4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcap_p2 cap_b en2 cap_p4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvcap_n cap cap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvcap_p cap cap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* icm bit enables, bit and not cap, minimum size
xnand3_na encm3_b en3 nand3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand3_nb nand3_mid cap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand3_pa encm3_b en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand3_pb encm3_b cap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvcm3_n encm3 encm3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvcm3_p encm3 encm3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_na encm2_b en2 nand2_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand2_nb nand2_mid cap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand2_pa encm2_b en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand2_pb encm2_b cap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvcm2_n encm2 encm2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvcm2_p encm2 encm2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1_na encm1_b en1 nand1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand1_nb nand1_mid cap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand1_pa encm1_b en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand1_pb encm1_b cap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvcm1_n encm1 encm1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvcm1_p encm1 encm1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand0_na encm0_b en0 nand0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand0_nb nand0_mid cap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand0_pa encm0_b en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand0_pb encm0_b cap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvcm0_n encm0 encm0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvcm0_p encm0 encm0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate switches, each line is tied to iu when on and to vdd when off
* the pass gates are regular-vt pmos and lvt nmos because an lvt pmos leaks
* nanoamperes out of an off line into iu at ff 70 C. each line carries an
* estimated wire load
xpassp_gate5 gate5 tune5_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gate5 gate5 en5 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gate5 gate5 en5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate5 gate5 vss 5f
xpassp_gate4 gate4 tune4_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gate4 gate4 en4 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gate4 gate4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate4 gate4 vss 5f
xpassp_gate3 gate3 tune3_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gate3 gate3 en3 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gate3 gate3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate3 gate3 vss 5f
xpassp_gate2 gate2 tune2_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gate2 gate2 en2 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gate2 gate2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate2 gate2 vss 5f
xpassp_gate1 gate1 tune1_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gate1 gate1 en1 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gate1 gate1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate1 gate1 vss 5f
xpassp_gate0 gate0 tune0_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gate0 gate0 en0 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gate0 gate0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gate0 gate0 vss 5f
xpassp_gatecm3 gatecm3 encm3_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gatecm3 gatecm3 encm3 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gatecm3 gatecm3 encm3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gatecm3 gatecm3 vss 5f
xpassp_gatecm2 gatecm2 encm2_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gatecm2 gatecm2 encm2 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gatecm2 gatecm2 encm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gatecm2 gatecm2 vss 5f
xpassp_gatecm1 gatecm1 encm1_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gatecm1 gatecm1 encm1 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gatecm1 gatecm1 encm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gatecm1 gatecm1 vss 5f
xpassp_gatecm0 gatecm0 encm0_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gatecm0 gatecm0 encm0 iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gatecm0 gatecm0 encm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gatecm0 gatecm0 vss 5f
xpassp_gatecap gatecap cap_b iu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassn_gatecap gatecap cap iu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_gatecap gatecap cap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_gatecap gatecap vss 5f

* reference bank, 14 units
* every unit is a long 2/8 device under a wide 16x(2/2) device on the same
* gate; the wide device holds the long device's drain, so an output keeps its
* current up to 0.3 V below vdd. the long units of one weight are one unit-sized
* instance with mult and m, because the kit's corner vt shift scales with the
* instance width, not the finger width, and mult scales the mismatch as for that
* many separate units.
* the wide devices of one weight share their nodes and are merged, since their
* threshold does not set the current
xref_long ref_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=14 m=14
xref_wide iu iu ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=448 l=2 nf=224 ad=129.9 as=129.9 pd=1026 ps=1026
* estimated wire load
cw_iu iu vss 5f

* the dump on each switched weight pulls its mid node to vss when off, so the
* subthreshold leakage of the off long devices goes to vss, not the output
* minimum width and long l keep its own leakage small while the weight is on
* ioa, fixed 2 units and binary 32 to 1
xa_fix_long a_fix_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xa_fix_wide sum_a iu a_fix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xa_bit5_long a_bit5_mid gate5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xa_bit5_wide sum_a gate5 a_bit5_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1024 l=2 nf=512 ad=297 as=297 pd=2345 ps=2345
xdump_a_bit5 a_bit5_mid tune5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_bit4_long a_bit4_mid gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xa_bit4_wide sum_a gate4 a_bit4_mid vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=2 nf=256 ad=148.5 as=148.5 pd=1172 ps=1172
xdump_a_bit4 a_bit4_mid tune4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_bit3_long a_bit3_mid gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xa_bit3_wide sum_a gate3 a_bit3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2
xdump_a_bit3 a_bit3_mid tune3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_bit2_long a_bit2_mid gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xa_bit2_wide sum_a gate2 a_bit2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xdump_a_bit2 a_bit2_mid tune2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_bit1_long a_bit1_mid gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xa_bit1_wide sum_a gate1 a_bit1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xdump_a_bit1 a_bit1_mid tune1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_bit0_long a_bit0_mid gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_bit0_wide sum_a gate0 a_bit0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xdump_a_bit0 a_bit0_mid tune0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iob, fixed 2 units and binary 32 to 1
xb_fix_long b_fix_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xb_fix_wide sum_b iu b_fix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xb_bit5_long b_bit5_mid gate5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xb_bit5_wide sum_b gate5 b_bit5_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1024 l=2 nf=512 ad=297 as=297 pd=2345 ps=2345
xdump_b_bit5 b_bit5_mid tune5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_bit4_long b_bit4_mid gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xb_bit4_wide sum_b gate4 b_bit4_mid vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=2 nf=256 ad=148.5 as=148.5 pd=1172 ps=1172
xdump_b_bit4 b_bit4_mid tune4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_bit3_long b_bit3_mid gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xb_bit3_wide sum_b gate3 b_bit3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2
xdump_b_bit3 b_bit3_mid tune3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_bit2_long b_bit2_mid gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xb_bit2_wide sum_b gate2 b_bit2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xdump_b_bit2 b_bit2_mid tune2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_bit1_long b_bit1_mid gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xb_bit1_wide sum_b gate1 b_bit1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xdump_b_bit1 b_bit1_mid tune1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_bit0_long b_bit0_mid gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_bit0_wide sum_b gate0 b_bit0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xdump_b_bit0 b_bit0_mid tune0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ioc, fixed 2 units and binary 32 to 1
xc_fix_long c_fix_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xc_fix_wide sum_c iu c_fix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xc_bit5_long c_bit5_mid gate5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xc_bit5_wide sum_c gate5 c_bit5_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1024 l=2 nf=512 ad=297 as=297 pd=2345 ps=2345
xdump_c_bit5 c_bit5_mid tune5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_bit4_long c_bit4_mid gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xc_bit4_wide sum_c gate4 c_bit4_mid vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=2 nf=256 ad=148.5 as=148.5 pd=1172 ps=1172
xdump_c_bit4 c_bit4_mid tune4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_bit3_long c_bit3_mid gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xc_bit3_wide sum_c gate3 c_bit3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2
xdump_c_bit3 c_bit3_mid tune3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_bit2_long c_bit2_mid gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xc_bit2_wide sum_c gate2 c_bit2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xdump_c_bit2 c_bit2_mid tune2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_bit1_long c_bit1_mid gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xc_bit1_wide sum_c gate1 c_bit1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xdump_c_bit1 c_bit1_mid tune1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_bit0_long c_bit0_mid gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_bit0_wide sum_c gate0 c_bit0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xdump_c_bit0 c_bit0_mid tune0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ios, fixed 2 units and binary 32 to 1
xs_fix_long s_fix_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xs_fix_wide ios iu s_fix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xs_bit5_long s_bit5_mid gate5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
xs_bit5_wide ios gate5 s_bit5_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1024 l=2 nf=512 ad=297 as=297 pd=2345 ps=2345
xdump_s_bit5 s_bit5_mid tune5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_bit4_long s_bit4_mid gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xs_bit4_wide ios gate4 s_bit4_mid vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=2 nf=256 ad=148.5 as=148.5 pd=1172 ps=1172
xdump_s_bit4 s_bit4_mid tune4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_bit3_long s_bit3_mid gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xs_bit3_wide ios gate3 s_bit3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2
xdump_s_bit3 s_bit3_mid tune3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_bit2_long s_bit2_mid gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xs_bit2_wide ios gate2 s_bit2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xdump_s_bit2 s_bit2_mid tune2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_bit1_long s_bit1_mid gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xs_bit1_wide ios gate1 s_bit1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xdump_s_bit1 s_bit1_mid tune1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_bit0_long s_bit0_mid gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_bit0_wide ios gate0 s_bit0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xdump_s_bit0 s_bit0_mid tune0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* icm, fixed 4 units, binary 16 to 2 below the cap and 24 more at the cap
xcm_fix_long cm_fix_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xcm_fix_wide icm iu cm_fix_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xcm_bit3_long cm_bit3_mid gatecm3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
xcm_bit3_wide icm gatecm3 cm_bit3_mid vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=2 nf=256 ad=148.5 as=148.5 pd=1172 ps=1172
xdump_cm_bit3 cm_bit3_mid encm3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_bit2_long cm_bit2_mid gatecm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
xcm_bit2_wide icm gatecm2 cm_bit2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=2 nf=128 ad=74.24 as=74.24 pd=586.2 ps=586.2
xdump_cm_bit2 cm_bit2_mid encm2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_bit1_long cm_bit1_mid gatecm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
xcm_bit1_wide icm gatecm1 cm_bit1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=64 ad=37.12 as=37.12 pd=293.1 ps=293.1
xdump_cm_bit1 cm_bit1_mid encm1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_bit0_long cm_bit0_mid gatecm0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
xcm_bit0_wide icm gatecm0 cm_bit0_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xdump_cm_bit0 cm_bit0_mid encm0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcm_cap_long cm_cap_mid gatecap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=24 m=24
xcm_cap_wide icm gatecap cm_cap_mid vdd sky130_fd_pr__pfet_01v8_lvt w=768 l=2 nf=384 ad=222.7 as=222.7 pd=1759 ps=1759
xdump_cm_cap cm_cap_mid cap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output cascodes for the three cells
* the summing nodes carry the dac's drain capacitance, which would otherwise sit
* on each cell's top node and put a pole near the cutoff
xcasc_a ioa vcasc sum_a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc_b iob vcasc sum_b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc_c ioc vcasc sum_c vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias hangs from vdd, so the summing nodes stay about 0.3 V below vdd at every corner
* two unit copies feed an nmos diode whose copy pulls the long replica diode
xcb_unit0 cb_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_unit1 cb_mid iu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_wide cb iu cb_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=32 ad=18.56 as=18.56 pd=146.6 ps=146.6
xcb_diode cb cb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb_sink vcasc cb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long and narrow so its vsg exceeds the cascodes' by about the dac's saturation voltage
xcb_replica vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_vcasc vcasc vss 5f
.ends idac
