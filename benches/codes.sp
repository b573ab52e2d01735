* io and icm of the top-level netlist at all 64 tuning codes, mid-scale trim
.include cells/tomsqrtlowpass.spice
vvdd vdd 0 {vdd}
* one code every 1.5 us, each with a 1 ns edge
vcode code 0 pwl(0 0 0u 0 0.001u 0 1.5u 0 1.501u 1 3u 1 3.001u 2 4.5u 2 4.501u 3 6u 3 6.001u 4 7.5u 4 7.501u 5 9u 5 9.001u 6 10.5u 6 10.501u 7 12u 7 12.001u 8 13.5u 8 13.501u 9 15u 9 15.001u 10 16.5u 10 16.501u 11 18u 11 18.001u 12 19.5u 12 19.501u 13 21u 13 21.001u 14 22.5u 14 22.501u 15 24u 15 24.001u 16 25.5u 16 25.501u 17 27u 17 27.001u 18 28.5u 18 28.501u 19 30u 19 30.001u 20 31.5u 20 31.501u 21 33u 21 33.001u 22 34.5u 22 34.501u 23 36u 23 36.001u 24 37.5u 24 37.501u 25 39u 25 39.001u 26 40.5u 26 40.501u 27 42u 27 42.001u 28 43.5u 28 43.501u 29 45u 29 45.001u 30 46.5u 30 46.501u 31 48u 31 48.001u 32 49.5u 32 49.501u 33 51u 33 51.001u 34 52.5u 34 52.501u 35 54u 35 54.001u 36 55.5u 36 55.501u 37 57u 37 57.001u 38 58.5u 38 58.501u 39 60u 39 60.001u 40 61.5u 40 61.501u 41 63u 41 63.001u 42 64.5u 42 64.501u 43 66u 43 66.001u 44 67.5u 44 67.501u 45 69u 45 69.001u 46 70.5u 46 70.501u 47 72u 47 72.001u 48 73.5u 48 73.501u 49 75u 49 75.001u 50 76.5u 50 76.501u 51 78u 51 78.001u 52 79.5u 52 79.501u 53 81u 53 81.001u 54 82.5u 54 82.501u 55 84u 55 84.001u 56 85.5u 56 85.501u 57 87u 57 87.001u 58 88.5u 58 88.501u 59 90u 59 90.001u 60 91.5u 60 91.501u 61 93u 61 93.001u 62 94.5u 62 94.501u 63)
iref iref 0 1u
bt5 t5s 0 v={v(vdd)*(floor(v(code)/32+1e-3)-2*floor(v(code)/64+1e-3))}
bt4 t4s 0 v={v(vdd)*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))}
bt3 t3s 0 v={v(vdd)*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))}
bt2 t2s 0 v={v(vdd)*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))}
bt1 t1s 0 v={v(vdd)*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))}
bt0 t0s 0 v={v(vdd)*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))}
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
vf3 f3 0 {vdd}
vc4 c4 0 {vdd}
rti1 ti1 0 1g
rti2 ti2 0 1g
rtio tio 0 1g
ein ins 0 vcm 0 1
rin ins in 1k
cload out 0 2p
xdut vdd 0 in out vcm iref t5 t4 t3 t2 t1 t0 f3 0 0 0 c4 0 0 0 0 0 ti1 ti2 tio tomsqrtlowpass
.control
save v(code) @m.xdut.xtmux.xsio.xn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xtmux.xsio.xp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsqlaw.xmr.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 96u 0 50n
let io = @m.xdut.xtmux.xsio.xn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtmux.xsio.xp.msky130_fd_pr__pfet_01v8_lvt[id]
let icm = @m.xdut.xsqlaw.xmr.msky130_fd_pr__nfet_01v8_lvt[id]

* sample each code at the end of its slot
let io_at = vector(64)
let icm_at = vector(64)
let index = 0
while index lt 64
  let sample_time = 1.5u*(index + 1) - 0.05u
  meas tran value find io at=$&sample_time
  let io_at[index] = value
  meas tran value find icm at=$&sample_time
  let icm_at[index] = value
  let index = index + 1
end

* laws against iu taken from code 12
let code = vector(64)
let unit = io_at[12]/14
let io_law = (code + 2)*unit
let capped = code ge 12
let icm_law = 2*unit*((code + 2)*(1 - capped) + 14*capped)
let io_error = 100*(io_at/io_law - 1)
let icm_error = 100*(icm_at/icm_law - 1)
let io_err_pct = maximum(io_error)
print io_err_pct
let io_err_pct = minimum(io_error)
print io_err_pct
let icm_err_pct = maximum(icm_error)
print icm_err_pct
let icm_err_pct = minimum(icm_error)
print icm_err_pct
let unit_na = unit*1e9
print unit_na
.endc
.end
