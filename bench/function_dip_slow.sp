tispor function, dip on 1 ms ramps
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* power-up and a dip to 0.5 v on 1 ms ramps with a 5 us pd pulse on the rise
Vsup sup 0 pwl(0 0 100u {vdd} 300u {vdd} 1300u 0.5 1320u 0.5 2320u {vdd})
Rsup sup vdd 10

* pd follows vdd through 1 kohm
Epd_level pd_high 0 vdd 0 1
Vpd_gate pd_gate 0 pwl(0 0 1820u 0 1820.001u 1 1825u 1 1825.001u 0)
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
tran 0.1u 2500u 0 2u
let floor = 0.1
let nrst_share = v(nrst)/max(v(vdd), floor)
let bod_share = v(bod)/max(v(vdd), floor)
let ready_share = v(ready)/max(v(vdd), floor)
let vhalf = 0.5*v(vdd)

* checks: output (0 nrst, 1 bod, 2 ready), window, expected level
compose output values 0 1 2 0 0 1 2 0 1 2
compose from_us values 250 250 250 1300 1300 1300 1300 2420 2420 2420
compose to_us values 300 300 300 1320 1700 1320 1320 2500 2500 2500
compose want values 1 0 1 0 0 0 0 1 0 1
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

* nrst is released only with ready after the dip, which may trail it by 1 us
let tn = 1e99
meas tran tn when v(nrst)=vhalf rise=1 from=1300u
if tn < 1e98
  let tcheck = tn + 1u
  let ready_at = 0
  meas tran ready_at find ready_share at=$&tcheck
  if ready_at < 0.9
    let errors = errors + 1
    echo "miss: nrst released with ready low after the dip at 1300 us"
  end
else
  let errors = errors + 1
  echo "miss: nrst not released after the dip at 1300 us"
end

echo "errors = $&errors"
rusage time
.endc
.end
