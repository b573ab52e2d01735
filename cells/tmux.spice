* tmux: test-mode routing around geometric-mean cell a

.subckt tmux_tg a b on onb vdd vss
* standard-vt nmos keeps the hot leakage down; lvt pmos still conducts at the low end of the io range at ss
* sized for about 10 kohm worst case, so 6 uA through a tee drops no more than 0.15 V
xn a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tmux_tg

.subckt tmux_tee pin cell on onb vdd vss
* the tester may leave its pin at either rail, where the lvt pmos of a single gate leaks
* tens of nA when hot; the middle node is pulled to vss while open so the cell side
* only sees a standard-vt nmos at zero gate drive
xpin pin mid on onb vdd vss tmux_tg
xcell mid cell on onb vdd vss tmux_tg
xclamp mid onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tmux_tee

.subckt tmux vdd vss tm itrim iin ix_conv oa_int ti1 ti2 tio ix_cell o_cell
* tm buffer
xin tmn tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip tmn tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn tmp tmn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp tmp tmn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* normal paths
xsin itrim iin tmn tmp vdd vss tmux_tg
xsix ix_conv ix_cell tmn tmp vdd vss tmux_tg
xso o_cell oa_int tmn tmp vdd vss tmux_tg

* test paths
* ti1 feeds the trimdac input in place of the bias copy. at fine 8 and tune 12 the dacs copy
* it 1:1 into io of every cell and into isk, so io and its sink come from the tester's one current
xtin ti1 iin tmp tmn vdd vss tmux_tee
xtix ti2 ix_cell tmp tmn vdd vss tmux_tee
xto tio o_cell tmp tmn vdd vss tmux_tee

* parking for the bias and converter outputs in test mode
xpin itrim pin tmp tmn vdd vss tmux_tg
xpix ix_conv pix tmp tmn vdd vss tmux_tg
* long and narrow so the 1 uA bias copy sits near its normal level, about 0.9 V
xdin pin pin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about the ix diode of the cell at half its width
xdix pix pix vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* estimated wire load
cw_iin iin vss 5f
cw_ix_cell ix_cell vss 5f
cw_o_cell o_cell vss 5f
.ends tmux
