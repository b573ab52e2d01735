* thd at 100 kHz, 100 mVpp, tuning code 12, mid-scale trim
.include benches/fixture.spice
.include cells/tomsqrtlowpass.spice
.param fin=100k
vvdd vdd 0 {vdd}
vsig sig 0 sin(0 50m {fin})
xf vdd out vcm sig ti1 ti2 tio filter_copy tune=12

* fourier terms over two whole periods after settling
bs1 s1 0 v={v(out)*sin(2*pi*fin*time)}
bc1 c1 0 v={v(out)*cos(2*pi*fin*time)}
bs2 s2 0 v={v(out)*sin(4*pi*fin*time)}
bc2 c2 0 v={v(out)*cos(4*pi*fin*time)}
bs3 s3 0 v={v(out)*sin(6*pi*fin*time)}
bc3 c3 0 v={v(out)*cos(6*pi*fin*time)}
bs4 s4 0 v={v(out)*sin(8*pi*fin*time)}
bc4 c4 0 v={v(out)*cos(8*pi*fin*time)}
bs5 s5 0 v={v(out)*sin(10*pi*fin*time)}
bc5 c5 0 v={v(out)*cos(10*pi*fin*time)}
.tran 2n 30u 0 4n
.meas tran a1 integ v(s1) from=10u to=30u
.meas tran b1 integ v(c1) from=10u to=30u
.meas tran a2 integ v(s2) from=10u to=30u
.meas tran b2 integ v(c2) from=10u to=30u
.meas tran a3 integ v(s3) from=10u to=30u
.meas tran b3 integ v(c3) from=10u to=30u
.meas tran a4 integ v(s4) from=10u to=30u
.meas tran b4 integ v(c4) from=10u to=30u
.meas tran a5 integ v(s5) from=10u to=30u
.meas tran b5 integ v(c5) from=10u to=30u
.meas tran thd_dbc param='10*log10((a2*a2+b2*b2+a3*a3+b3*b3+a4*a4+b4*b4+a5*a5+b5*b5)/(a1*a1+b1*b1))'
.meas tran fund_mvpp param='2*sqrt(a1*a1+b1*b1)/20u*1e3'
.end
