#!/usr/bin/env tclsh
# usage: tclsh scripts/cputime.tcl [FOLDER]
# analysis seconds (CPU, one thread) of every ngspice run that signoff left under FOLDER
# (default build/signoff/tispor) in its spec folders, planted faults' reruns too, by bench and
# corner: runs, mean and longest. A run log without an analysis time fails the script.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/tispor"}]

proc logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[logs $path]
        } elseif {[file tail $path] eq "run.log" && [lindex [file split $path] end-3] eq "spec"} {
            lappend found $path
        }
    }
    return $found
}

set table {}
set untimed 0
set runs [logs $folder]
if {$runs eq ""} {
    puts stderr "no run.log under $folder"
    exit 1
}
foreach log $runs {
    set parts [file split $log]
    set bench [lindex $parts end-2]
    set run [lindex $parts end-1]
    if {![regexp {^(tt|ss_cold|ff_hot|ss_cross|ff_cross)} $run -> corner]} {
        set corner $run
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        puts stderr "no analysis time in $log"
        incr untimed
        continue
    }
    dict lappend table "$bench $corner" $seconds
}

puts [format "%-12s %-10s %5s %9s %9s" bench corner runs mean longest]
foreach key [lsort [dict keys $table]] {
    set values [dict get $table $key]
    set total 0.0
    set longest 0.0
    foreach value $values {
        set total [expr {$total + $value}]
        set longest [expr {max($longest, $value)}]
    }
    lassign $key bench corner
    puts [format "%-12s %-10s %5d %9.1f %9.1f" $bench $corner [llength $values] [expr {$total / [llength $values]}] $longest]
}
if {$untimed > 0} {
    puts stderr "$untimed run logs without an analysis time"
    exit 1
}
