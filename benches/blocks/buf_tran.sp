* buf level shift, gain, bandwidth, input capacitance and distortion into the adc sampling capacitor
vvdd vdd 0 {vdd}

* bias unit diode on an ideal 1 uA sink
xmref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref vbp 0 1u

vin in 0 dc 0.63 ac 1 sin(0.63 0.05 100k)
xdut vdd 0 in out vbp buf

* adc sampling capacitor
cadc out 0 2p

.control
setplot const
let shift_in055 = 0
let shift_in063 = 0
let shift_in080 = 0
let headroom_in080 = 0
let gain_in063 = 0
let current_ua = 0
let gain_ac = 0
let input_cap_ff = 0
let bandwidth_mhz = 0
let thd_dbc = 0
let hd2_dbc = 0
let hd3_dbc = 0
let output_amplitude_mv = 0

* level shift over the state node range
dc vin 0.55 0.80 0.01
let shift = v(out) - v(in)
let gain_dc = deriv(v(out))
let const.shift_in055 = shift[0]
let const.shift_in063 = shift[8]
let const.shift_in080 = shift[25]
let const.headroom_in080 = v(vdd)[25] - v(out)[25]
let const.gain_in063 = gain_dc[8]
let const.current_ua = 1e6*(-i(vvdd)[8] - 1e-6)
destroy all
print shift_in055 shift_in063 shift_in080 headroom_in080 gain_in063 current_ua

* small-signal gain, bandwidth and input capacitance at 0.63 V
ac dec 50 1k 1g
let magnitude = abs(v(out))
let const.gain_ac = magnitude[0]
let cin = -imag(i(vin))/(2*pi*frequency)
let const.input_cap_ff = 1e15*real(cin[100])
let corner_magnitude = const.gain_ac/sqrt(2)
meas ac bw_hz when magnitude=corner_magnitude fall=1
let const.bandwidth_mhz = bw_hz/1e6
destroy all
print gain_ac bandwidth_mhz input_cap_ff

* 100 mVpp sine at 100 kHz, ten periods after two to settle, harmonics by a direct fourier sum
tran 10n 120u 20u
linearize v(out)
let samples = length(time) - 1
let t = time[0,samples-1]
let y = v(out)
let y = y[0,samples-1]
let c1 = mean(y*cos(2*pi*1e5*t))
let s1 = mean(y*sin(2*pi*1e5*t))
let c2 = mean(y*cos(4*pi*1e5*t))
let s2 = mean(y*sin(4*pi*1e5*t))
let c3 = mean(y*cos(6*pi*1e5*t))
let s3 = mean(y*sin(6*pi*1e5*t))
let c4 = mean(y*cos(8*pi*1e5*t))
let s4 = mean(y*sin(8*pi*1e5*t))
let c5 = mean(y*cos(10*pi*1e5*t))
let s5 = mean(y*sin(10*pi*1e5*t))
let h1 = 2*sqrt(c1^2 + s1^2)
let h2 = 2*sqrt(c2^2 + s2^2)
let h3 = 2*sqrt(c3^2 + s3^2)
let h4 = 2*sqrt(c4^2 + s4^2)
let h5 = 2*sqrt(c5^2 + s5^2)
let const.thd_dbc = db(sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1)
let const.hd2_dbc = db(h2/h1)
let const.hd3_dbc = db(h3/h1)
let const.output_amplitude_mv = 1e3*h1
destroy all
print thd_dbc hd2_dbc hd3_dbc output_amplitude_mv
.endc
.end
