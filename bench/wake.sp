tispor wake-up
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* power-up in power-down, wake at 200 us, a 100 us power-down at 400 us, pd pulses of
* 1, 3 and 10 us after ready, and pulses of 1, 3 and 10 us 20 us into a wake-up
Vsup sup 0 pwl(0 0 100u {vdd})
Rsup sup vdd 10
Vpd pd_src 0 pwl(0 0 100u {vdd} 200u {vdd} 200.001u 0
+ 400u 0 400.001u {vdd} 500u {vdd} 500.001u 0
+ 520u 0 520.001u {vdd} 521u {vdd} 521.001u 0
+ 700u 0 700.001u {vdd} 701u {vdd} 701.001u 0
+ 850u 0 850.001u {vdd} 853u {vdd} 853.001u 0
+ 1000u 0 1000.001u {vdd} 1010u {vdd} 1010.001u 0
+ 1150u 0 1150.001u {vdd} 1151u {vdd} 1151.001u 0
+ 1171u 0 1171.001u {vdd} 1174u {vdd} 1174.001u 0
+ 1300u 0 1300.001u {vdd} 1301u {vdd} 1301.001u 0
+ 1321u 0 1321.001u {vdd} 1331u {vdd} 1331.001u 0)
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
save v(vdd) v(bod) v(ready) v(xdut.vbn)
tran 0.1u 1650u 0 2u
let vhalf = 0.5*v(vdd)
let share = 100*v(bod)/max(v(vdd), 0.1)

* every last pd fall, each followed by ready before the next pulse
compose wake values 200.001u 521.001u 701.001u 853.001u 1010.001u 1174.001u 1331.001u
let k = 0
while k < length(wake)
  let tpd = wake[k]
  let tready = 1e99
  meas tran tready when v(ready)=vhalf rise=1 from=$&tpd
  if tready < 1e98
    let ready_us = (tready - tpd)*1e6
    echo "ready_us = $&ready_us"
    let tend = tready + 20u
    let bod_peak = 1e99
    meas tran bod_peak max share from=$&tpd to=$&tend
    if bod_peak < 1e98
      echo "bod_peak_pct = $&bod_peak"
    end
  end
  let k = k + 1
end

* bod across every pulse, those inside a wake-up too
let bod_all = 1e99
meas tran bod_all max share from=200u to=1650u
if bod_all < 1e98
  echo "bod_peak_pct = $&bod_all"
end

* reference ripple, last 50 us, 270 us after the last pd fall
let vbn_pp = 1e99
meas tran vbn_pp pp v(xdut.vbn) from=1600u to=1650u
if vbn_pp < 1e98
  let vbn_ripple_mv = vbn_pp*1e3
  echo "vbn_ripple_mv = $&vbn_ripple_mv"
end
rusage time
.endc
.end
