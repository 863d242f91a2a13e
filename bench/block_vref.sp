tispor_vref block bench: VREF from the reference unit current
.include spice/tispor_vref.spice

* The bias block is replaced by its mirror diode fed with the reference's design current,
* 10 nA at 27 C and proportional to absolute temperature, so the row judges this block alone.
Vsup vdd 0 pwl(0 0 10u {vdd})
Bbias vbp 0 i = 10n * (temper + 273.15) / 300.15
Xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

Xdut vdd 0 vbp vref tispor_vref

.control
save v(vref) v(vbp)
tran 0.1u 400u 0 2u
* settled: the last 50 us move VREF by less than this
meas tran vref_early find v(vref) at=350u
meas tran vref_v find v(vref) at=400u
let vref_drift_mv = 1000 * abs(vref_v - vref_early)
print vref_drift_mv
meas tran vbp_v find v(vbp) at=400u
rusage time
.endc
.end
