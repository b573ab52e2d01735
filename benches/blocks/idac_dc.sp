idac block testbench
vvdd vdd 0 {vdd}
vvss vss 0 0
Iiu iu 0 DC 1.02u
xidac vdd vss iu tune5 tune4 tune3 tune2 tune1 tune0 ioa iob ioc ios icm ioz cap idac

* mode 0: ioa at vdd - 0.25 V, iob at 0.9 V, ioc into its diode stack
* mode 1: iob and ioc forced to the ioa level for the compliance sweep
vmode mode 0 0
etop top 0 vdd 0 1
vloada top ioa dc 0.25 ac 1
vloadb iob forceb 0
bforceb forceb 0 v = (1 - v(mode)) * 0.9 + v(mode) * v(ioa)
vsensec ioc loadc 0
bforcec loadc 0 i = v(mode) * 10 * (v(loadc) - v(ioa))

* ioc stack of two diodes, as in the geometric-mean cell
xloadc1 loadc loadc stackc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadc2 stackc stackc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ios as the cells' sink reference, ioz and icm into single diodes
vsenses ios loads 0
xloads loads loads vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
vsensez ioz loadz 0
xloadz loadz loadz vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsensecm icm loadcm 0
xloadcm loadcm loadcm vss vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=4 nf=1 ad=0.51 as=0.51 pd=4.08 ps=4.08

* tuning code from one swept source, decoded here to 0 or vdd on each pin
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
* all codes at I(iu) of 0.70, 1.00 and 1.30 uA, the ends and middle of the fine range
dc vcode 0 63 1 Iiu 0.70u 1.30u 0.30u
let index = vector(192)
let code = index - 64 * floor(index / 64 + 1m)
let unit = (0.70u + 0.30u * floor(index / 64 + 1m)) / 14
let ideal = (code + 2) * unit
let capped = code ge 38
let ideal_cm = unit * ((code + 1.5) / 2 * (1 - capped) + 20 * capped)
let ioa_error = 100 * vecmax(abs(-i(vloada) / ideal - 1))
let iob_error = 100 * vecmax(abs(i(vloadb) / ideal - 1))
let inside = v(ioc) le v(vdd) - 0.25
let ioc_error = 100 * vecmax(abs(i(vsensec) / ideal - 1) * inside)
let ios_error = 100 * vecmax(abs(i(vsenses) / ideal - 1))
let ioz_error = 100 * vecmax(abs(i(vsensez) / ideal - 1))
let icm_error = 100 * vecmax(abs(i(vsensecm) / ideal_cm - 1))
print ioa_error iob_error ioc_error ios_error ioz_error icm_error
let outputs = -i(vloada) + i(vloadb) + i(vsensec) + i(vsenses) + i(vsensez) + i(vsensecm)
let supply = -i(vvdd) - outputs
let supply_current = supply[191]
let ioc_top = v(ioc)[191]
let vcasc_drop = v(vdd)[191] - v(xidac.vcasc)[191]
print supply_current ioc_top vcasc_drop

* all codes at 1.71 V and 1.89 V, I(iu) held at 1.02 uA
alter Iiu dc = 1.02u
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

* ioa capacitance at 1 MHz, codes 12 and 63
alter Iiu dc = 1.00u
alter vcode dc = 12
ac lin 1 1e6 1e6
let ioa_cap_12 = 1e15 * abs(imag(i(vloada))) / (2 * pi * 1e6)
print ioa_cap_12
alter vcode dc = 63
ac lin 1 1e6 1e6
let ioa_cap_63 = 1e15 * abs(imag(i(vloada))) / (2 * pi * 1e6)
print ioa_cap_63

* compliance at code 63 and 1.30 uA, ioa, iob and ioc swept together towards vdd
alter Iiu dc = 1.30u
alter vmode dc = 1
dc vloada 0.50 0.10 -0.005
let ideal = 65 * 1.30u / 14
let drop = v(vdd) - v(ioa)
let worst = abs(-i(vloada) / ideal - 1)
let worst = worst + (abs(i(vloadb) / ideal - 1) - worst) * (abs(i(vloadb) / ideal - 1) gt worst)
let worst = worst + (abs(i(vsensec) / ideal - 1) - worst) * (abs(i(vsensec) / ideal - 1) gt worst)
let ioa_at_250mv = 100 * (-i(vloada)[50] / ideal - 1)
let iob_at_250mv = 100 * (i(vloadb)[50] / ideal - 1)
let ioc_at_250mv = 100 * (i(vsensec)[50] / ideal - 1)
print ioa_at_250mv iob_at_250mv ioc_at_250mv
let compliance = vecmin(drop + 10 * (worst gt 0.01))
print compliance
.endc
.end
