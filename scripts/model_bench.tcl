#!/usr/bin/env tclsh
# run by signoff as the command of bench model, from the project's root

source [file join [file dirname [info script]] model_fit.tcl]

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

proc figure {text name} {
    if {[catch {model_fit::figure $text $name} value]} { fail $value }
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
# The comparator and threshold reference hang on VBP as in the macro. The sense, connected
# with RUN, gives the tap at 490 us, which its capacitors still set, and so the trip to a few
# tens of millivolts.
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
Xsense vdd 0 pd run vsense tispor_sense
Cw_vbp vbp 0 30f
Cw_vbn vbn 0 10f
.control
save v(vdd) v(run) v(tdone) v(clrb) v(vref) v(vsense)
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
meas tran vref_rough find v(vref) at=490u
meas tran vsense_rough find v(vsense) at=490u
meas tran vdd_rough find v(vdd) at=490u
let level_v = vref_rough*vdd_rough/vsense_rough
echo \"level_v = \$&level_v\"
rusage time
.endc
.end
"]
set coarse [figure $text coarse_v]
set start [figure $text start_s]
set ready [figure $text ready_s]
set run_min [figure $text run_min_v]
set level [format %.4f [expr {max([figure $text level_v], $run_min + 0.15)}]]

# threshold reference and sense stack near the trip
# The stack's own currents set the tap only after tens of milliseconds at 0 C, so the supply
# holds at the expected trip for 300 ms. No latch is simulated here, so the steps may grow to
# 100 us as on the thresholds bench.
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
rusage time
.endc
.end
"]
    if {[figure $text run_v] < 0.5 * $level} { fail "the reference stopped in $name.sp" }
    return [list [figure $text vref_v] [figure $text tap_ratio]]
}
lassign [settle settle $level] vref tap
set trip [expr {$vref / $tap}]

# comparator with its real bias and the output block's gain stage
# INP falls through VREF at 1 mV/ms and returns. The comparator is fitted at the trip's supply,
# or at the corner's where the trip lies under the 1.20 V of the specification's window (a tap
# fault), because the gain stage does not switch at 1 V.
set supply [format %.4f [expr {$trip >= 1.2 ? $trip : $vdd}]]
set top [expr {$vref + 0.04}]
set low [expr {$vref - 0.015}]
set text [simulate comparator "model fit: comparator trip and hysteresis" "
Vsup vdd 0 pwl(0 0 100u $supply)
Vpd pd 0 0
Xbias vdd 0 pd vbp vbn run tispor_bias
Xvref vdd 0 vbp vref tispor_vref
Vinp inp 0 pwl(0 $top 2m $top 27m $low 82m $top)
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
tran 1u 85m 0 20u
let gap = v(gain) - 0.5*v(vdd)
let input = v(inp) - v(vref)
meas tran t_fall when gap=0 rise=1 from=2m
meas tran offset_fall find input at=\$&t_fall
meas tran t_rise when gap=0 fall=1 from=27m
meas tran offset_rise find input at=\$&t_rise
let hyst_in = offset_rise - offset_fall
echo \"offset_fall = \$&offset_fall\"
echo \"hyst_in = \$&hyst_in\"
rusage time
.endc
.end
"]
set offset [figure $text offset_fall]
set hyst_in [figure $text hyst_in]

# model parameters fitted from the blocks
# The comparator's trip is referred to VDD through the tap, so the model's falling threshold
# is (VREF + offset) / tap.
set vfall_fit [expr {($vref + $offset) / $tap}]
set parameters [dict create \
    TAP_RATIO $tap \
    VREF_V [expr {$vref + $offset}] \
    HYST_V [expr {$hyst_in / $tap}] \
    COARSE_V $coarse \
    RUN_MIN_V $run_min \
    START_S $start \
    READY_S $ready]

# whole macro on the 10 us fall and the slow fall after one power-up
# The 10 us fall is that of bench/fall.sp: 0 to VDD in 100 us, held to 400 us, then VDD falls
# towards 0 V at VDD per 10 us with a time point every 5 ns. It stops at the floor, 0.2 V under
# the expected trip or 150 mV under the coarse level if that is higher (a tap fault), where nRST
# has asserted, so nothing after the floor reaches the reading. VDD returns in 20 us, holds
# 50 us, and the thresholds bench's slow pass follows: 1 V/ms to 80 mV above the model's
# threshold, then 1 mV/ms to 40 mV under it. While READY is high the latches are open and
# steps of 100 us are safe, as on the thresholds bench, so the source grid keeps the steps
# within 2 us only through each wake-up: the power-up, and a return from under the coarse or
# run level, which then holds 300 us.
set fast_rate [expr {$vdd / 10e-6}]
set floor [expr {max($level - 0.2, $coarse - 0.15)}]
set slow_top [expr {min($vfall_fit + 0.08, $vdd)}]
set slow_bottom [expr {$vfall_fit - 0.04}]

set supply {0 0}
set now 0.0
set windows [list [list 0 [expr {100e-6 + $start + $ready + 50e-6}] 2e-6]]
proc corner {span level} {
    global supply now
    set now [expr {$now + $span}]
    lappend supply [format %.9g $now] [format %.6f $level]
}

corner 100e-6 $vdd
corner 300e-6 $vdd
set fast_from $now
corner [expr {($vdd - $floor) / $fast_rate}] $floor
set fast_to $now
lappend windows [list $fast_from $fast_to 5e-9]
corner 10e-6 $floor
corner 20e-6 $vdd
if {$floor < max($coarse, $run_min) + 0.02} {
    corner 300e-6 $vdd
    lappend windows [list $fast_to $now 2e-6]
} else {
    corner 50e-6 $vdd
}

set slow_from $now
corner [expr {($vdd - $slow_top) / 1e3}] $slow_top
corner [expr {($slow_top - $slow_bottom) / 1.0}] $slow_bottom
set slow_to $now

if {[catch {model_fit::grid $windows} grid]} { fail "grid: $grid" }

set measures ""
foreach {name from} [list fast $fast_from slow $slow_from] {
    append measures "
meas tran ready_$name find v(ready) at=$from
meas tran nrst_$name find v(nrst) at=$from
echo \"ready_before_${name}_v = \$&ready_$name\"
echo \"nrst_before_${name}_v = \$&nrst_$name\"
let t_$name = 1e99
meas tran t_$name when gap=0 fall=1 from=$from
if t_$name < 1e98
  meas tran vassert_$name find v(vdd) at=\$&t_$name
  echo \"t_assert_${name}_s = \$&t_$name\"
  echo \"vassert_${name}_v = \$&vassert_$name\"
end"
}
set text [simulate macro "model fit: whole macro on the 10 us fall and the slow fall" "
Vsup sup 0 pwl($supply)
Rsup sup vdd 10
Vpd pd_src 0 0
Rpd pd_src pd 1k
Xdut vdd 0 pd nrst bod ready tispor
$loads
[model_fit::pwl Vgrid grid 0 $grid]
Rgrid grid 0 1g
.control
save v(vdd) v(nrst) v(ready)
tran 10n $slow_to 0 100u
let gap = v(nrst) - 0.5*v(vdd)
$measures
rusage time
.endc
.end
"]

# each fall begins with READY and nRST high and asserts before it ends
foreach {name from to} [list fast $fast_from $fast_to slow $slow_from $slow_to] {
    if {[figure $text ready_before_${name}_v] < 0.9 * $vdd || [figure $text nrst_before_${name}_v] < 0.9 * $vdd} {
        fail "macro.sp: READY and nRST were not both high when the $name fall began"
    }
    if {![regexp -line "^t_assert_${name}_s\\s*=" $text] || [figure $text t_assert_${name}_s] > $to} {
        fail "macro.sp: nRST did not fall on the $name fall before VDD stopped"
    }
}
set vassert [figure $text vassert_fast_v]
set vfall [figure $text vassert_slow_v]

# RESPONSE_S from the 10 us fall
# The macro's loss under its own slow-fall threshold on the fall gives the model's delay, so
# the model's threshold error shows on the fast fall as it does on the slow one.
if {[catch {model_fit::fall_response $vfall $vassert $fast_rate} response]} { fail $response }
if {[dict get $response early] ne ""} {
    puts stderr [format "model bench: the macro asserts %.2f mV above its slow-fall threshold on the 10 us fall, RESPONSE_S taken as 0" \
        [expr {-1000.0 * [dict get $response early]}]]
}
dict set parameters RESPONSE_S [dict get $response RESPONSE_S]
dict for {name value} $parameters {
    if {![string is double -strict $value]} { fail "parameter $name has no value" }
    puts [format "%s = %.6g" [string tolower $name] $value]
}

# the model on the same 10 us fall and on the thresholds bench's slow fall
set vvp [file join $dir fall.vvp]
set overrides {}
dict for {name value} $parameters { lappend overrides -Ptb_fall.$name=$value }
lappend overrides -Ptb_fall.VDD_START=$vdd -Ptb_fall.FALL_S=10e-6
if {[catch {exec iverilog -g2012 -I$root/model -o $vvp {*}$overrides \
        $root/model/tispor.sv $root/model/tb_fall.sv 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp} text]} { fail "vvp: $text" }
set vassert_model [figure $text vassert_model_v]
set vfall_model [figure $text vfall_model_v]

puts "vassert_model_v = $vassert_model"
puts "vassert_macro_v = $vassert"
set error [expr {1000.0 * ($vassert_model - $vassert)}]
puts [format "vassert_offset_mv = %.3f" $error]
puts [format "vassert_error_mv = %.3f" [expr {abs($error)}]]

puts "vfall_model_v = $vfall_model"
puts "vfall_macro_v = $vfall"
set error [expr {1000.0 * ($vfall_model - $vfall)}]
puts [format "vfall_offset_mv = %.3f" $error]
puts [format "vfall_error_mv = %.3f" [expr {abs($error)}]]
