tispor power-up to the running state for the calculation sheet
* run from the project root: ngspice -b calc/powerup.sp
* Only the last 10 us are kept, and the final point seeds calc/op.sp with nodesets.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tispor_bias.spice
.include spice/tispor_sense.spice
.include spice/tispor_vref.spice
.include spice/tispor_comp.spice
.include spice/tispor_coarse.spice
.include spice/tispor_timer.spice
.include spice/tispor_output.spice
.include spice/tispor.spice
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 27

Vsup sup 0 pwl(0 0 100u 1.8)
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
tran 0.1u 250u 240u 1u
write build/calc/powerup.raw
let last = length(time) - 1
let ready_v = v(ready)[last]
let run_v = v(xdut.run)[last]
let vref_v = v(xdut.vref)[last]
echo "powerup end: ready $&ready_v run $&run_v vref $&vref_v"
rusage time
.endc
.end
