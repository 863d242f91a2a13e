#!/usr/bin/env tclsh
# usage: tclsh scripts/edges.tcl -edges FILE | -ready FILE ...
#        tclsh scripts/edges.tcl -row NAME FILE
# FILE is a bench's wrdata table with a header line of vector names: time, v(vdd), v(nrst),
# v(bod), v(ready) and a 0/1 column "inside" that marks the window. A relative FILE is read from
# $SIGNOFF_DIR when that is set, because signoff starts a post script in the project root.

namespace eval edges {}

proc edges::read_table {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "no data in $path"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name {time v(vdd) v(nrst) v(bod) v(ready) inside} {
        if {[lsearch -exact $names $name] < 0} {
            error "no column $name in $path"
        }
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "line $number of $path has [llength $fields] fields, expected [llength $names]"
        }
        set row {}
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "line $number of $path: $field is not a number"
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# crossings of one output through half of VDD, from the sign of the gap at each point
# A point exactly on half of VDD keeps the side it came from, so touching the level is no edge.
proc edges::count {rows output} {
    set rises 0
    set falls 0
    set side 0
    foreach row $rows {
        if {[dict get $row inside] < 0.5} {
            continue
        }
        set gap [expr {[dict get $row $output] - 0.5 * [dict get $row v(vdd)]}]
        set now [expr {$gap > 0 ? 1 : ($gap < 0 ? -1 : 0)}]
        if {$now == 0} {
            continue
        }
        if {$side == -1 && $now == 1} {
            incr rises
        } elseif {$side == 1 && $now == -1} {
            incr falls
        }
        set side $now
    }
    return [list $rises $falls]
}

# highest nRST or BOD in percent of VDD (floored at 0.1 V) while READY is low
proc edges::ready_low_peak {rows} {
    set peak {}
    foreach row $rows {
        if {[dict get $row inside] < 0.5} {
            continue
        }
        set vdd [dict get $row v(vdd)]
        if {[dict get $row v(ready)] >= 0.5 * $vdd} {
            continue
        }
        set share [expr {100.0 * max([dict get $row v(nrst)], [dict get $row v(bod)]) / max($vdd, 0.1)}]
        if {$peak eq "" || $share > $peak} {
            set peak $share
        }
    }
    if {$peak eq ""} {
        error "READY is never low inside the window"
    }
    return $peak
}

proc edges::window {path} {
    set rows [read_table $path]
    set inside 0
    foreach row $rows {
        if {[dict get $row inside] >= 0.5} {
            incr inside
        }
    }
    if {$inside < 2} {
        error "fewer than two points inside the window in $path"
    }
    return $rows
}

proc edges::edge_lines {path} {
    set rows [window $path]
    lassign [count $rows v(nrst)] nrst_rises nrst_falls
    lassign [count $rows v(bod)] bod_rises bod_falls
    return [list "nrst_falls = $nrst_falls" "nrst_rises = $nrst_rises" \
        "bod_rises = $bod_rises" "bod_falls = $bod_falls"]
}

proc edges::ready_line {path} {
    return [format "ready_low_pct = %.6g" [ready_low_peak [window $path]]]
}

proc edges::row {name path} {
    set rows [window $path]
    lassign [count $rows v(nrst)] nrst_rises nrst_falls
    lassign [count $rows v(bod)] bod_rises bod_falls
    return [format "| %s | %d | %d | %d | %d | %.3g |" $name $nrst_rises $nrst_falls \
        $bod_rises $bod_falls [ready_low_peak $rows]]
}

proc edges::locate {path} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

# every option names its table, so one post script can read several
proc edges::main {arguments} {
    if {[lindex $arguments 0] eq "-row"} {
        if {[llength $arguments] != 3} {
            error "-row takes a name and a table"
        }
        return [row [lindex $arguments 1] [locate [lindex $arguments 2]]]
    }
    if {[llength $arguments] == 0 || [llength $arguments] % 2 != 0} {
        error "usage: tclsh scripts/edges.tcl -edges FILE | -ready FILE ..."
    }
    set lines {}
    foreach {option path} $arguments {
        switch -- $option {
            -edges {lappend lines {*}[edge_lines [locate $path]]}
            -ready {lappend lines [ready_line [locate $path]]}
            default {error "unknown option $option"}
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edges::main $argv} text]} {
        puts stderr "edges: $text"
        exit 1
    }
    puts $text
}
