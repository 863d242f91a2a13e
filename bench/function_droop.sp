tispor function, deep droops
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply: an absolute waveform, or the captured falling threshold plus an offset while mix is 1
* power-up, a slow droop to 1.15 v, and droops to 0.8 v and 1.1 v that return to 20 mv under
* the falling threshold
Vbase base 0 pwl(0 0 100u {vdd} 300u {vdd} 1100u 1.15 1200u 1.15 1220u {vdd} 1300u {vdd} 1320u 0.8
+ 1380u 0.8 1390u {vdd} 1670u {vdd} 1690u 1.1 1750u 1.1 1760u {vdd})
Vmix mix 0 pwl(0 0 1370u 0 1380u 1 1530u 1 1550u 0 1740u 0 1750u 1 1900u 1 1920u 0)
Voffset offset 0 -0.02
Bsup sup 0 v = v(base)*(1 - v(mix)) + (v(held) + v(offset))*v(mix)
Rsup sup vdd 10

* falling threshold held from the slow droop, where vdd is tracked until nrst falls
Vwindow window 0 pwl(0 0 300u 0 300.1u 1 1200u 1 1200.1u 0)
Bcapture 0 held i = 1m*(v(vdd) - v(held))*v(window)*(v(nrst) > 0.5*v(vdd) ? 1 : 0)
Cheld held 0 1n
Rheld held 0 1T

Vpd pd_src 0 0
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
save v(vdd) v(nrst) v(bod) v(ready) v(held)
tran 0.1u 2040u 0 2u
let floor = 0.1
let nrst_share = v(nrst)/max(v(vdd), floor)
let bod_share = v(bod)/max(v(vdd), floor)
let ready_share = v(ready)/max(v(vdd), floor)
let vhalf = 0.5*v(vdd)
meas tran vheld find v(held) at=1200u
echo "vfall_held_v = $&vheld"

* checks: output (0 nrst, 1 bod, 2 ready), window, expected level
compose output values 0 1 2 0 1 2 0 1 2 0 0 1 2 0 0 1 2
compose from_us values 250 250 250 1150 1150 1150 1250 1250 1250 1325 1650 1650 1650 1695 2020 2020 2020
compose to_us values 300 300 300 1200 1200 1200 1300 1300 1300 1530 1670 1670 1670 1900 2040 2040 2040
compose want values 1 0 1 0 1 1 1 0 1 0 1 0 1 0 1 0 1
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

* after each deep droop or dip, nrst is released only with ready, which may trail it by 1 us
compose dip values 1320 1690
let k = 0
while k < length(dip)
  let tb = dip[k]*1u
  let tn = 1e99
  meas tran tn when v(nrst)=vhalf rise=1 from=$&tb
  let ud = dip[k]
  if tn < 1e98
    let tcheck = tn + 1u
    let ready_at = 0
    meas tran ready_at find ready_share at=$&tcheck
    if ready_at < 0.9
      let errors = errors + 1
      echo "miss: nrst released with ready low after the dip at $&ud us"
    end
  else
    let errors = errors + 1
    echo "miss: nrst not released after the dip at $&ud us"
  end
  let k = k + 1
end

echo "errors = $&errors"
rusage time
.endc
.end
