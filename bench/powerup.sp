tispor power-up, droop and brown-out
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 0 to vdd in 100 us, droop to 1.55 v, brown-out to 1.25 v, recovery
Vsup sup 0 pwl(0 0 100u {vdd} 400u {vdd} 420u 1.55 520u 1.55 540u {vdd} 700u {vdd} 720u 1.25 900u 1.25 920u {vdd} 1200u {vdd})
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

.control
save v(vdd) v(nrst) v(bod) v(ready)
tran 0.1u 1200u 0 2u
let vhalf = 0.5*v(vdd)
let gap_nrst = v(nrst) - vhalf
let gap_bod = v(bod) - vhalf
let gap_ready = v(ready) - vhalf

* every crossing of half vdd, in time order per output
foreach name nrst bod ready
  let k = 1
  let more = 1
  while more > 0
    let t = 1e99
    meas tran t when gap_$name=0 cross=$&k
    if t < 1e98
      meas tran level find v(vdd) at=$&t
      let t_us = t*1e6
      let t_after = t + 20n
      meas tran after find gap_$name at=$&t_after
      if level > 0.2
        if after > 0
          echo "event: $name rises at $&t_us us, vdd $&level v"
        else
          echo "event: $name falls at $&t_us us, vdd $&level v"
        end
      end
      let k = k + 1
    else
      let more = 0
    end
  end
end
rusage time
.endc
.end
