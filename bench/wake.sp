tispor wake-up
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* power-up in power-down, wake at 200 us, a 100 us power-down at 400 us, and a 1 us pulse
* 20 us into that wake-up
* The pulses after ready and the longer ones inside a wake-up run in wake_pulses.sp and
* wake_restart.sp. Each wake-up costs about 5,000 time steps, so one deck with all of them took
* over 2 minutes of one core.
Vsup sup 0 pwl(0 0 100u {vdd})
Rsup sup vdd 10
Vpd pd_src 0 pwl(0 0 100u {vdd} 200u {vdd} 200.001u 0
+ 400u 0 400.001u {vdd} 500u {vdd} 500.001u 0
+ 520u 0 520.001u {vdd} 521u {vdd} 521.001u 0)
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
tran 0.1u 841u 0 2u
let vhalf = 0.5*v(vdd)
let share = 100*v(bod)/max(v(vdd), 0.1)

* every last pd fall, each followed by ready before the next pulse
compose wake values 200.001u 521.001u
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

* bod across every pulse, the one inside a wake-up too
let bod_all = 1e99
meas tran bod_all max share from=200u to=841u
if bod_all < 1e98
  echo "bod_peak_pct = $&bod_all"
end

* reference ripple, last 50 us, 270 us after the last pd fall
let vbn_pp = 1e99
meas tran vbn_pp pp v(xdut.vbn) from=791u to=841u
if vbn_pp < 1e98
  let vbn_ripple_mv = vbn_pp*1e3
  echo "vbn_ripple_mv = $&vbn_ripple_mv"
end
rusage time
.endc
.end
