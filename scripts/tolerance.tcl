#!/usr/bin/env tclsh
# usage: tclsh scripts/tolerance.tcl prepare|report
# prepare writes a copy of the configuration with reltol=1e-4 and every bench with a
# quarter of its maximum step into build/tolerance; report compares the figures of the
# two sets of tt runs that signoff sim left in build/signoff.

set root [file normalize [file join [file dirname [info script]] ..]]
set work build/tolerance

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?s?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {return [expr {double($mantissa)}]}
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# quarter the maximum step, the fourth argument of every tran line
proc tighten_deck {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*tran\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> head step stop start tmax tail]} {
            set quarter [expr {[spice_number $tmax] / 4.0}]
            set line "$head$step $stop $start [format %g $quarter]$tail"
        } elseif {[regexp {^\s*tran\s} $line]} {
            error "tran line without a maximum step: $line"
        }
        lappend out $line
    }
    return [join $out \n]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# figures are the lines "name = number" that a bench echoes, and the times of the
# powerup bench's "event: nrst rises at 94.4 us, vdd 1.698 v" lines
proc figures {log} {
    set result {}
    foreach line [split [read_file $log] \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict lappend result $name $value
        } elseif {[regexp {^event: (\w+) (rises|falls) at ([-+0-9.eE]+) us} $line -> signal edge value]} {
            dict lappend result ${signal}_${edge}_us $value
        }
    }
    return $result
}

proc prepare {} {
    global work
    file mkdir $work
    set spice [read_file signoff/spice.toml]
    if {![regexp {options = "([^"]*)"} $spice -> options]} {
        error "no options line in signoff/spice.toml"
    }
    regsub {reltol=\S+\s*} $options {} options
    set spice [string map [list "options = \"$options\"" "options = \"$options reltol=1e-4\""] $spice]
    write_file $work/spice_tight.toml $spice
    set config [read_file signoff/tispor.toml]
    if {[string first {"signoff/spice.toml"} $config] < 0} {
        error "signoff/tispor.toml does not include signoff/spice.toml"
    }
    set config [string map [list {"signoff/spice.toml"} "\"$work/spice_tight.toml\""] $config]
    set benches {}
    foreach {match bench} [regexp -all -inline {deck = "bench/([a-z_]+)\.sp"} $config] {
        write_file $work/$bench.sp [tighten_deck [read_file bench/$bench.sp]]
        lappend benches $bench
    }
    regsub -all {deck = "bench/} $config "deck = \"$work/" config
    write_file $work/tispor_tight.toml $config
    puts $benches
}

proc report {benches} {
    set rows 0
    puts [format "%-12s %-14s %-18s %14s %14s %12s" bench run figure default tight change]
    foreach bench $benches {
        set base_runs [glob -nocomplain -directory build/signoff/tispor.sim.$bench/spec/$bench -type d tt*]
        if {$base_runs eq ""} {error "no default run of $bench"}
        foreach run [lsort $base_runs] {
            set name [file tail $run]
            set tight build/signoff/tispor_tight.sim.$bench/spec/$bench/$name/run.log
            if {![file exists $tight]} {error "no tight run of $bench $name"}
            set base_figures [figures $run/run.log]
            set tight_figures [figures $tight]
            if {[dict size $base_figures] == 0} {error "no figures in $run/run.log"}
            dict for {figure values} $base_figures {
                if {![dict exists $tight_figures $figure]} {
                    puts [format "%-12s %-14s %-18s %14s %14s %12s" $bench $name $figure [lindex $values 0] missing -]
                    incr rows
                    continue
                }
                foreach a $values b [dict get $tight_figures $figure] {
                    if {$a eq "" || $b eq ""} {
                        puts [format "%-12s %-14s %-18s %14s %14s %12s" $bench $name $figure $a $b -]
                    } else {
                        puts [format "%-12s %-14s %-18s %14.6g %14.6g %12.4g" $bench $name $figure $a $b [expr {$b - $a}]]
                    }
                    incr rows
                }
            }
        }
    }
    if {$rows == 0} {error "nothing to compare"}
}

cd $root
switch -- [lindex $argv 0] {
    prepare {prepare}
    report {report [lrange $argv 1 end]}
    default {puts stderr "usage: tolerance.tcl prepare|report BENCH..."; exit 2}
}
