* tomsqrtlowpass: square-root-domain second-order low-pass filter

.subckt tomsqrtlowpass vdd vss in out vcm iref tune5 tune4 tune3 tune2 tune1 tune0
+ fine3 fine2 fine1 fine0 vc4 vc3 vc2 vc1 vc0 tm ti1 ti2 tio
* bias and tuning currents
xbias vdd vss iref vbp itrim bias
xtrimdac vdd vss iin iu fine3 fine2 fine1 fine0 trimdac
xidac vdd vss iu tune5 tune4 tune3 tune2 tune1 tune0 ioa iob ioc isk vcm ioz cap idac
xvcdac vdd vss vbp vc4 vc3 vc2 vc1 vc0 vc vcdac

* converters, cells and integrators
xsqlaw vdd vss vcp in v1 v2 vcm ixa ixb ixc cap sqlaw
xtmux vdd vss tm itrim iin ixa oa_int ti1 ti2 tio ix_a o_a tmux
xgm_core vdd vss vc isk vcp ioa ix_a o_a iob ixb v1 v2 ioc ixc oc gm_core
xinteg vdd vss vcp oa_int oc v1 v2 integ

* offset loop
xservo vdd vss in v2 v1 ioz vbp tm servo

* output buffer
xbuf vdd vss v2 out vbp buf

* estimated wire load between blocks
cw_v1 v1 vss 20f
cw_v2 v2 vss 20f
cw_vc vc vss 20f
cw_ioa ioa vss 10f
cw_iob iob vss 10f
cw_ioc ioc vss 10f
cw_isk isk vss 10f
cw_ioz ioz vss 10f
cw_vcm vcm vss 20f
cw_vbp vbp vss 30f
.ends tomsqrtlowpass
