tispor 10 ms power-up ramp and slow droop through both thresholds at tt
* run from the project root: ngspice -b records/ramp_droop.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tispor_bias.spice
.include spice/tispor_sense.spice
.include spice/tispor_vref.spice
.include spice/tispor_comp.spice
.include spice/tispor_coarse.spice
.include spice/tispor_timer.spice
.include spice/tispor_output.spice
.include spice/tispor.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 27

* 0 to 1.8 v in 10 ms, hold, 1.8 to 1.15 v in 50 ms and back in 50 ms, hold
Vsup sup 0 pwl(0 0 10m 1.8 12m 1.8 62m 1.15 112m 1.8 114m 1.8)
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
set num_threads=1
save v(vdd) v(nrst) v(bod) v(ready)
tran 1u 114m 0 2u
let vhalf = 0.5*v(vdd)
let gap_nrst = v(nrst) - vhalf
let gap_bod = v(bod) - vhalf
let gap_ready = v(ready) - vhalf

* every crossing of half vdd above 0.2 v, in time order per output
foreach name nrst bod ready
  let k = 1
  let more = 1
  while more > 0
    let t = 1e99
    meas tran t when gap_$name=0 cross=$&k
    if t < 1e98
      meas tran level find v(vdd) at=$&t
      let t_ms = t*1e3
      let t_after = t + 20n
      meas tran after find gap_$name at=$&t_after
      if level > 0.2
        if after > 0
          echo "event: $name rises at $&t_ms ms, vdd $&level v"
        else
          echo "event: $name falls at $&t_ms ms, vdd $&level v"
        end
      end
      let k = k + 1
    else
      let more = 0
    end
  end
end
meas tran nrst_end find v(nrst) at=113.9m
meas tran bod_end find v(bod) at=113.9m
meas tran ready_end find v(ready) at=113.9m
echo "end: nrst $&nrst_end v, bod $&bod_end v, ready $&ready_end v"
rusage time
.endc
.end
