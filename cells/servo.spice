* servo: offset loop from v2 - in to a correcting current into v1

.subckt servo vdd vss in v2 v1 iz vbp tm
* input tail, about 5 nA from a stack of long copies of the bias unit
* the tail current and the 9.4 pF state set K
xtail1 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtail2 tail2 vbp tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtail3 tail3 vbp tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtail4 tail4 vbp tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xtail5 tail vbp tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=20 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* input filter, 200 kohm and 1 pF on the in side only
* the pair's gates and its floating tail couple in to v2 at high frequency, which left the
* filter only 16 dB down at 10 MHz; a filter on the v2 side would load v2 near f0
xfilter_in in gate_in vss sky130_fd_pr__res_high_po w=0.35 l=215
xfilter_in_cap gate_in vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input pair, 85 um2 a device for 1.7 mV offset sigma
* bodies on the common source so the gates work down to 0.45 V
xpair_in amp gate_in tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=8.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpair_v2 mirror v2 tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=8.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* load mirror, diode on the v2 side
* 80 um2 a device holds its share of the offset near 1 mV
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_copy amp mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator state
xcap_state1 state vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5
xcap_state2 state vss sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5

* reset level
* 0.5 uA brings the state to this level by the end of a 10 us supply ramp
* the wide diode brings ref within about 10 mV of the pair load's own level (l = 2 against 20),
* close enough to precharge that load
xref_bias ref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_diode ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=224 l=2 nf=28 ad=64.96 as=64.96 pd=460.32 ps=460.32

* reset while held
* the amplifier output is parked on its own mirror node, so ref carries no signal
* current and the state starts exactly at ref on release
xreset state hold ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshort amp hold mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xconnect amp run state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge in the first part of the hold
* at 2.5 nA the load's 1.3 pF of gate and the tail's well capacitance take 50 to 200 us to charge,
* and the state integrates what the load still moves after release. the load is tied to ref and the
* tail gets ten times its current for the first 20 us or so, so the pair settles on its own for the
* rest of the hold
xprecharge mirror early ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_source boost vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=10 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xboost_switch tail early_b boost vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shift for the nmos pairs
xfollow_state_bias1 follow_state_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow_state_bias2 follow_state vbp follow_state_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow_state vss state follow_state follow_state sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xfollow_ref_bias1 follow_ref_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow_ref_bias2 follow_ref vbp follow_ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow_ref vss ref follow_ref follow_ref sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* output pairs, tails 0.375 iz each
* two pairs with 4:1 devices in opposite sense cut the centre gm to 0.64 of one pair and keep it
* flat within 7% up to a correction of io. the lower gm keeps the follower and reference noise at v1
* down and leaves the range at 1.5 io
* wide lvt devices in isolated p-wells stay near weak inversion up to code 63, so gm follows io within 20%
* the stage stays on v1 while held, with the state parked at ref, so it carries only its own offset
* and release opens only the reset switch
xiz_diode iz iz vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xout_tail1 common1 iz vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_tail2 common2 iz vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_state1 load_sink follow_state common1 common1 sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
xout_ref1 load_source follow_ref common1 common1 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xout_state2 load_sink follow_state common2 common2 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xout_ref2 load_source follow_ref common2 common2 sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64

* pair loads
xload_sink load_sink load_sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xload_source load_source load_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* output copies at twice the pair current
xsource source_out load_source vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xturn_p turn_high load_sink vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* cascoded like the source copy, so both pmos copies see the same drain voltage
xturn_pk turn bias_cascode turn_high vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* the diode gets its own half-width copy of the sink cascode, so diode and sink see the same
* drain voltage; at code 63 the sink's 0.1 V is below its saturation voltage
xturn_k turn turn turn_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturn_n turn_low turn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsink sink_out turn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* cascodes to v1
* the nmos cascode is lvt on the sink's own gate, which leaves the sink about 0.1 V
* it is kept narrow because its gate overlap couples the slow start of that gate into v1
xcasc_source v1 bias_cascode source_out vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xcasc_sink v1 turn sink_out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pmos cascode bias, Io/8 through two diodes at higher density than the output devices
xbias_cascode_n bias_cascode iz vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_cascode_b bias_cascode bias_cascode bias_cascode_mid bias_cascode_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_cascode_a bias_cascode_mid bias_cascode_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release delay, 1/40 of the bias unit into 1.1 pF
xdelay_bias1 delay_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay_bias2 delay vbp delay_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear delay tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_delay delay vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2
* early phase, its own ramp on 0.4 of the delay capacitance, so it ends after the filter's own start
xearly_bias1 early_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_bias2 early_ramp vbp early_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_early early_ramp tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_early early_ramp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xearly_n early early_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly_p early early_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly_b_n early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly_b_p early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* first inverter long to limit the crossbar current on the slow ramp
xinv1_n slow delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p slow delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_n run slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p run slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n hold run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p hold run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire load
cw_state state vss 10f
cw_ref ref vss 5f
cw_delay delay vss 5f
cw_early_ramp early_ramp vss 5f
.ends servo
