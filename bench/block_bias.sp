tispor_bias block bench: reference current from a copy of the mirror unit
.include spice/tispor_bias.spice

Vsup vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0

Xdut vdd 0 pd vbp vbn run tispor_bias

* one more mirror unit from VBP, its drain held at 0.5 V
Xcopy out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Vout out 0 0.5

.control
save v(vbp) v(vbn) v(run) i(vout)
tran 0.1u 300u 0 2u
meas tran iref_early find i(vout) at=250u
meas tran iref find i(vout) at=300u
let iref_na = 1e9 * iref
print iref_na
* change over the last 50 us, which shows that the loop has settled
let iref_drift_pct = 100 * abs(iref - iref_early) / iref
print iref_drift_pct
meas tran run_v find v(run) at=300u
meas tran vbp_v find v(vbp) at=300u
meas tran vbn_v find v(vbn) at=300u
rusage time
.endc
.end
