tispor operating point in the running state for the calculation sheet
* run from the project root after calc/powerup.sp: tclsh calc/run.tcl runs both
* The nodesets hold the final power-up state, so the operating point cannot settle on the
* reference's zero-current solution. The saves name every transistor's BSIM4 instance.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tispor_bias.spice
.include spice/tispor_sense.spice
.include spice/tispor_vref.spice
.include spice/tispor_comp.spice
.include spice/tispor_coarse.spice
.include spice/tispor_timer.spice
.include spice/tispor_output.spice
.include spice/tispor.spice
.include build/calc/nodeset.inc
.include build/calc/save.inc
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 27

Vsup sup 0 1.8
Rsup sup vdd 10
Vpd pd_src 0 0
Rpd pd_src pd 1k

Xdut vdd 0 pd nrst bod ready tispor
Cl_nrst nrst 0 50f
Cl_bod bod 0 50f
Cl_ready ready 0 50f

.control
set num_threads=1
set filetype=ascii
op
write build/calc/op.raw
.endc
.end
