trimdac block testbench
vvdd vdd 0 {vdd}
vvss vss 0 0
Iin 0 iin DC 1u
xtrimdac vdd vss iin iu fine3 fine2 fine1 fine0 trimdac

* iu held at vdd - vdiode, as the idac reference bank would hold it
etop top 0 vdd 0 1
vdiode top iu 0.7

* fine code from one swept source, decoded here to 0 or vdd on each pin
vfine fine 0 0
bfine3 drive3 0 v = v(vdd) * (floor(v(fine) / 8 + 1m) - 2 * floor(v(fine) / 16 + 1m))
bfine2 drive2 0 v = v(vdd) * (floor(v(fine) / 4 + 1m) - 2 * floor(v(fine) / 8 + 1m))
bfine1 drive1 0 v = v(vdd) * (floor(v(fine) / 2 + 1m) - 2 * floor(v(fine) / 4 + 1m))
bfine0 drive0 0 v = v(vdd) * (floor(v(fine) + 1m) - 2 * floor(v(fine) / 2 + 1m))
rfine3 drive3 fine3 1k
rfine2 drive2 fine2 1k
rfine1 drive1 fine1 1k
rfine0 drive0 fine0 1k

.control
dc vfine 0 15 1
let code = v(fine)
* 51 input units against 35 + 16 at mid scale
let ideal = 1u * 50 / 51 * (0.70 + 0.04 * code)
let iu = i(vdiode)
let fine_error = 100 * vecmax(abs(iu / ideal - 1))
let supply_current = vecmax(abs(i(vvdd)))
print fine_error supply_current

* iu from vdd - 0.5 V to vdd - 0.9 V
dc vfine 0 15 1 vdiode 0.5 0.9 0.4
let iu = i(vdiode)
let ideal = 1u * 50 / 51 * (0.70 + 0.04 * v(fine)[0,15])
let iu_compliance = 100 * vecmax(abs(iu[16,31] - iu[0,15]) / ideal)
print iu_compliance

dc vfine 0 15 1 vvdd 1.71 1.89 0.18
let iu = i(vdiode)
let ideal = 1u * 50 / 51 * (0.70 + 0.04 * v(fine)[0,15])
let iu_supply = 100 * vecmax(abs(iu[16,31] - iu[0,15]) / ideal)
print iu_supply
.endc
.end
