#!/usr/bin/env tclsh
# run by signoff as the command of bench model, from the project's root

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set pdk $::env(PDK_ROOT)

# the simulator setup that signoff gives its own decks
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init

# one deck: the corner's header, the configured netlists, the macro's top level and a body
proc simulate {name title body} {
    global dir root pdk
    set path [file join $dir $name.sp]
    set deck [open $path w]
    puts $deck $title
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/spice/tispor.spice"
    puts $deck ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $deck $body
    close $deck
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        fail "ngspice failed on $name.sp: $message"
    }
    set log [open [file join $dir $name.log]]
    set text [read $log]
    close $log
    if {[regexp -line {^(Error|.*[Ee]rror:).*$} $text line]} { fail "$name.sp: $line" }
    return $text
}

# a figure printed as "name = number", which must be there
proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name"
    }
    return $value
}

set loads {
Eload vload 0 vdd 0 1
Cl_nrst nrst 0 50f
Cl_bod bod 0 50f
Cl_ready ready 0 50f
Xl_nrst nrst 0 0 vload vload nrst_load sky130_fd_sc_hd__inv_1
Xl_bod bod 0 0 vload vload bod_load sky130_fd_sc_hd__inv_1
Xl_ready ready 0 0 vload vload ready_load sky130_fd_sc_hd__inv_1
}

# reference, timer and coarse reset
# Power-up with PD high, PD falls at 200 us, then a 2 ms droop to 0.5 V stops the reference.
# The comparator and threshold reference hang on VBP as in the macro.
set text [simulate reference "model fit: reference start, timer, coarse level" "
Vsup sup 0 pwl(0 0 100u {vdd} 500u {vdd} 2500u 0.5)
Rsup sup vdd 10
Vgate gate 0 pwl(0 1 200u 1 200.001u 0)
Bpd pd_src 0 v = v(gate)*v(vdd)
Rpd pd_src pd 1k
Xbias vdd 0 pd vbp vbn run tispor_bias
Xvref vdd 0 vbp vref tispor_vref
Xcomp vdd 0 pd vbp boost vref vref 0 cmp tispor_comp
Xcoarse vdd 0 clrb tispor_coarse
Xtimer vdd 0 pd vbp vbn clrb run tdone tispor_timer
Cw_vbp vbp 0 30f
Cw_vbn vbn 0 10f
.control
save v(vdd) v(run) v(tdone) v(clrb) v(vref)
tran 0.1u 2500u 0 2u
let half = 0.5*v(vdd)
meas tran t_low when v(vdd)=0.4 rise=1
meas tran t_clear when v(clrb)=half rise=last from=\$&t_low to=100u
meas tran coarse_v find v(vdd) at=\$&t_clear
meas tran t_run when v(run)=half rise=1 from=200u
meas tran t_done when v(tdone)=half rise=1 from=200u
meas tran t_stop when v(run)=half fall=1 from=500u
meas tran run_min_v find v(vdd) at=\$&t_stop
let start_s = t_run - 200u
let ready_s = t_done - t_run
echo \"coarse_v = \$&coarse_v\"
echo \"start_s = \$&start_s\"
echo \"ready_s = \$&ready_s\"
echo \"run_min_v = \$&run_min_v\"
.endc
.end
"]
set coarse [figure $text coarse_v]
set start [figure $text start_s]
set ready [figure $text ready_s]
set run_min [figure $text run_min_v]

# threshold reference and sense stack near the trip
# The stack's own currents set the tap only after tens of milliseconds at 0 C, so the supply
# holds at the expected trip for 300 ms. A first pass at the corner's supply finds that trip.
# No latch is simulated here, so the steps may grow to 100 us as on the thresholds bench.
proc settle {name level} {
    set text [simulate $name "model fit: VREF and tap at $level V" "
Vsup sup 0 pwl(0 0 100u $level)
Rsup sup vdd 10
Vpd pd 0 0
Xbias vdd 0 pd vbp vbn run tispor_bias
Xvref vdd 0 vbp vref tispor_vref
Xsense vdd 0 pd run vsense tispor_sense
Xcomp vdd 0 pd vbp boost vsense vref 0 cmp tispor_comp
Cw_vbp vbp 0 30f
.control
save v(vdd) v(vref) v(vsense) v(run)
tran 10u 300m 0 100u
meas tran run_v find v(run) at=299m
echo \"run_v = \$&run_v\"
meas tran vref_v find v(vref) at=299m
meas tran vsense_v find v(vsense) at=299m
meas tran vdd_v find v(vdd) at=299m
let tap_ratio = vsense_v/vdd_v
echo \"vref_v = \$&vref_v\"
echo \"tap_ratio = \$&tap_ratio\"
.endc
.end
"]
    if {[figure $text run_v] < 0.5 * $level} { fail "the reference stopped in $name.sp" }
    return [list [figure $text vref_v] [figure $text tap_ratio]]
}
lassign [settle settle_first $vdd] vref tap
set level [format %.4f [expr {max($vref / $tap, $run_min + 0.15)}]]
lassign [settle settle_trip $level] vref tap

# comparator with its real bias and the output block's gain stage
# INP falls through VREF at 1 mV/ms and returns, then falls at the rate that a 10 us supply
# fall gives VSENSE, for the response time. The comparator is fitted at the trip's supply, or
# at the corner's where the trip lies under the 1.20 V of the specification's window (a tap
# fault), because the gain stage does not switch at 1 V.
set slope [expr {$tap * $vdd / 10e-6}]
set supply [expr {$level >= 1.2 ? $level : $vdd}]
set top [expr {$vref + 0.04}]
set low [expr {$vref - 0.015}]
set fast_end [expr {100e-3 + 0.14 / $slope}]
set stop [expr {$fast_end + 20e-6}]
set text [simulate comparator "model fit: comparator trip, hysteresis and response" "
Vsup vdd 0 pwl(0 0 100u $supply)
Vpd pd 0 0
Xbias vdd 0 pd vbp vbn run tispor_bias
Xvref vdd 0 vbp vref tispor_vref
Vinp inp 0 pwl(0 $top 2m $top 27m $low 82m $top 100m $top $fast_end [expr {$vref - 0.1}])
Xcomp vdd 0 pd vbp boost inp vref hyst out tispor_comp
Xgain_top gain out gain_stack 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_middle gain_stack out gain_stack2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_lower gain_stack2 out gain_stack3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_bottom gain_stack3 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsource_a source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsource_b source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode gain 0 source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgain_boost_a gain boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgain_boost_b gain boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhyst_inv_p hyst_b gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhyst_inv_n hyst_b gain 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhyst_buf_p hyst hyst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhyst_buf_n hyst hyst_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.control
save v(vdd) v(inp) v(vref) v(gain)
tran 1u $stop 0 20u
let gap = v(gain) - 0.5*v(vdd)
let input = v(inp) - v(vref)
meas tran t_fall when gap=0 rise=1 from=2m
meas tran offset_fall find input at=\$&t_fall
meas tran t_rise when gap=0 fall=1 from=27m
meas tran offset_rise find input at=\$&t_rise
meas tran t_cross when input=\$&offset_fall fall=1 from=100m
meas tran t_react when gap=0 rise=1 from=100m
let hyst_in = offset_rise - offset_fall
let response_s = t_react - t_cross
echo \"offset_fall = \$&offset_fall\"
echo \"hyst_in = \$&hyst_in\"
echo \"response_s = \$&response_s\"
.endc
.end
"]
set offset [figure $text offset_fall]
set hyst_in [figure $text hyst_in]
set response [figure $text response_s]

# model parameters at this corner
# The comparator's trip is referred to VDD through the tap, so the model's falling threshold
# is (VREF + offset) / tap.
set parameters [dict create \
    TAP_RATIO $tap \
    VREF_V [expr {$vref + $offset}] \
    HYST_V [expr {$hyst_in / $tap}] \
    RESPONSE_S $response \
    COARSE_V $coarse \
    RUN_MIN_V $run_min \
    START_S $start \
    READY_S $ready]
dict for {name value} $parameters {
    if {![string is double -strict $value]} { fail "parameter $name has no value" }
    puts [format "%s = %.6g" [string tolower $name] $value]
}

# the model on a slow fall
set vvp [file join $dir fall.vvp]
set overrides {}
dict for {name value} $parameters { lappend overrides -Ptb_fall.$name=$value }
lappend overrides -Ptb_fall.VDD_START=$vdd
if {[catch {exec iverilog -g2012 -I$root/model -o $vvp {*}$overrides \
        $root/model/tispor.sv $root/model/tb_fall.sv 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp} text]} { fail "vvp: $text" }
set vfall_model [figure $text vfall_model_v]
puts "vfall_model_v = $vfall_model"

# the whole macro on the thresholds bench's slow fall
# The coarse pass turns at 0.6 V instead of 1.18 V, so a trip below the specification's window
# is still found and compared.
set bench [open [file join $root bench/thresholds.sp]]
set body [read $bench]
close $bench
regsub {^[^\n]*\n} $body {} body
regsub -all -line {^\.include .*$} $body {} body
if {![regsub {vturn=1\.18 vback=1\.181} $body {vturn=0.6 vback=0.601} body]} {
    fail "bench/thresholds.sp no longer turns at 1.18 V"
}
set text [simulate macro "model fit: whole-macro thresholds" $body]
set vfall [figure $text vfall_v]
puts "vfall_macro_v = $vfall"

set error [expr {1000.0 * ($vfall_model - $vfall)}]
puts [format "vfall_offset_mv = %.3f" $error]
puts [format "vfall_error_mv = %.3f" [expr {abs($error)}]]
