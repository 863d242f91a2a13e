tispor_sense block bench: tap ratio once the divider runs
.include spice/tispor_sense.spice

* RUN is driven here in place of the bias block, high once VDD has settled
Vsup vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
Vrun run 0 pwl(0 0 50u 0 51u {vdd})

Xdut vdd 0 pd run vsense tispor_sense

.control
save v(vsense) v(vdd)
tran 10u 20m 0 20u
* settled: the last 5 ms move VSENSE by less than this
meas tran vsense_early find v(vsense) at=15m
meas tran vsense_v find v(vsense) at=20m
meas tran vdd_v find v(vdd) at=20m
let vsense_drift_mv = 1000 * abs(vsense_v - vsense_early)
print vsense_drift_mv
let tap_ratio = vsense_v / vdd_v
print tap_ratio
rusage time
.endc
.end
