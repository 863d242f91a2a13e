tispor calculation sheet constants from one reference device of each type
* run from the project root: tclsh calc/fit.tcl runs it
* Each is the type's unit in the macro: the nmos unit, the vref segment and the reference unit.
* The gate is swept at VDS = 0.9 V with the body at 0 and at 1 V of reverse bias. The pfet
* sees the same sweep with every sign turned, so all three report in their own polarity.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 27

Vg g 0 0
Vb b 0 0
Vd d 0 0.9
Egp gp 0 g 0 -1
Ebp bp 0 b 0 -1
Edp dp 0 d 0 -1

Xn d g 0 b sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl d g 0 b sky130_fd_pr__nfet_01v8_lvt w=0.9 l=20 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xp dp gp 0 bp sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.save v(g) v(b)
.save @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[vth] @m.xn.msky130_fd_pr__nfet_01v8[gds]
.save @m.xl.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xl.msky130_fd_pr__nfet_01v8_lvt[gds]
.save @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[vth] @m.xp.msky130_fd_pr__pfet_01v8[gds]

.control
set num_threads=1
set filetype=ascii
dc Vg 0 1.8 2m Vb 0 -1 -1
write build/calc/fit.raw
showmod m.xn.msky130_fd_pr__nfet_01v8 m.xl.msky130_fd_pr__nfet_01v8_lvt m.xp.msky130_fd_pr__pfet_01v8 : toxe ndep
.endc
.end
