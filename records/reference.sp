tispor reference current and VREF after a power-up at tt
* run from the project root: ngspice -b records/reference.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tispor_bias.spice
.include spice/tispor_vref.spice
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 27

* the reference has a zero-current state, so it is powered up rather than solved by .op
Vsup sup 0 pwl(0 0 100u 1.8)
Rsup sup vdd 10
Vpd pd 0 0

Xbias vdd 0 pd vbp vbn run tispor_bias
Xvref vdd 0 vbp vref tispor_vref
Cw_vbp vbp 0 30f
Cw_vbn vbn 0 10f

* one more mirror unit from VBP, its drain held at 0.5 V
Xcopy out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Vout out 0 0.5

.control
set num_threads=1
save v(vdd) v(vref) v(run) i(vout)
tran 1u 2m 0 2u
meas tran iref_early find i(vout) at=1.8m
meas tran iref find i(vout) at=2m
meas tran vref_early find v(vref) at=1.8m
meas tran vref_v find v(vref) at=2m
meas tran run_v find v(run) at=2m
let iref_na = 1e9 * iref
let iref_drift_pct = 100 * abs(iref - iref_early) / iref
let vref_drift_mv = 1000 * abs(vref_v - vref_early)
echo "iref_na = $&iref_na"
echo "vref_v = $&vref_v"
echo "run_v = $&run_v"
echo "iref_drift_pct = $&iref_drift_pct"
echo "vref_drift_mv = $&vref_drift_mv"
rusage time
.endc
.end
