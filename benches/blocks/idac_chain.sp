bias, trimdac and idac chain testbench
vvdd vdd 0 {vdd}
vvss vss 0 0
Iref iref 0 DC 1u
xbias vdd vss iref vbp itrim bias
xtrimdac vdd vss itrim iu fine3 fine2 fine1 fine0 trimdac
xidac vdd vss iu tune5 tune4 tune3 tune2 tune1 tune0 ioa iob ioc ios icm ioz cap idac

* ioa at the compliance limit, iob at the bottom of the cell window
etop top 0 vdd 0 1
vloada top ioa 0.25
vloadb iob 0 0.9

* ioc into a stack of two diodes, ios as the cells' sink reference, ioz and icm into single diodes
vsensec ioc loadc 0
xloadc1 loadc loadc stackc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadc2 stackc stackc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsenses ios loads 0
xloads loads loads vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
vsensez ioz loadz 0
xloadz loadz loadz vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsensecm icm loadcm 0
xloadcm loadcm loadcm vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=4 nf=1 ad=0.51 as=0.51 pd=4.08 ps=4.08

* fine code from one source, tuning code swept
vfine fine 0 15
bfine3 finedrive3 0 v = v(vdd) * (floor(v(fine) / 8 + 1m) - 2 * floor(v(fine) / 16 + 1m))
bfine2 finedrive2 0 v = v(vdd) * (floor(v(fine) / 4 + 1m) - 2 * floor(v(fine) / 8 + 1m))
bfine1 finedrive1 0 v = v(vdd) * (floor(v(fine) / 2 + 1m) - 2 * floor(v(fine) / 4 + 1m))
bfine0 finedrive0 0 v = v(vdd) * (floor(v(fine) + 1m) - 2 * floor(v(fine) / 2 + 1m))
rfine3 finedrive3 fine3 1k
rfine2 finedrive2 fine2 1k
rfine1 finedrive1 fine1 1k
rfine0 finedrive0 fine0 1k
vcode code 0 0
btune5 drive5 0 v = v(vdd) * (floor(v(code) / 32 + 1m) - 2 * floor(v(code) / 64 + 1m))
btune4 drive4 0 v = v(vdd) * (floor(v(code) / 16 + 1m) - 2 * floor(v(code) / 32 + 1m))
btune3 drive3 0 v = v(vdd) * (floor(v(code) / 8 + 1m) - 2 * floor(v(code) / 16 + 1m))
btune2 drive2 0 v = v(vdd) * (floor(v(code) / 4 + 1m) - 2 * floor(v(code) / 8 + 1m))
btune1 drive1 0 v = v(vdd) * (floor(v(code) / 2 + 1m) - 2 * floor(v(code) / 4 + 1m))
btune0 drive0 0 v = v(vdd) * (floor(v(code) + 1m) - 2 * floor(v(code) / 2 + 1m))
rtune5 drive5 tune5 1k
rtune4 drive4 tune4 1k
rtune3 drive3 tune3 1k
rtune2 drive2 tune2 1k
rtune1 drive1 tune1 1k
rtune0 drive0 tune0 1k

.control
* every tuning code at fine 0 and 15
dc vcode 0 63 1 vfine 0 15 15
let index = vector(128)
let code = index - 64 * floor(index / 64 + 1m)
let fine = 15 * floor(index / 64 + 1m)
let unit = 1u * (0.70 + 0.04 * fine) / 14
let ideal = (code + 2) * unit
let capped = code ge 38
let ideal_cm = unit * ((code + 1.5) / 2 * (1 - capped) + 20 * capped)
let ioa_error = 100 * vecmax(abs(-i(vloada) / ideal - 1))
let iob_error = 100 * vecmax(abs(i(vloadb) / ideal - 1))
let ios_error = 100 * vecmax(abs(i(vsenses) / ideal - 1))
let ioz_error = 100 * vecmax(abs(i(vsensez) / ideal - 1))
let icm_error = 100 * vecmax(abs(i(vsensecm) / ideal_cm - 1))
print ioa_error iob_error ios_error ioz_error icm_error
let outputs = -i(vloada) + i(vloadb) + i(vsensec) + i(vsenses) + i(vsensez) + i(vsensecm)
let supply = -i(vvdd) - outputs
let supply_current = supply[127]
print supply_current

* every tuning code at 1.71 V and 1.89 V, fine 8
alter vfine dc = 8
dc vcode 0 63 1 vvdd 1.71 1.89 0.18
let ideal = (v(code)[0,63] + 2) * 1.02u / 14
let steps = v(code)[0,63]
let capped = steps ge 38
let ideal_cm = 1.02u / 14 * ((steps + 1.5) / 2 * (1 - capped) + 20 * capped)
let ia = -i(vloada)
let ib = i(vloadb)
let is = i(vsenses)
let iz = i(vsensez)
let icm = i(vsensecm)
let ioa_supply = 100 * vecmax(abs(ia[64,127] - ia[0,63]) / ideal)
let iob_supply = 100 * vecmax(abs(ib[64,127] - ib[0,63]) / ideal)
let ios_supply = 100 * vecmax(abs(is[64,127] - is[0,63]) / ideal)
let ioz_supply = 100 * vecmax(abs(iz[64,127] - iz[0,63]) / ideal)
let icm_supply = 100 * vecmax(abs(icm[64,127] - icm[0,63]) / ideal_cm)
print ioa_supply iob_supply ios_supply ioz_supply icm_supply
.endc
.end
