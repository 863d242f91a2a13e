tispor thresholds
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* sweep, set for the coarse pass
* The coarse pass finds both thresholds at 2 V/ms between 1.18 V and 1.70 V. The slow pass
* then crosses each at 1 mV/ms, starting 100 mV above the coarse falling trip and 60 mV below
* the coarse rising trip, so the stack and not its capacitors sets the tap at each trip.
.param vstart={vdd} vturn=1.18 vback=1.181 vend=1.70 slope=2000 fast=1000
.param t1=400u t2={t1+1u+(vdd-vstart)/fast} t3={t2+(vstart-vturn)/slope}
.param t4={t3+1u+(vback-vturn)/fast} t5={t4+(vend-vback)/slope}
.csparam t2={t2}
.csparam t4={t4}
.csparam tstop={t5+20u}
Vsup sup 0 pwl(0 0 100u {vdd} {t1} {vdd} {t2} {vstart} {t3} {vturn} {t4} {vback} {t5} {vend} {t5+20u} {vend})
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

* copies of the tap's lower stack device and capacitor
* The drawn sense is simulated from its extraction, whose devices have no names to probe, so
* a buffered copy of VSENSE drives one of each and their currents stand for XM3's and XC3's.
Etap tap_copy 0 xdut.vsense 0 1
Vstack_probe tap_copy stack_source 0
Xstack_copy 0 0 stack_source stack_source sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vcap_probe tap_copy cap_top 0
Xcap_copy cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=21.85 l=21.85

.control
save v(vdd) v(nrst) v(bod) v(ready)
tran 1u $&tstop 0 2u
let gap = v(nrst) - 0.5*v(vdd)

* power-up from 0.1 v to the end of its hold, for scripts/edges.tcl
let inside = (time lt t2)*(v(vdd) ge 0.1)
set wr_vecnames
set wr_singlescale
wrdata powerup.txt v(vdd) v(nrst) v(bod) v(ready) inside

* coarse pass
let tf = 1e99
let tr = 1e99
meas tran tf when gap=0 fall=1 from=$&t2
if tf < 1e98
  let tafter = tf + 1u
  meas tran tr when gap=0 rise=1 from=$&tafter
end
if tf > 1e98
  echo "no falling trip on the coarse pass"
  rusage time
  quit
end
if tr > 1e98
  echo "no rising trip on the coarse pass"
  rusage time
  quit
end
meas tran vfall_coarse find v(vdd) at=$&tf
meas tran vrise_coarse find v(vdd) at=$&tr
echo "vfall_coarse_v = $&vfall_coarse"
echo "vrise_coarse_v = $&vrise_coarse"

* no slow pass without hysteresis
* A comparator whose release comes within 20 mV of its fall (93 to 98 mV here at every corner
* and sample) chatters through a slow sweep for minutes, so its coarse figure stands instead.
let hyst_coarse = (vrise_coarse - vfall_coarse)*1e3
if hyst_coarse < 20
  echo "hyst_mv = $&hyst_coarse"
  echo "coarse hysteresis under 20 mV, no slow pass"
  rusage time
  quit
end

* slow pass
let vstart = vfall_coarse + 0.1
let vturn = vfall_coarse - 0.02
let vback = max(vrise_coarse - 0.06, vturn + 0.001)
let vend = vrise_coarse + 0.02
alterparam vstart = $&vstart
alterparam vturn = $&vturn
alterparam vback = $&vback
alterparam vend = $&vend
alterparam slope = 1
reset
save v(vdd) v(nrst) v(bod) v(ready) v(xdut.vsense) v(xdut.vref) v(xdut.xcomp.tail) i(vstack_probe) i(vcap_probe)
tran 1u $&tstop 0 100u
let gap = v(nrst) - 0.5*v(vdd)

* slow pass for scripts/edges.tcl, every point from the end of the fast fall
let inside = time ge t2
wrdata slow.txt v(vdd) v(nrst) v(bod) v(ready) inside

* thresholds at nrst crossing half of vdd
* The rising threshold is the first release from 1 us after the falling trip, past the edge
* itself, so a release that comes back before the turn reads as negative hysteresis.
let tf = 1e99
let tr = 1e99
meas tran tf when gap=0 fall=1 from=$&t2
if tf < 1e98
  let tafter = tf + 1u
  meas tran tr when gap=0 rise=1 from=$&tafter
end
if tf < 1e98
  meas tran vfall find v(vdd) at=$&tf
  echo "vfall_v = $&vfall"
end
if tr < 1e98
  meas tran vrise find v(vdd) at=$&tr
  echo "vrise_v = $&vrise"
end
if tf < 1e98
  if tr < 1e98
    let hyst = (vrise - vfall)*1e3
    echo "hyst_mv = $&hyst"
  end
end

* comparator and tap at the falling trip
if tf < 1e98
  let vin = (v(xdut.vsense) - v(xdut.vref))*1e3
  meas tran cmp_input find vin at=$&tf
  echo "cmp_input_mv = $&cmp_input"
  let vsd = v(vdd) - v(xdut.xcomp.tail)
  meas tran tail_vsd find vsd at=$&tf
  echo "tail_vsd_v = $&tail_vsd"
  let tap = v(xdut.vsense)/v(vdd)
  meas tran ratio find tap at=$&tf
  echo "tap_ratio = $&ratio"
* taken 2 ms ahead of the trip, before the comparator's switching kicks the tap
  let istack = abs(i(vstack_probe))
  let icap = abs(i(vcap_probe))
  let tcheck = tf - 2e-3
  meas tran istack_trip find istack at=$&tcheck
  meas tran icap_trip find icap at=$&tcheck
  let cap_share = icap_trip/istack_trip
  echo "tap_cap_share = $&cap_share"
end
rusage time
.endc
.end
