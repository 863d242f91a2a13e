#!/usr/bin/env tclsh
# Records outside CI, from the project's root:
#   tclsh scripts/records.tcl model CORNER...   the model on the ramp and droop at each fitted corner
#   tclsh scripts/records.tcl macro             events of records/ramp_droop.sp at tt
#   tclsh scripts/records.tcl compare           model against schematic at tt
#   tclsh scripts/records.tcl reference         VREF and the reference current against temperature

set root [pwd]
set records [file join $root build records]
set parameter_names {TAP_RATIO VREF_V HYST_V RESPONSE_S COARSE_V RUN_MIN_V START_S READY_S}

# the droop of both stimuli starts at 12 ms
set droop_start_ms 12.0

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "no file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figure {text name source} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name in $source"
    }
    return $value
}

# model bench parameters of one corner, every one required
proc fitted {corner} {
    global records parameter_names
    set path [file join $records model $corner command.log]
    set text [slurp $path]
    # the model bench prints this last, so a shorter log is an unfinished fit
    figure $text vfall_error_mv $path
    set parameters [dict create]
    foreach name $parameter_names {
        dict set parameters $name [figure $text [string tolower $name] $path]
    }
    set header [file join $records model $corner header.spice]
    if {![regexp -line {^\.param vdd=(\S+)$} [slurp $header] -> vdd] || ![string is double -strict $vdd]} {
        fail "no supply in $header"
    }
    dict set parameters VDD_TOP $vdd
    return $parameters
}

# event lines as {key time_ms vdd_v}, the key naming output, edge and phase
proc events {text source} {
    global droop_start_ms
    set list {}
    set seen [dict create]
    foreach line [split $text \n] {
        if {![string match "event:*" $line]} continue
        if {![regexp {^event: (\S+) (rises|falls) at (\S+) ms, vdd (\S+) v$} $line -> name edge time vdd]
            || ![string is double -strict $time] || ![string is double -strict $vdd]} {
            fail "unparsed line in $source: $line"
        }
        set phase [expr {$time < $droop_start_ms ? "ramp" : "droop"}]
        set key "[string map {nrst nRST bod BOD ready READY} $name] $edge, $phase"
        dict incr seen $key
        set count [dict get $seen $key]
        if {$count > 1} { append key " ($count)" }
        lappend list [list $key $time $vdd]
    }
    if {[llength $list] == 0} { fail "no events in $source" }
    return $list
}

proc simulation_errors {text source} {
    foreach line [split $text \n] {
        # the event loop ends on the first crossing that is not there
        if {[regexp {^Error: measure\s+t\s+when\(WHEN\) : out of interval$} $line]} continue
        if {[regexp {^(Error|.*[Ee]rror:)} $line] || [string match "*doAnalyses:*" $line]
            || [string match "*Timestep too small*" $line]} {
            fail "$source: $line"
        }
    }
}

proc run_model {corners} {
    global root records parameter_names
    if {[llength $corners] == 0} { fail "no corners given" }
    set failed {}
    set table [dict create]
    set keys {}
    set fits [dict create]
    foreach corner $corners {
        set parameters [fitted $corner]
        dict set fits $corner $parameters
        set dir [file join $records model $corner]
        set overrides {}
        dict for {name value} $parameters { lappend overrides -Ptb_records.$name=$value }
        set vvp [file join $dir tb_records.vvp]
        if {[catch {exec iverilog -g2012 -Wall -I[file join $root model] -o $vvp {*}$overrides \
                [file join $root model tispor.sv] [file join $root model tb_records.sv] 2>@1} message]} {
            fail "iverilog at $corner: $message"
        }
        set status [catch {exec vvp -n $vvp 2>@1} text]
        spill [file join $dir tb_records.log] $text\n
        if {$status || ![regexp -line {^tb_records PASS} $text]} {
            lappend failed $corner
            puts "model $corner: FAIL, see build/records/model/$corner/tb_records.log"
            foreach line [split $text \n] {
                if {[regexp {^(error|FATAL)} $line]} { puts "  $line" }
            }
        }
        foreach event [events $text "model at $corner"] {
            lassign $event key time vdd
            if {$key ni $keys} { lappend keys $key }
            dict set table $key $corner [format "%.4f V at %.3f ms" $vdd $time]
        }
    }

    puts "model parameters, fitted by the model bench"
    puts ""
    puts "| parameter | [join $corners { | }] |"
    puts "|---[string repeat {|---} [llength $corners]]|"
    foreach name [concat $parameter_names VDD_TOP] {
        set row "| $name |"
        foreach corner $corners { append row " [format %.6g [dict get $fits $corner $name]] |" }
        puts $row
    }
    puts ""
    puts "model events, 10 ms ramp to the corner's VDD, then to 1.15 V and back in 50 ms each way"
    puts ""
    puts "| event | [join $corners { | }] |"
    puts "|---[string repeat {|---} [llength $corners]]|"
    foreach key $keys {
        set row "| $key |"
        foreach corner $corners {
            append row " [expr {[dict exists $table $key $corner] ? [dict get $table $key $corner] : "none"}] |"
        }
        puts $row
    }
    if {[llength $failed] > 0} { fail "model bench failed at: $failed" }
}

proc run_macro {} {
    global records
    set path [file join $records macro ramp_droop.log]
    set text [slurp $path]
    simulation_errors $text $path
    if {![regexp -line {^end: nrst (\S+) v, bod (\S+) v, ready (\S+) v$} $text -> nrst bod ready]} {
        fail "no end line in $path"
    }
    puts "schematic events at tt, records/ramp_droop.sp"
    puts ""
    puts "| event | VDD (V) | time (ms) |"
    puts "|---|---|---|"
    foreach event [lsort -real -index 1 [events $text $path]] {
        lassign $event key time vdd
        puts [format "| %s | %.4f | %.4f |" $key $vdd $time]
    }
    puts ""
    puts [format "at 113.9 ms: nRST %.3f V, BOD %.3f V, READY %.3f V" $nrst $bod $ready]
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        puts "analysis time: $seconds s"
    } else {
        fail "no analysis time in $path"
    }
}

proc run_compare {} {
    global records
    set model_log [file join $records model tt tb_records.log]
    set macro_log [file join $records macro ramp_droop.log]
    set model [dict create]
    foreach event [lsort -real -index 1 [events [slurp $model_log] $model_log]] {
        dict set model [lindex $event 0] [lrange $event 1 2]
    }
    set macro [dict create]
    foreach event [lsort -real -index 1 [events [slurp $macro_log] $macro_log]] {
        dict set macro [lindex $event 0] [lrange $event 1 2]
    }
    puts "tt, model (fitted from the extracted core) against schematic (whole macro)"
    puts ""
    puts "| event | model VDD (V) | schematic VDD (V) | difference (mV) | model time (ms) | schematic time (ms) |"
    puts "|---|---|---|---|---|---|"
    set keys [dict keys $model]
    foreach key [dict keys $macro] { if {$key ni $keys} { lappend keys $key } }
    set unmatched 0
    foreach key $keys {
        if {[dict exists $model $key] && [dict exists $macro $key]} {
            lassign [dict get $model $key] model_time model_vdd
            lassign [dict get $macro $key] macro_time macro_vdd
            puts [format "| %s | %.4f | %.4f | %.1f | %.3f | %.3f |" $key $model_vdd $macro_vdd \
                [expr {1000.0 * ($model_vdd - $macro_vdd)}] $model_time $macro_time]
        } else {
            incr unmatched
            foreach side {model macro} {
                set $side none
                if {[dict exists [set $side] $key]} {
                    lassign [dict get [set $side] $key] time vdd
                    set $side [format "%.4f V at %.3f ms" $vdd $time]
                }
            }
            puts "| $key | $model | $macro | | | |"
        }
    }
    puts ""
    puts "events in one run only: $unmatched"
}

# one reference run; scale multiplies every res_xhigh_po segment's length
proc reference_run {name temperature scale} {
    global root records
    set dir [file join $records reference]
    set deck [slurp [file join $root records reference.sp]]
    if {[regsub -line {^\.temp 27$} $deck ".temp $temperature" deck] != 1} {
        fail "no .temp line in records/reference.sp"
    }
    if {$scale != 1.0} {
        set bias [slurp [file join $root spice tispor_bias.spice]]
        set length [format %.6g [expr {90.0 * $scale}]]
        set count [regsub -all -line {(res_xhigh_po_0p35) l=90\M} $bias "\\1 l=$length" bias]
        if {$count != 20} { fail "expected 20 resistor segments in spice/tispor_bias.spice, found $count" }
        set copy [file join $dir tispor_bias_$name.spice]
        spill $copy $bias
        if {[regsub -line {^\.include spice/tispor_bias\.spice$} $deck ".include $copy" deck] != 1} {
            fail "no bias include in records/reference.sp"
        }
    }
    spill [file join $dir $name.sp] $deck
    if {[catch {exec ngspice -b [file join $dir $name.sp] > [file join $dir $name.log] 2>@1} message]} {
        fail "ngspice on $name.sp: $message"
    }
    set log [file join $dir $name.log]
    set text [slurp $log]
    simulation_errors $text $log
    set result [dict create]
    foreach figure {iref_na vref_v run_v iref_drift_pct vref_drift_mv} {
        dict set result $figure [figure $text $figure $log]
    }
    if {[dict get $result run_v] < 0.9} { fail "the reference is not running in $name.sp" }
    return $result
}

proc run_reference {} {
    global records
    set tap [figure [slurp [file join $records model tt command.log]] tap_ratio \
        build/records/model/tt/command.log]

    # body tc1 of res_xhigh_po, which ngspice drops once the body resistance is an expression
    set tc1 -2.5e-3

    set plain [dict create]
    foreach temperature {0 27 50 70} {
        dict set plain $temperature [reference_run plain_$temperature $temperature 1.0]
    }
    set scaled [dict create]
    foreach temperature {0 70} {
        set scale [expr {1.0 + $tc1 * ($temperature - 27)}]
        dict set scaled $temperature [reference_run scaled_$temperature $temperature $scale]
        dict set scaled $temperature scale $scale
    }

    puts "schematic at tt, bias and threshold reference after a 100 us power-up, read at 2 ms"
    puts "falling threshold = VREF / $tap (tap ratio of the model bench at tt)"
    puts ""
    puts "| temperature (C) | reference current (nA) | VREF (V) | falling threshold (V) | current drift 1.8 to 2 ms (%) | VREF drift (mV) |"
    puts "|---|---|---|---|---|---|"
    foreach temperature {0 27 50 70} {
        set run [dict get $plain $temperature]
        puts [format "| %d | %.3f | %.5f | %.4f | %.3f | %.3f |" $temperature [dict get $run iref_na] \
            [dict get $run vref_v] [expr {[dict get $run vref_v] / $tap}] \
            [dict get $run iref_drift_pct] [dict get $run vref_drift_mv]]
    }
    puts ""
    puts "res_xhigh_po length scaled by 1 + ($tc1)(T - 27 C), loop and run detector alike"
    puts ""
    puts "| temperature (C) | length scale | reference current (nA) | change (%) | VREF (V) | change (mV) | falling threshold (V) | change (mV) |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach temperature {0 70} {
        set base [dict get $plain $temperature]
        set run [dict get $scaled $temperature]
        set iref [dict get $run iref_na]
        set vref [dict get $run vref_v]
        puts [format "| %d | %.4f | %.3f | %+.2f | %.5f | %+.2f | %.4f | %+.1f |" $temperature \
            [dict get $run scale] $iref [expr {100.0 * ($iref / [dict get $base iref_na] - 1.0)}] \
            $vref [expr {1000.0 * ($vref - [dict get $base vref_v])}] [expr {$vref / $tap}] \
            [expr {1000.0 * ($vref - [dict get $base vref_v]) / $tap}]]
    }
}

set mode [lindex $argv 0]
switch -- $mode {
    model { run_model [lrange $argv 1 end] }
    macro { run_macro }
    compare { run_compare }
    reference { run_reference }
    default { fail "usage: tclsh scripts/records.tcl model CORNER... | macro | compare | reference" }
}
