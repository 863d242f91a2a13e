tispor_comp block bench: systematic input offset as INP falls slowly through INN
.include spice/tispor_comp.spice

* The bias block is replaced by its mirror diode fed with the reference's design current,
* 10 nA at 27 C and proportional to absolute temperature, so the row judges this block alone.
Vsup vdd 0 pwl(0 0 10u {vdd})
Bbias vbp 0 i = 10n * (temper + 273.15) / 300.15
Xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* INP starts 40 mV above INN, where the decision is good whatever its start, then falls from
* 15 mV above INN to 15 mV below at 0.1 mV/ms and rises back to 40 mV above at the same rate,
* with PD low. A fifth of this rate moved the falling
* trip by 0.02 mV at tt on the extracted netlist.
Vinn inn 0 0.46
Vinp inp 0 pwl(0 0.5 1m 0.5 2m 0.475 302m 0.445 852m 0.5)
Vpd pd 0 0

* HYST follows the decision through two inverters, as the output block's Schmitt trigger
* gives it, low while good
Xhyst_inv_p hyst_b gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhyst_inv_n hyst_b gain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhyst_buf_p hyst hyst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhyst_buf_n hyst hyst_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xdut vdd 0 pd vbp boost inp inn hyst out tispor_comp

* The output block's gain stage, copied from spice/tispor_output.spice, loads OUT and sets
* the level at which the decision turns. With the load mirror's drains unequal OUT moves
* about 0.1 V a millivolt near its trip, so the level matters more than the lag.
Xgain_top gain out gain_stack 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_middle gain_stack out gain_stack2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_lower gain_stack2 out gain_stack3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_bottom gain_stack3 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsource_a source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsource_b source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode gain 0 source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_boost_a gain boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgain_boost_b gain boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(inp) v(inn) v(out) v(gain) v(hyst) v(xdut.tail) v(xdut.diode) v(vbp)
* step budget
* A comparator whose hysteresis acts the wrong way sits in a limit cycle at its trip and
* would step for hours, so the run stops after 50,000 points, about three times what a
* working comparator takes. A run cut short prints no figure.
stop after 50000
tran 10u 852m 0 50u
let points = length(time)
let tend = time[points - 1]
if tend < 0.85
  echo "the step budget ran out at $&tend s"
  rusage time
  quit
end

* trip where the gain stage's output rises through half of VDD
let gap = v(gain) - 0.5 * v(vdd)
let ttrip = 1e99
meas tran ttrip when gap=0 rise=1 from=2m
if ttrip > 1e98
  echo "the gain stage did not switch"
  rusage time
  quit
end
meas tran inp_trip find v(inp) at=$&ttrip
meas tran inn_trip find v(inn) at=$&ttrip
let falling_offset_mv = 1000 * (inp_trip - inn_trip)
print falling_offset_mv

* rising trip, where the gain stage's output falls through half of VDD again
let trise = 1e99
meas tran trise when gap=0 fall=1 from=302m
if trise > 1e98
  echo "the gain stage did not switch back"
  rusage time
  quit
end
meas tran inp_rise find v(inp) at=$&trise
let hyst_mv = 1000 * (inp_rise - inp_trip)
print hyst_mv

* operating point at the trip
meas tran out_trip find v(out) at=$&ttrip
meas tran diode_trip find v(xdut.diode) at=$&ttrip
meas tran tail_trip find v(xdut.tail) at=$&ttrip
let vsd = v(vdd) - v(xdut.tail)
meas tran tail_vsd find vsd at=$&ttrip
meas tran out_good find v(out) at=2m
meas tran vbp_v find v(vbp) at=2m

* the same offset read where OUT itself crosses half of VDD
let half = v(out) - 0.5 * v(vdd)
let thalf = 1e99
meas tran thalf when half=0 fall=1 from=2m
if thalf < 1e98
  meas tran inp_half find v(inp) at=$&thalf
  let offset_half_vdd_mv = 1000 * (inp_half - inn_trip)
  print offset_half_vdd_mv
end
rusage time
.endc
.end
