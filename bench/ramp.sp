tispor supply ramps
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 10 ms rise for the rising threshold, then 0 to vdd and back in tramp
.param tramp=10u
.param t1=10m t2={t1+100u} t3={t2+10u} t4={t3+200u} t5={t4+tramp} t6={t5+400u} t7={t6+tramp}
.csparam t2={t2}
.csparam t4={t4}
.csparam t6={t6}
.csparam tstop={t7+50u}
.csparam v90={0.9*vdd}
Vsup sup 0 pwl(0 0 {t1} {vdd} {t2} {vdd} {t3} 0 {t4} 0 {t5} {vdd} {t6} {vdd} {t7} 0 {t7+50u} 0)
Rsup sup vdd 10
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

* copy of the boost diode XBP, driven at BOOST, because the extracted comparator has no
* device names to probe
Eboost boost_copy 0 xdut.boost 0 1
Vboost_probe vdd boost_source 0
Xboost_copy boost_copy boost_copy boost_source vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(nrst) v(bod) v(ready) v(xdut.vsense) v(xdut.vref) i(vboost_probe)
tran 0.1u $&tstop 0 2u
let vhalf = 0.5*v(vdd)
let gap = v(nrst) - vhalf
let share = 100*v(nrst)/max(v(vdd), 0.1)
let input = v(xdut.vsense) - v(xdut.vref)
let tap = v(xdut.vsense)/max(v(vdd), 0.1)

* slow rise from 0.1 v to the end of its hold, for scripts/edges.tcl
* The window opens at 0.1 V because at the first points VDD and the outputs are all near 1e-61 V,
* where the sign of their difference is noise.
let inside = (time le t2)*(v(vdd) ge 0.1)
set wr_vecnames
set wr_singlescale
wrdata rise.txt v(vdd) v(nrst) v(bod) v(ready) inside

* rising threshold, the last release on the slow rise
* Taking the last crossing keeps a false early release inside the window it is judged in.
* The window stops 0.5 us short of that crossing, because the max measure reads the first
* point after it, where nRST is already at VDD.
let tslow = 1e99
let trise = 1e99
meas tran tslow when v(vdd)=0.8 rise=1
if tslow < 1e98
  meas tran trise when gap=0 rise=last from=$&tslow to=$&t2
end
let hold_slow = 1e99
if trise < 1e98
  meas tran vrise_slow find v(vdd) at=$&trise
  echo "vrise_slow_v = $&vrise_slow"
  meas tran tap_release find tap at=$&trise
  echo "tap_release = $&tap_release"
  let tbefore = trise - 0.5u
  meas tran hold_slow max share from=$&tslow to=$&tbefore
end

* reset held on the rising ramp, from 0.8 v to the rising threshold
let ta = 1e99
let tb = 1e99
meas tran ta when v(vdd)=0.8 rise=1 from=$&t4
if trise < 1e98
  meas tran tb when v(vdd)=$&vrise_slow rise=1 from=$&t4
end
let hold_up = 1e99
if ta < 1e98
  if tb < 1e98
    meas tran hold_up max share from=$&ta to=$&tb
  end
end

* released on the rising ramp
let trel = 1e99
meas tran trel when gap=0 rise=1 from=$&t4
if trel < 1e98
  meas tran vrelease find v(vdd) at=$&trel
  echo "vrelease_v = $&vrelease"
end

* ready after vdd reaches 90 percent
let t90 = 1e99
let tready = 1e99
meas tran t90 when v(vdd)=$&v90 rise=1 from=$&t4
meas tran tready when v(ready)=vhalf rise=1 from=$&t4
if t90 < 1e98
  if tready < 1e98
    let ready_us = max(tready - t90, 0)*1e6
    echo "ready_us = $&ready_us"
  end
end

* release after ready, which on a fast ramp must follow at once
if tready < 1e98
  if trel < 1e98
    let release_lag_us = (trel - tready)*1e6
    echo "release_lag_us = $&release_lag_us"
  end
end

* reset held on the falling ramp, from 1.2 v to 0.8 v
let tc = 1e99
let td = 1e99
meas tran tc when v(vdd)=1.2 fall=1 from=$&t6
meas tran td when v(vdd)=0.8 fall=1 from=$&t6
let hold_down = 1e99
if tc < 1e98
  if td < 1e98
    meas tran hold_down max share from=$&tc to=$&td
  end
end

* assertion on the falling ramp, against the comparator's own trip
let tassert = 1e99
let ttrip = 1e99
meas tran tassert when gap=0 fall=1 from=$&t6
meas tran ttrip when input=0 fall=1 from=$&t6
if tassert < 1e98
  meas tran vassert find v(vdd) at=$&tassert
  echo "vassert_v = $&vassert"
end
if ttrip < 1e98
  meas tran vtrip find v(vdd) at=$&ttrip
  echo "vtrip_v = $&vtrip"
  if tassert < 1e98
    let assert_delay_us = (tassert - ttrip)*1e6
    echo "assert_delay_us = $&assert_delay_us"
  end
  let boost = abs(i(vboost_probe))*1e9
  meas tran boost_trip find boost at=$&ttrip
  echo "iboost_na = $&boost_trip"
end

if hold_slow < 1e98
  if hold_up < 1e98
    if hold_down < 1e98
      let nrst_low_pct = max(hold_slow, max(hold_up, hold_down))
      echo "nrst_low_pct = $&nrst_low_pct"
    end
  end
end
rusage time
.endc
.end
