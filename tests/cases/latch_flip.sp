brown-out latch flip with its enable closed on a 10 ms rise at ff_hot
* run where a signoff run has written its .spiceinit, for example
*   cd build/signoff/tispor.sim.ramp/spice && ngspice -b ../../../../tests/cases/latch_flip.sp
* Started from the project root without that file, the flip does not show on the output block
* of commit 5e6d009 either.
* The coarse reset, timer and output blocks run at ff_hot on the first 4.744 ms of a 10 ms rise
* to 1.98 V. VBP, VBN, CMP, RUN and BOOST follow a whole-macro run of the same rise with the
* extracted core, within 3 mV. The .options line is the project's option set, kept here
* because this deck reproduces a failure and is no bench.
* The deck prints the accepted steps around the first rise of bod_q and whether arm was low.

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include spice/tispor_coarse.spice
.include spice/tispor_timer.spice
.include spice/tispor_output.spice
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 70

Vsup sup 0 pwl(0 0 10m 1.98)
Rsup sup vdd 10
Vpd pd 0 0
Vbp vbp 0 pwl(0 0 2.4416m 0.4371 2.5636m 0.4324 2.6876m 0.4055 2.7896m 0.3618 2.8796m 0.3008 2.9596m 0.2237 3.0656m 0.1025 3.1096m 0.07415 3.1916m 0.04751 3.3976m 0.06182 3.9776m 0.1334 4.68347m 0.2361 4.70668m 0.2208 4.74438m 0.2174)
Vbn vbn 0 pwl(0 0 1.492m 0.01583 2.6696m 0.01933 3.0456m 0.01187 3.0716m 0.03477 3.0956m 0.07791 3.1456m 0.2045 3.1656m 0.2362 3.1956m 0.2556 3.3216m 0.2772 3.7856m 0.3226 4.55327m 0.3635 4.68355m 0.3681 4.68906m 0.3477 4.70068m 0.343 4.74438m 0.3559)
Vcmp cmp 0 pwl(0 0 1.066m 0.01221 2.9476m 0.007982 3.0436m 0.01027 3.0756m 0.02698 3.1076m 0.06813 3.1296m 0.09464 3.1436m 0.09298 3.1496m 0.08238 3.1556m 0.05254 3.1616m 0.02113 3.1696m 0.0104 3.3496m 0.0007024 4.68353m 0.002124 4.68455m 0.001171 4.74438m 0.0007852)
Vrun run 0 pwl(0 0 0.896m 0.01659 1.32m 0.02153 1.494m 0.0007064 4.683406m 0 4.683432m 0.0319 4.683477m 0.5 4.683508m 0.8012 4.683519m 0.8779 4.683528m 0.907 4.683541m 0.9232 4.683604m 0.9276 4.74438m 0.9394)
Vboost boost 0 pwl(0 0 0.886m 0.08065 1.946m 0.1615 2.4156m 0.2179 3.0356m 0.3206 3.1236m 0.3492 3.2196m 0.3717 3.2516m 0.3596 3.3276m 0.2872 3.3696m 0.2734 3.5476m 0.2856 4.13127m 0.3633 4.68779m 0.4478 4.70468m 0.4287 4.74438m 0.4313)

Xcoarse vdd 0 clrb tispor_coarse
Xtimer vdd 0 pd vbp vbn clrb run tdone tispor_timer
Xout vdd 0 pd vbp boost cmp clrb tdone hyst nrst bod ready tispor_output
Cw_clrb clrb 0 15f
Cw_tdone tdone 0 5f
Cw_hyst hyst 0 5f
Cl_nrst nrst 0 50f
Cl_bod bod 0 50f
Cl_ready ready 0 50f

.control
set num_threads=1
save v(vdd) v(clrb) v(tdone) v(bod) v(ready) v(nrst) v(xout.bod_store) v(xout.bod_q) v(xout.bod_fb) v(xout.bod_enable) v(xout.bod_in) v(xout.arm)
tran 0.1u 4.744m 0 2u
let n = length(time)
let half = 0.5*v(vdd)

* first accepted point above 0.5 V with bod_q above half the supply
let first = -1
let k = 1
while k < n
  if first < 0
    if v(vdd)[k] > 0.5
      if v(xout.bod_q)[k] > half[k]
        let first = k
      end
    end
  end
  let k = k + 1
end

let tready = 1e99
meas tran tready when v(ready)=half rise=1
if first < 0
  echo "latch_flip: held, bod_q never rose"
else
  let k = max(first - 2, 1)
  let last = min(first + 3, n - 1)
  while k <= last
    let t_us = time[k]*1e6
    let h_ns = (time[k] - time[k-1])*1e9
    let s = v(vdd)[k]
    let a = v(xout.bod_store)[k]
    let b = v(xout.bod_q)[k]
    let c = v(xout.bod_fb)[k]
    let d = v(xout.bod_enable)[k]
    let e = v(xout.bod_in)[k]
    let f = v(xout.arm)[k]
    let g = v(clrb)[k]
    let i = v(tdone)[k]
    echo "step t_us=$&t_us h_ns=$&h_ns vdd=$&s store=$&a q=$&b fb=$&c enable=$&d in=$&e arm=$&f clrb=$&g tdone=$&i"
    let k = k + 1
  end
  let arm_then = v(xout.arm)[first]
  let vdd_then = v(vdd)[first]
  let lead_us = (tready - time[first])*1e6
  if arm_then < 0.1*vdd_then
    echo "latch_flip: flipped with arm low at vdd $&vdd_then, $&lead_us us before READY"
  else
    echo "latch_flip: held, bod_q rose with arm high"
  end
end
rusage time
.endc
.end
