run detector trips against the running unit current
* run from the project root: ngspice -b tests/cases/run_detector_trip.sp
* One reference runs free and sets the unit current. A second copy has VBN forced by a slow
* triangle, and its run detector is read where sense crosses half VDD. Both trips are printed
* as a share of the free reference's unit current, each read from an nmos unit into 0.5 V.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/tispor_bias.spice
.options gmin=1e-15 method=gear trtol=1 reltol=1e-4 chgtol=1e-17
.temp 27

Vdd vdd 0 pwl(0 0 100u 1.8)
Vpd pd 0 0
Vvbn vbn_forced 0 pwl(0 0.30 4m 0.45 8m 0.30)

Xfree vdd 0 pd vbp_free vbn_free run_free tispor_bias
Xforced vdd 0 pd vbp_forced vbn_forced run_forced tispor_bias

Vfree_d free_d 0 0.5
Xunit_free free_d vbn_free 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vforced_d forced_d 0 0.5
Xunit_forced forced_d vbn_forced 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
tran 1u 8m 0 2u
let i_free = -i(vfree_d)
let i_forced = -i(vforced_d)
meas tran i_running find i_free at=7.9m
meas tran t_rise when v(xforced.sense)=0.9 rise=1
meas tran t_fall when v(xforced.sense)=0.9 fall=1
meas tran i_rise find i_forced at=t_rise
meas tran i_fall find i_forced at=t_fall
let rise_share = i_rise/i_running
let fall_share = i_fall/i_running
echo "rise_share = $&rise_share"
echo "fall_share = $&fall_share"
.endc
.end
