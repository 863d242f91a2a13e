tispor hysteresis switch kick
.include spice/tispor_bias.spice
.include spice/tispor_vref.spice
.include spice/tispor_comp.spice
.include spice/tispor_output.spice

* The comparator's HYST input is cut from the output block and driven here, so the decision can
* be held within 0.1 mV of its trip while HYST switches. INP is VREF plus an offset from ofs.

* search: falling trip and the schmitt levels with HYST good, then the rising trip with HYST bad
.param t0=300u rate=10
.param tdn={t0+50u+8m/rate} tup={tdn+8m/rate} trise={tup+50u} tend={trise+30m/rate}
* hold: the decision 0.1 mV past each trip, then HYST switches at th1 and th2
.param th1=600u th2=1000u
.csparam t0={t0}
.csparam vsup={vdd}
.csparam tdn={tdn}
.csparam tup={tup}
.csparam trise={trise}
.csparam tend={tend}
.csparam th1={th1}
.csparam th2={th2}

Vsup sup 0 pwl(0 0 50u {vdd})
Rsup sup vdd 10
Vpd pd_src 0 0
Rpd pd_src pd 1k

Vofs ofs 0 pwl(0 20m {t0} 20m {t0+50u} 4m {tdn} -4m {tup} 4m {trise} 10m {tend} 40m)
Vhyst hyst 0 pwl(0 0 {tup} 0 {tup+1n} {vdd})
Einp inp ofs vref 0 1

Xbias vdd 0 pd vbp vbn run tispor_bias
Xvref vdd 0 vbp vref tispor_vref
Xcomp vdd 0 pd vbp boost inp vref hyst cmp tispor_comp
Xout vdd 0 pd vbp boost cmp vdd 0 hyst_out nrst bod ready tispor_output

* wire loads as in the macro
Cw_vbp vbp 0 30f
Cw_vbn vbn 0 10f
Cw_vref vref 0 5f
Cw_cmp cmp 0 5f
Cw_hyst hyst_out 0 5f
Cw_boost boost 0 10f

.control
save v(vdd) v(inp) v(vref) v(ofs) v(cmp) v(hyst) v(hyst_out) v(xcomp.tail)

* search
tran 100n $&tend 0 2u
let vhalf = 0.5*v(vdd)
let tsearch = t0 + 50u
meas tran t_bad when v(hyst_out)=vhalf rise=1 from=$&tsearch
meas tran t_good when v(hyst_out)=vhalf fall=1 from=$&tsearch
meas tran t_rise when v(hyst_out)=vhalf fall=2 from=$&tsearch
meas tran fall_trip find v(ofs) at=t_bad
meas tran rise_trip find v(ofs) at=t_rise
meas tran cmp_bad find v(cmp) at=t_bad
meas tran cmp_good find v(cmp) at=t_good
let schmitt_cmp_mv = (cmp_good - cmp_bad)*1e3
let trip_hyst_mv = (rise_trip - fall_trip)*1e3
echo "schmitt_cmp_mv = $&schmitt_cmp_mv"
echo "trip_hyst_mv = $&trip_hyst_mv"

* hold
let ofs1 = fall_trip - 0.1m
let ofs2 = rise_trip + 0.1m
let ta = t0 + 50u
let tb = th1 + 50u
let tc = th1 + 100u
let td = th2 + 1n
let te = th1 + 1n
alter @vofs[pwl] = [ 0 0.02 $&t0 0.02 $&ta $&ofs1 $&tb $&ofs1 $&tc $&ofs2 ]
alter @vhyst[pwl] = [ 0 0 $&th1 0 $&te $&vsup $&th2 $&vsup $&td 0 ]
tran 10n 1.2m 0 2u
let vhalf = 0.5*v(vdd)
let tb1 = th1 - 100n
let tb2 = th2 - 100n
let ta1 = th1 + 20u
let ta2 = th2 + 20u
let te1 = th1 + 40u
let te2 = 1.2m
meas tran ofs_fall find v(ofs) at=tb1
meas tran ofs_rise find v(ofs) at=tb2
let hold_fall_mv = (ofs_fall - tran1.fall_trip)*1e3
let hold_rise_mv = (ofs_rise - tran1.rise_trip)*1e3
echo "hold_fall_mv = $&hold_fall_mv"
echo "hold_rise_mv = $&hold_rise_mv"

* the kick towards the old state once HYST and hyst_b have switched, and what is left of the
* schmitt hysteresis; the spike during the two edges is printed apart
let tk1 = th1 + 10n
let tk2 = th2 + 10n
meas tran cmp_before1 find v(cmp) at=tb1
meas tran cmp_spike1 max v(cmp) from=$&th1 to=$&tk1
meas tran cmp_peak1 max v(cmp) from=$&tk1 to=$&ta1
meas tran cmp_before2 find v(cmp) at=tb2
meas tran cmp_spike2 min v(cmp) from=$&th2 to=$&tk2
meas tran cmp_peak2 min v(cmp) from=$&tk2 to=$&ta2
let spike_fall_mv = (cmp_spike1 - cmp_before1)*1e3
let spike_rise_mv = (cmp_before2 - cmp_spike2)*1e3
let kick_fall_mv = (cmp_peak1 - cmp_before1)*1e3
let kick_rise_mv = (cmp_before2 - cmp_peak2)*1e3
let margin_fall_mv = tran1.schmitt_cmp_mv - kick_fall_mv
let margin_rise_mv = tran1.schmitt_cmp_mv - kick_rise_mv
echo "spike_fall_mv = $&spike_fall_mv"
echo "spike_rise_mv = $&spike_rise_mv"
echo "kick_fall_mv = $&kick_fall_mv"
echo "kick_rise_mv = $&kick_rise_mv"
echo "margin_fall_mv = $&margin_fall_mv"
echo "margin_rise_mv = $&margin_rise_mv"

* edges of the schmitt output after each switch: none is the aim
let gap = v(hyst_out) - vhalf
let edges_fall = 0
let edges_rise = 0
let s1 = -1
meas tran s1 when gap=0 cross=1 from=$&th1 to=$&te1
if s1 > 0
  let edges_fall = 1
end
let s2 = -1
meas tran s2 when gap=0 cross=1 from=$&th2 to=$&te2
if s2 > 0
  let edges_rise = 1
end
echo "schmitt_edges = $&edges_fall $&edges_rise"
rusage time
.endc
.end
