tispor fast fall
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* power-up, then vdd to 0 in 10 us, as on the ramp bench's fast fall
* The run ends once VDD is under 0.95 V, below every assertion that the row accepts.
.param tfall=10u
.param t1=100u t2=400u t3={t2+tfall}
.param tgrid={t2+tfall*(vdd-1.65)/vdd}
.csparam t2={t2}
.csparam tstop={t2+tfall*(vdd-0.95)/vdd}
Vsup sup 0 pwl(0 0 {t1} {vdd} {t2} {vdd} {t3} 0 {t3+2u} 0)
Rsup sup vdd 10
Vpd pd_src 0 0
Rpd pd_src pd 1k

* 10 ns grid from VDD = 1.65 V
* Every corner of this repeated waveform is a breakpoint, so the solver takes a point at least
* every 5 ns and the crossings are read without long interpolation.
Vgrid grid 0 pwl(0 0 5n 1m 10n 0) td={tgrid} r=0
Rgrid grid 0 1g

Xdut vdd 0 pd nrst bod ready tispor

Eload vload 0 vdd 0 1
Cl_nrst nrst 0 50f
Cl_bod bod 0 50f
Cl_ready ready 0 50f
Xl_nrst nrst 0 0 vload vload nrst_load sky130_fd_sc_hd__inv_1
Xl_bod bod 0 0 vload vload bod_load sky130_fd_sc_hd__inv_1
Xl_ready ready 0 0 vload vload ready_load sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(nrst) v(bod) v(ready) v(xdut.vsense) v(xdut.vref) v(xdut.cmp)
tran 10n $&tstop 0 2u
let vhalf = 0.5*v(vdd)
let gap = v(nrst) - vhalf
let input = v(xdut.vsense) - v(xdut.vref)

* ready and nrst high before the fall
let tready = 1e99
meas tran tready when v(ready)=vhalf rise=1
let tpre = $&t2 - 1u
meas tran nrst_pre find gap at=$&tpre

* assertion, and the comparator's own trip
let tassert = 1e99
let ttrip = 1e99
meas tran tassert when gap=0 fall=1 from=$&t2
meas tran ttrip when input=0 fall=1 from=$&t2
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
end
rusage time
.endc
.end
