* one filter copy as every testbench drives it
* codes follow the supply through 1 kOhm and may change once at tchange with a 1 ns edge
.subckt filter_copy vdd out vcm sig ti1 ti2 tio tune=12 tune_to=-1 fine=8 vcode=16 tm=0 tm_to=-1 tchange=1
.param tune_b={tune_to < 0 ? tune : tune_to}
.param tm_b={tm_to < 0 ? tm : tm_to}
bedge edge 0 v={min(max((time-tchange)/1n, 0), 1)}

* tuning code
bt5 t5s 0 v={v(vdd)*((floor(tune/32)-2*floor(tune/64))*(1-v(edge)) + (floor(tune_b/32)-2*floor(tune_b/64))*v(edge))}
bt4 t4s 0 v={v(vdd)*((floor(tune/16)-2*floor(tune/32))*(1-v(edge)) + (floor(tune_b/16)-2*floor(tune_b/32))*v(edge))}
bt3 t3s 0 v={v(vdd)*((floor(tune/8)-2*floor(tune/16))*(1-v(edge)) + (floor(tune_b/8)-2*floor(tune_b/16))*v(edge))}
bt2 t2s 0 v={v(vdd)*((floor(tune/4)-2*floor(tune/8))*(1-v(edge)) + (floor(tune_b/4)-2*floor(tune_b/8))*v(edge))}
bt1 t1s 0 v={v(vdd)*((floor(tune/2)-2*floor(tune/4))*(1-v(edge)) + (floor(tune_b/2)-2*floor(tune_b/4))*v(edge))}
bt0 t0s 0 v={v(vdd)*((tune-2*floor(tune/2))*(1-v(edge)) + (tune_b-2*floor(tune_b/2))*v(edge))}
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* fine trim and vc codes
bf3 f3s 0 v={v(vdd)*(floor(fine/8)-2*floor(fine/16))}
bf2 f2s 0 v={v(vdd)*(floor(fine/4)-2*floor(fine/8))}
bf1 f1s 0 v={v(vdd)*(floor(fine/2)-2*floor(fine/4))}
bf0 f0s 0 v={v(vdd)*(fine-2*floor(fine/2))}
rf3 f3s f3 1k
rf2 f2s f2 1k
rf1 f1s f1 1k
rf0 f0s f0 1k
bc4 c4s 0 v={v(vdd)*(floor(vcode/16)-2*floor(vcode/32))}
bc3 c3s 0 v={v(vdd)*(floor(vcode/8)-2*floor(vcode/16))}
bc2 c2s 0 v={v(vdd)*(floor(vcode/4)-2*floor(vcode/8))}
bc1 c1s 0 v={v(vdd)*(floor(vcode/2)-2*floor(vcode/4))}
bc0 c0s 0 v={v(vdd)*(vcode-2*floor(vcode/2))}
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k

* test mode, with the tester's pins parked when idle
btm tms 0 v={v(vdd)*(tm*(1-v(edge)) + tm_b*v(edge))}
rtm tms tmp 1k
rti1 ti1 0 1g
rti2 ti2 0 1g
rtio tio 0 1g

* input at vcm plus the signal, through the driver's 1 kOhm
bin ins 0 v={v(vcm) + v(sig)}
rin ins in 1k
iref iref 0 1u
cload out 0 2p

xdut vdd 0 in out vcm iref t5 t4 t3 t2 t1 t0 f3 f2 f1 f0 c4 c3 c2 c1 c0 tmp ti1 ti2 tio tomsqrtlowpass
.ends filter_copy
