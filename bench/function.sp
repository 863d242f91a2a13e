tispor function
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply: an absolute waveform, or the captured falling threshold plus an offset while mix is 1
* power-up, pd pulses, supply steps, slow droop to 1.15 v, droops to 0.8 v and 1.1 v that
* return to just below the falling threshold, a dip inside the hysteresis band, dips to 0.5 v on
* 10 us, 100 us and 1 ms ramps with a pd pulse on the last rise, droops to 1.25 v and 1.15 v in power-down
Vbase base 0 pwl(0 0 100u {vdd} 950u {vdd} 951u 1.98 981u 1.98 982u 1.71 1012u 1.71 1013u 1.98
+ 1043u 1.98 1044u {vdd} 1100u {vdd} 1900u 1.15 2000u 1.15 2020u {vdd}
+ 2100u {vdd} 2120u 0.8 2180u 0.8 2190u {vdd} 2470u {vdd} 2490u 1.1 2550u 1.1 2560u {vdd}
+ 3100u {vdd} 3110u 0.5 3130u 0.5 3140u {vdd} 3350u {vdd} 3450u 0.5 3470u 0.5 3570u {vdd}
+ 3800u {vdd} 4800u 0.5 4820u 0.5 5820u {vdd} 6050u {vdd} 6070u 1.25 6170u 1.25 6190u {vdd}
+ 6470u {vdd} 6490u 1.15 6820u 1.15 6840u {vdd})
Vmix mix 0 pwl(0 0 2170u 0 2180u 1 2330u 1 2350u 0 2540u 0 2550u 1 2700u 1 2720u 0
+ 2840u 0 2860u 1 2990u 1 3010u 0)
Voffset offset 0 pwl(0 -0.02 2830u -0.02 2840u -0.05 2900u -0.05 2910u 0.03
+ 2930u 0.03 2930.5u 0.01 2931u 0.03 2945u 0.03 2945.5u -0.01 2946u 0.03 2960u 0.03 2960.5u 0.01 2961u 0.03)
Bsup sup 0 v = v(base)*(1 - v(mix)) + (v(held) + v(offset))*v(mix)
Rsup sup vdd 10

* falling threshold held from the slow droop, where vdd is tracked until nrst falls
Vwindow window 0 pwl(0 0 1100u 0 1100.1u 1 2000u 1 2000.1u 0)
Bcapture 0 held i = 1m*(v(vdd) - v(held))*v(window)*(v(nrst) > 0.5*v(vdd) ? 1 : 0)
Cheld held 0 1n
Rheld held 0 1T

* pd follows vdd through 1 kohm
Epd_level pd_high 0 vdd 0 1
Vpd_gate pd_gate 0 pwl(0 0 300u 0 300.001u 1 400u 1 400.001u 0
+ 550u 0 550.001u 1 550.5u 1 550.501u 0 670u 0 670.001u 1 672u 1 672.001u 0
+ 790u 0 790.001u 1 800u 1 800.001u 0 820u 0 820.001u 1 821u 1 821.001u 0
+ 5320u 0 5320.001u 1 5325u 1 5325.001u 0 6000u 0 6000.001u 1 6250u 1 6250.001u 0
+ 6450u 0 6450.001u 1 6600u 1 6600.001u 0)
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
save v(vdd) v(nrst) v(bod) v(ready) v(held)
tran 0.1u 6950u 0 2u
let floor = 0.1
let nrst_share = v(nrst)/max(v(vdd), floor)
let bod_share = v(bod)/max(v(vdd), floor)
let ready_share = v(ready)/max(v(vdd), floor)
let vhalf = 0.5*v(vdd)
meas tran vheld find v(held) at=2000u
echo "vfall_held_v = $&vheld"

* checks: output (0 nrst, 1 bod, 2 ready), window, expected level
compose output values 0 1 2 0 1 2 0 1 2 2 2 2 0 1 2 0 1 2 0 1 2 0 0 1 2 0 0 1 2 0 1 2 0 1 2 0 1 2 0 0 1 2 0 1 2 0 0 1 2 0 1 2 0 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2
compose from_us values 250 250 250 350 350 350 350 350 500 655 775 925 945 945 945 1950 1950 1950 2050 2050 2050 2125 2450 2450 2450 2495 2820 2820 2820 2870 2870 2870 3060 3060 3060 3110 3110 3110 3110 3300 3300 3300 3450 3450 3450 3450 3750 3750 3750 4800 4800 4800 4800 5920 5920 5920 6100 6100 6100 6400 6400 6400 6500 6500 6500 6780 6780 6780 6900 6900 6900
compose to_us values 300 300 300 400 400 400 935 935 550 670 790 935 1080 1080 1080 2000 2000 2000 2100 2100 2100 2330 2470 2470 2470 2700 2840 2840 2840 2990 2990 2990 3100 3100 3100 3130 3130 3130 3140 3350 3350 3350 3470 3470 3470 3520 3800 3800 3800 4820 4820 4820 5200 6000 6000 6000 6170 6170 6170 6450 6450 6450 6600 6600 6600 6820 6820 6820 6950 6950 6950
compose want values 1 0 1 1 0 0 1 0 1 1 1 1 1 0 1 0 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 0 1 0 0 0 0 1 0 1 0 0 0 0 1 0 1 0 0 0 0 1 0 1 1 0 0 1 0 1 1 0 0 0 1 1 1 0 1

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
compose dip values 2120 2490 3110 3450 4800
let k = 0
while k < length(dip)
  let tb = dip[k]*1u
  let tn = 1e99
  meas tran tn when v(nrst)=vhalf rise=1 from=$&tb
  let ud = dip[k]
  if tn < 1e98
    let tcheck = tn + 1u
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
