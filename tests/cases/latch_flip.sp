latch hold through the coarse reset release on a 10 ms rise
* run from the project root: ngspice -b tests/cases/latch_flip.sp
* The timer's VBP is tied to VDD, so TDONE and READY stay low and neither latch may change
* state. VBN, CMP and RUN follow a whole-macro 10 ms rise at tt, and CLRB comes from the real
* coarse reset cell near 0.94 V. The same rise runs with a 10 us and a 2 us maximum step
* under the project's options. With 10 us steps the Newton iteration settles a latch on its
* other state at the CLRB edge, and the deck prints that run as a flip.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tispor_coarse.spice
.include spice/tispor_timer.spice
.include spice/tispor_output.spice
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 27

Vsup sup 0 pwl(0 0 10m 1.8)
Rsup sup vdd 10
Vpd pd 0 0
Vbp vbp 0 pwl(0 0 3.25m 0.571 3.75m 0.074 3.9m 0.028 4.5m 0.076 5m 0.103 5.25m 0.136 7m 0.448)
Vbn vbn 0 pwl(0 0 3.25m 0.021 3.72m 0.016 3.85m 0.28 4m 0.329 4.5m 0.378 5m 0.40 5.25m 0.411 7m 0.413)
Vcmp cmp 0 pwl(0 0 3.45m 0.046 3.75m 0.034 3.85m 0.66 4.1m 0.73 4.37m 0.53 4.39m 0 6m 0 7m 0.021)
Vrun run 0 pwl(0 0 4.96m 0 4.98m 0.896 7m 1.26)

Xcoarse vdd 0 clrb tispor_coarse
Xtimer vdd 0 pd vdd vbn clrb run tdone tispor_timer
Xout vdd 0 pd vbp vdd cmp clrb tdone hyst nrst bod ready tispor_output
Cw_clrb clrb 0 15f
Cw_tdone tdone 0 5f
Cw_hyst hyst 0 5f
Cl_nrst nrst 0 50f
Cl_bod bod 0 50f
Cl_ready ready 0 50f

.control
set num_threads=1
save v(vdd) v(clrb) v(nrst) v(bod) v(ready)
compose step values 10u 2u
let k = 0
while k < 2
  let tmax = step[k]
  tran 0.1u 6m 0 $&tmax
  let bod_pct = 100*maximum(v(bod))/maximum(v(vdd))
  let nrst_pct = 100*maximum(v(nrst))/maximum(v(vdd))
  let ready_pct = 100*maximum(v(ready))/maximum(v(vdd))
  let step_us = tmax*1e6
  echo "step_us = $&step_us bod_max_pct = $&bod_pct nrst_max_pct = $&nrst_pct ready_max_pct = $&ready_pct"
  if bod_pct > 10 | nrst_pct > 10
    echo "latch_flip at $&step_us us steps: flipped"
  else
    echo "latch_flip at $&step_us us steps: held"
  end
  reset
  let k = k + 1
end
.endc
.end
