.subckt bias vdd vss iref vbp itrim

* reference diode, the unit that every copy of vbp is scaled from
xref iref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* metal strap, so the diode gate leaves on its own pin
rstrap iref vbp sky130_fd_pr__res_generic_m1 w=0.14 l=0.14
* estimated wire load, vbp runs to the other blocks
cw_vbp vbp vss 5f

* nmos bias, long l because only its gate voltage is used
xbiasp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate from a unit diode stacked on a replica of the cascode
* the stack holds the trim copy's drain one unit vsg below vdd, where the
* reference drain sits, so itrim tracks iref at any supply and corner
xcasu casu casu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasr vcp vcp casu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xcasn vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim output, unit copy under a wide cascode in weak inversion
xtrim trimc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrimc itrim vcp trimc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

.ends bias
