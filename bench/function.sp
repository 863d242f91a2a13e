tispor function
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tighter tolerance and pivoting for the latches, which flip in the simulator otherwise
.options reltol=1e-4 gmin=1e-14 pivrel=1e-2

* power-up, power-down pulse, droop to 1.15 v, droop to 0.9 v returning to 1.18 v,
* dips to 0.5 v on 10 us, 100 us and 1 ms ramps, droops to 1.25 v and 1.15 v in power-down
Vsup sup 0 pwl(0 0 100u {vdd}
+ 600u {vdd} 620u 1.15 720u 1.15 740u {vdd}
+ 850u {vdd} 870u 0.9 970u 0.9 980u 1.18 1180u 1.18 1200u {vdd}
+ 1400u {vdd} 1410u 0.5 1430u 0.5 1440u {vdd}
+ 1700u {vdd} 1800u 0.5 1820u 0.5 1920u {vdd}
+ 2200u {vdd} 3200u 0.5 3220u 0.5 4220u {vdd}
+ 4550u {vdd} 4570u 1.25 4670u 1.25 4690u {vdd}
+ 5050u {vdd} 5070u 1.15 5400u 1.15 5420u {vdd} 5600u {vdd})
Rsup sup vdd 10
Epd_level pd_high 0 vdd 0 1
Vpd_gate pd_gate 0 pwl(0 0 300u 0 300.001u 1 400u 1 400.001u 0 4500u 0 4500.001u 1 4750u 1 4750.001u 0
+ 5000u 0 5000.001u 1 5150u 1 5150.001u 0)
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
tran 0.1u 5600u 0 5u
let floor = 0.1
let nrst_share = v(nrst)/max(v(vdd), floor)
let bod_share = v(bod)/max(v(vdd), floor)
let ready_share = v(ready)/max(v(vdd), floor)
let vhalf = 0.5*v(vdd)

* checks: output (0 nrst, 1 bod, 2 ready), window, expected level
compose output values 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 0 1 2 0 1 2 0 1 2 0 0 1 2 0 1 2 0 0 1 2 0 1 2 0 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2
compose from_us values 250 250 250 350 350 350 550 550 550 680 680 680 800 800 800 880 980 1150 1150 1350 1350 1350 1410 1410 1410 1410 1650 1650 1650 1800 1800 1800 1800 2150 2150 2150 3200 3200 3200 3200 4450 4450 4450 4600 4600 4600 4950 4950 4950 5100 5100 5100 5350 5350 5350 5550 5550 5550
compose to_us values 300 300 300 400 400 400 600 600 600 720 720 720 850 850 850 970 1180 1180 1180 1400 1400 1400 1430 1430 1430 1440 1700 1700 1700 1820 1820 1820 1870 2200 2200 2200 3220 3220 3220 3670 4500 4500 4500 4670 4670 4670 5000 5000 5000 5150 5150 5150 5400 5400 5400 5600 5600 5600
compose want values 1 0 1 1 0 0 1 0 1 0 1 1 1 0 1 0 0 1 1 1 0 1 0 0 0 0 1 0 1 0 0 0 0 1 0 1 0 0 0 0 1 0 1 1 0 0 1 0 1 1 0 0 0 1 1 1 0 1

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

* after each dip, nrst rises no earlier than ready
compose dip values 1410 1800 3200
let k = 0
while k < length(dip)
  let tb = dip[k]*1u
  let tn = 1e99
  let tr = 1e99
  meas tran tn when v(nrst)=vhalf rise=1 from=$&tb
  meas tran tr when v(ready)=vhalf rise=1 from=$&tb
  let ud = dip[k]
  if tn < tr
    let errors = errors + 1
    echo "miss: nrst before ready after the dip at $&ud us"
  end
  let k = k + 1
end

echo "errors = $&errors"
.endc
.end
