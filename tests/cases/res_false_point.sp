current reference started with its resistor top far above VDD
* run from the project root: ngspice -b tests/cases/res_false_point.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include spice/tispor_bias.spice
.temp 0
.options gmin=1e-15 method=gear trtol=1
.param start=1000

Vdd vdd 0 1.71
Vpd pd 0 0
Xbias vdd 0 pd vbp vbn run tispor_bias
Cvbp vbp 0 30f
Cvbn vbn 0 10f

* from 10 v an unbounded chain returns too, from 1000 v it ran away to 6.5 MV with vbn 0.4 v above VDD
.ic v(xbias.pair_source)={start}

.control
set num_threads=1
save v(xbias.pair_source) v(vbn) v(vbp) v(run) i(Vdd)
tran 10n 200u 0 0.5u uic
meas tran top_end find v(xbias.pair_source) at=200u
meas tran vbn_end find v(vbn) at=200u
meas tran run_end find v(run) at=200u
meas tran idd_end avg i(Vdd) from=150u to=200u
.endc
.end
