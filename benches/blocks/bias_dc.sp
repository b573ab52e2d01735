bias block testbench
vvdd vdd 0 {vdd}
vvss vss 0 0
Iref iref 0 DC 1u
vload itrim 0 0.6
xbias vdd vss iref vbp itrim bias

.control
op
let vbp = v(vbp)
let supply_current = -i(vvdd)
print vbp supply_current

* itrim into 0.4 to 0.7 V, the trimdac diode range with margin
dc vload 0.4 0.7 0.1
let itrim = i(vload)
let itrim_error = 100 * (itrim[2] / 1u - 1)
let itrim_compliance = 100 * (vecmax(itrim) - vecmin(itrim)) / 1u
print itrim_error itrim_compliance

dc vvdd 1.71 1.89 0.18
let itrim = i(vload)
let itrim_supply = 100 * (itrim[1] - itrim[0]) / 1u
print itrim_supply
.endc
.end
