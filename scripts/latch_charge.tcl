#!/usr/bin/env tclsh
# usage: tclsh scripts/latch_charge.tcl
# 10 fC in 1 ns into every latch node with the enables closed, at every corner of
# signoff/tispor.limits.toml, under ngspice's defaults and the options of signoff/spice.toml.
# Exits non-zero on any flip and on any run that cannot be read.

namespace eval latch_charge {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work build/latch_charge
    variable levels {0.8 0.93 1.2 1.71}
    variable steps {2u 10u}
    variable charge 10e-15
    variable width 1e-9

    # node, then the sign that pushes it out of state one (rst_q high, bod_q low)
    variable nodes {
        rst_store 1 rst_q -1 rst_fb 1
        bod_store -1 bod_q 1 bod_fb -1
    }

    # injection times in us, 30 us apart so that the steps grow to the limit between them
    variable first_pulse 20
    variable spacing 30
    variable written 19
}

proc latch_charge::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc latch_charge::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc latch_charge::project_options {path} {
    if {![regexp -line {^options\s*=\s*"([^"]+)"} [read_file $path] -> options]} {
        error "no options line in $path"
    }
    return $options
}

# corners as dicts of name, process, temp, res and cap
proc latch_charge::corners {path} {
    set corners {}
    set current {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {lappend corners $current}
            set current [expr {$line eq {[[corner]]} ? [dict create res nom cap nom] : ""}]
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$current ne ""} {lappend corners $current}
    if {[llength $corners] == 0} {
        error "no corners in $path"
    }
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                error "a corner in $path has no $key"
            }
        }
    }
    return $corners
}

proc latch_charge::header {corner pdk} {
    set models $pdk/sky130A/libs.tech/combined/continuous
    set text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    append text ".include $models/parameters_fet_[dict get $corner process].spice\n"
    append text ".include $models/parameters_res_[dict get $corner res].spice\n"
    append text ".include $models/parameters_cap_[dict get $corner cap].spice\n"
    foreach file {global fet bjt diodes resistors capacitors} {
        append text ".include $models/models_$file.spice\n"
    }
    append text ".temp [dict get $corner temp]\n"
    return $text
}

# Every transient powers up from 0 V with clear low, opens the enables with the input at
# one state, closes them, turns the input against the stored state and then injects once
# into each node. State one is written with good high, state two with it low. The closed
# brown-out latch is forced to bod_q low in both, so its pulses always push towards high.
proc latch_charge::deck {corner label options} {
    variable root
    variable levels
    variable steps
    variable nodes
    variable charge
    variable width
    variable first_pulse
    variable spacing
    variable written
    global env

    set amplitude [expr {$charge / $width}]
    set text "latch critical charge at [dict get $corner name], $label options\n"
    append text [header $corner $env(PDK_ROOT)]
    if {$options ne ""} {
        append text ".options $options\n"
    }
    append text ".include $root/spice/tispor_output.spice\n\n"

    append text "Vlevel level 0 0.8\n"
    append text "Vstate state 0 1\n"
    append text "Vramp ramp 0 pwl(0 0 2u 1)\n"
    append text "Bvdd vdd 0 v=v(level)*v(ramp)\n"
    append text "Vclear clear_on 0 pwl(0 0 4u 0 4.1u 1)\n"
    append text "Bclrb clrb 0 v=v(vdd)*v(clear_on)\n"
    append text "Vdone done_on 0 pwl(0 0 6u 0 6.1u 1 9u 1 9.1u 0)\n"
    append text "Btdone tdone 0 v=v(vdd)*v(done_on)\n"
    append text "Vflip input_flip 0 pwl(0 0 12u 0 12.1u 1)\n"
    append text "* bad is forced, because the gain stage makes no decision below about 1 V\n"
    append text "Bbad xout.bad 0 v=v(vdd)*abs(v(state)+v(input_flip)-1)\n"
    append text "Bcmp cmp 0 v=v(vdd)-v(xout.bad)\n"
    append text "Bvbp vbp 0 v=v(vdd)-0.45*v(ramp)\n"
    append text "Xout vdd 0 0 vbp vdd cmp clrb tdone hyst nrst bod ready tispor_output\n"
    append text "Cl_hyst hyst 0 5f\nCl_nrst nrst 0 50f\nCl_bod bod 0 50f\nCl_ready ready 0 50f\n\n"

    set index 0
    foreach {node sign} $nodes {
        set start [expr {$first_pulse + $index * $spacing}]
        append text "Vshape$index shape$index 0 pulse(0 1 ${start}u 0.1n 0.1n [format %g [expr {($width - 0.1e-9) * 1e9}]]n 1)\n"
        if {[forced $node]} {
            append text "Binject$index 0 xout.$node i=[format %g $amplitude]*($sign)*v(shape$index)\n"
        } else {
            append text "Binject$index 0 xout.$node i=[format %g $amplitude]*($sign)*(2*v(state)-1)*v(shape$index)\n"
        }
        incr index
    }
    set stop [expr {$first_pulse + $index * $spacing}]

    append text "\n.control\nset num_threads=1\n"
    append text "save v(vdd) v(xout.rst_q) v(xout.bod_q)\n"
    append text "foreach level $levels\n"
    append text "  alter vlevel dc = \$level\n"
    append text "  foreach limit $steps\n"
    append text "    foreach state 1 0\n"
    append text "      alter vstate dc = \$state\n"
    append text "      tran 0.1u ${stop}u 0 \$limit\n"
    set times [list $written]
    for {set pulse 0} {$pulse < $index} {incr pulse} {
        lappend times [expr {$first_pulse + ($pulse + 1) * $spacing - 1}]
    }
    set sample 0
    foreach time $times {
        append text "      let rst = -1e9\n      let bod = -1e9\n      let supply = -1e9\n"
        append text "      meas tran rst find v(xout.rst_q) at=${time}u\n"
        append text "      meas tran bod find v(xout.bod_q) at=${time}u\n"
        append text "      meas tran supply find v(vdd) at=${time}u\n"
        append text "      echo \"sample \$state \$level \$limit $sample \$&rst \$&bod \$&supply\"\n"
        incr sample
    }
    append text "      destroy all\n    end\n  end\nend\nrusage time\n.endc\n.end\n"
    return $text
}

proc latch_charge::forced {node} {
    return [string match bod_* $node]
}

proc latch_charge::case_count {} {
    variable levels
    variable steps
    variable nodes
    return [expr {[llength $levels] * [llength $steps] * [llength $nodes]}]
}

proc latch_charge::spice_number {text} {
    set scale {g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[gkmunpf])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# samples keyed by "set level step index", each a list of rst_q, bod_q and vdd
proc latch_charge::parse_log {text} {
    set samples {}
    set seconds ""
    foreach line [split $text \n] {
        if {[string match "sample *" $line]} {
            if {[llength $line] != 8} {
                error "garbled sample line: $line"
            }
            lassign $line word state level step index rst bod supply
            foreach value [list $level $rst $bod $supply] {
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    error "not a number in sample line: $line"
                }
            }
            if {$state ni {0 1} || ![string is integer -strict $index]} {
                error "garbled sample line: $line"
            }
            if {$rst < -1 || $bod < -1 || $supply < 0} {
                error "a measure did not run: $line"
            }
            set key [list $state [format %g $level] [format %g [spice_number $step]] $index]
            if {[dict exists $samples $key]} {
                error "repeated sample: $line"
            }
            dict set samples $key [list $rst $bod $supply]
        } elseif {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $line -> value]} {
            set seconds $value
        }
    }
    if {$seconds eq ""} {
        error "no analysis time"
    }
    return [dict create samples $samples seconds $seconds]
}

# high, low or between, from a tenth of the supply at either rail
proc latch_charge::level_of {value supply} {
    if {$value > 0.9 * $supply} {return high}
    if {$value < 0.1 * $supply} {return low}
    return between
}

# one result a case: held, flipped, or unread when a sample is missing or the written state
# was lost before its pulse
proc latch_charge::judge {samples} {
    variable levels
    variable steps
    variable nodes
    set cases {}
    foreach level $levels {
        foreach step $steps {
            foreach state {1 0} {
                set expected [expr {$state ? {high low} : {low low}}]
                set index 0
                foreach {node sign} $nodes {
                    set polarity [expr {$state || [forced $node] ? $sign : -$sign}]
                    set result ""
                    set detail ""
                    for {set when 0} {$when <= $index + 1} {incr when} {
                        set key [list $state [format %g $level] [format %g [spice_number $step]] $when]
                        if {![dict exists $samples $key]} {
                            set result unread
                            set detail "no sample $when"
                            break
                        }
                        lassign [dict get $samples $key] rst bod supply
                        set found [list [level_of $rst $supply] [level_of $bod $supply]]
                        if {$found ne $expected} {
                            set result [expr {$when <= $index ? "unread" : "flipped"}]
                            set detail [format "rst_q %.3f bod_q %.3f vdd %.3f" $rst $bod $supply]
                            break
                        }
                        set detail [format "rst_q %.3f bod_q %.3f vdd %.3f" $rst $bod $supply]
                    }
                    if {$result eq ""} {set result held}
                    lappend cases [list $level $step [expr {$polarity > 0 ? "+" : "-"}]$node $result $detail]
                    incr index
                }
            }
        }
    }
    return $cases
}

# at most jobs ngspice runs at once
proc latch_charge::run_decks {decks} {
    variable jobs
    variable running 0
    variable finished {}
    set queue $decks
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set folder [file dirname $deck]
            set channel [open "|sh -c {cd [file normalize $folder] && exec ngspice -b [file tail $deck] > [file rootname [file tail $deck]].log 2>&1}" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list latch_charge::finish $channel $deck]
            incr running
        }
        vwait latch_charge::running
    }
    return $finished
}

proc latch_charge::finish {channel deck} {
    variable running
    variable finished
    read $channel
    if {![eof $channel]} {return}
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice failed: [string trim $message]"
    }
    lappend finished $deck $status
    incr running -1
}

proc latch_charge::main {} {
    variable root
    variable work
    global env
    cd $root
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT must name the folder that holds sky130A"
    }
    set options [project_options signoff/spice.toml]
    set corners [corners signoff/tispor.limits.toml]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    file delete -force $work
    file mkdir $work
    set decks {}
    foreach corner $corners {
        foreach {label chosen} [list default "" project $options] {
            set folder $work/[dict get $corner name]_$label
            file mkdir $folder
            write_file $folder/.spiceinit $init
            write_file $folder/latch.sp [deck $corner $label $chosen]
            lappend decks $folder/latch.sp
        }
    }

    set flips 0
    set unread 0
    set total 0
    set cpu 0.0
    foreach {deck status} [run_decks $decks] {
        set folder [file tail [file dirname $deck]]
        set log [file rootname $deck].log
        set cases {}
        if {$status ne "ok"} {
            puts "$folder: $status, see $log"
            set parsed {}
        } elseif {[catch {parse_log [read_file $log]} parsed]} {
            puts "$folder: $parsed, see $log"
            set parsed {}
        }
        if {$parsed ne ""} {
            set cases [judge [dict get $parsed samples]]
            set cpu [expr {$cpu + [dict get $parsed seconds]}]
            puts [format "%s: analysis %.1f s" $folder [dict get $parsed seconds]]
        } else {
            incr unread [case_count]
            incr total [case_count]
        }
        foreach case $cases {
            lassign $case level step node result detail
            puts [format "%-18s vdd %-5s step %-4s %-11s %-8s %s" $folder $level $step $node $result $detail]
            incr total
            switch $result {
                flipped {incr flips}
                unread {incr unread}
            }
        }
    }
    puts [format "latch_charge: %d cases, %d flipped, %d unread, analysis %.1f s" $total $flips $unread $cpu]
    if {$flips > 0 || $unread > 0 || $total == 0} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set latch_charge::jobs 2
    if {[lindex $argv 0] eq "-jobs"} {
        set latch_charge::jobs [lindex $argv 1]
        if {![string is integer -strict $latch_charge::jobs] || $latch_charge::jobs < 1} {
            puts stderr "latch_charge: -jobs takes a positive count"
            exit 1
        }
    }
    if {[catch {latch_charge::main} message]} {
        puts stderr "latch_charge: $message"
        exit 1
    }
}
