tispor supply current
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through 10 ohm, pd through 1 kohm with 1 ns edges
Vsup sup 0 pwl(0 0 100u {vdd})
Rsup sup vdd 10
Vpd pd_src 0 pwl(0 0 500u 0 500.001u {vdd})
Rpd pd_src pd 1k

Xdut vdd 0 pd nrst bod ready tispor

* output loads, powered apart from the macro
Eload vload 0 vdd 0 1
Cl_nrst nrst 0 50f
Cl_bod bod 0 50f
Cl_ready ready 0 50f
Xl_nrst nrst 0 0 vload vload nrst_load sky130_fd_sc_hd__inv_1
Xl_bod bod 0 0 vload vload bod_load sky130_fd_sc_hd__inv_1
Xl_ready ready 0 0 vload vload ready_load sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(ready) v(xdut.vsense) i(Vsup)
tran 0.1u 10.5m 0 2u
let vhalf = 0.5*v(vdd)

* monitoring, after ready
let ready_at = 1e99
meas tran ready_at when v(ready)=vhalf rise=1
let iactive = 1e99
if ready_at < 280u
  meas tran iactive avg i(Vsup) from=300u to=500u
end
if iactive < 1e98
  let iactive_na = -iactive*1e9
  echo "iactive_na = $&iactive_na"
  let tap = v(xdut.vsense)/v(vdd)
  meas tran tap_avg avg tap from=300u to=500u
  echo "tap_ratio = $&tap_avg"
end

* power-down, last millisecond of 10 ms
let ipd = 1e99
meas tran ipd avg i(Vsup) from=9.5m to=10.5m
if ipd < 1e98
  let ipd_na = -ipd*1e9
  echo "ipd_na = $&ipd_na"
end
rusage time
.endc
.end
