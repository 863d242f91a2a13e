tispor function
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* power-up, pd pulses of 100 us and 0.5 us after ready, supply steps between 1.98 and 1.71 v in 1 us
* The other cases run in bench/function_*.sp. Every wake-up or deep dip costs thousands of time
* steps, so one deck with all of them took up to 11 minutes of one core.
Vsup sup 0 pwl(0 0 100u {vdd} 675u {vdd} 676u 1.98 706u 1.98 707u 1.71 737u 1.71 738u 1.98
+ 768u 1.98 769u {vdd})
Rsup sup vdd 10

* pd follows vdd through 1 kohm
Epd_level pd_high 0 vdd 0 1
Vpd_gate pd_gate 0 pwl(0 0 300u 0 300.001u 1 400u 1 400.001u 0 550u 0 550.001u 1 550.5u 1
+ 550.501u 0 670u 0)
Bpd pd_src 0 v = v(pd_gate)*v(pd_high)
Rpd pd_src pd 1k

Xdut vdd 0 pd nrst bod ready tispor

Eload vload 0 vdd 0 1
Cl_nrst nrst 0 50f
Cl_bod bod 0 50f
Cl_ready ready 0 50f
Xl_nrst nrst 0 0 vload vload nrst_load sky130_fd_sc_hd__inv_1
Xl_bod bod 0 0 vload vload bod_load sky130_fd_sc_hd__inv_1
Xl_ready ready 0 0 vload vload ready_load sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(nrst) v(bod) v(ready)
tran 0.1u 825u 0 2u
let floor = 0.1
let nrst_share = v(nrst)/max(v(vdd), floor)
let bod_share = v(bod)/max(v(vdd), floor)
let ready_share = v(ready)/max(v(vdd), floor)
let vhalf = 0.5*v(vdd)

* checks: output (0 nrst, 1 bod, 2 ready), window, expected level
compose output values 0 1 2 0 0 1 1 2 2 0 1 2 0 1 2
compose from_us values 250 250 250 350 350 350 350 350 500 550 550 655 670 670 670
compose to_us values 300 300 300 400 550 400 550 400 550 670 670 670 805 805 805
compose want values 1 0 1 1 1 0 0 0 1 1 0 1 1 0 1
let errors = 0
let k = 0
while k < length(want)
  let ta = from_us[k]*1u
  let tb = to_us[k]*1u
  let which = output[k]
  let ua = from_us[k]
  let ub = to_us[k]
  if output[k] = 0
    let probe = nrst_share
  end
  if output[k] = 1
    let probe = bod_share
  end
  if output[k] = 2
    let probe = ready_share
  end
  let level = 1e99
  if want[k] > 0.5
    meas tran level min probe from=$&ta to=$&tb
    if level < 0.9
      let errors = errors + 1
      echo "miss: output $&which below 90% in $&ua to $&ub us"
    end
  else
    meas tran level max probe from=$&ta to=$&tb
    if level > 0.1
      let errors = errors + 1
      echo "miss: output $&which above 10% in $&ua to $&ub us"
    end
  end
  if level > 1e98
    let errors = errors + 1
    echo "miss: output $&which not measured in $&ua to $&ub us"
  end
  let k = k + 1
end

echo "errors = $&errors"
rusage time
.endc
.end
