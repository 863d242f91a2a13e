#!/usr/bin/env tclsh
# usage: tclsh scripts/results.tcl [[LABEL=]VALUES_CSV ...]
# Prints the README's results table from the values.csv that signoff run leaves
# (default build/signoff/tispor/spec/values.csv): each row at each corner, a range
# where a corner has several values (ramp times, mismatch samples).

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set paths [expr {$argc > 0 ? $argv : [list build/signoff/tispor/spec/values.csv]}]
set corners {tt ss_cold ff_hot ss_cross ff_cross}

# one table a csv: values by row and corner, and the netlists that gave them
proc read_values {path} {
    global corners
    if {![file exists $path]} {
        puts stderr "no $path"
        exit 1
    }
    set channel [open $path]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        puts stderr "unexpected header in $path: $header"
        exit 1
    }
    set result [dict create order {} table {} units {} netlists {}]
    while {[gets $channel line] >= 0} {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            puts stderr "unparsed line in $path: $line"
            exit 1
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            puts stderr "not a number in $path: $line"
            exit 1
        }
        set corner [lindex $where 0]
        if {[lsearch -exact $corners $corner] < 0} {
            puts stderr "unknown corner in $path: $line"
            exit 1
        }
        if {[lsearch -exact [dict get $result order] $row] < 0} {dict lappend result order $row}
        dict set result table "$row $corner" [concat [expr {[dict exists $result table "$row $corner"] ? [dict get $result table "$row $corner"] : {}}] $value]
        dict set result units $row $unit
        if {[lsearch -exact [dict get $result netlists] $netlist] < 0} {dict lappend result netlists $netlist}
    }
    close $channel
    return $result
}

# an argument LABEL=PATH names the netlist itself, where a run mixes extracted and schematic blocks
set runs {}
foreach argument $paths {
    if {[regexp {^([^=]+)=(.+)$} $argument -> label path]} {
        set run [read_values $path]
        dict set run netlists [list $label]
    } else {
        set run [read_values $argument]
    }
    lappend runs $run
}

# limits of each [[spec]] row, from the configuration and the file it includes
proc limits {paths} {
    set result {}
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach block [lrange [split [regsub -all {\[\[spec\]\]} $text \x01] \x01] 1 end] {
            if {![regexp -line {^name = "([^"]+)"} $block -> name]} {continue}
            set parts {}
            if {[regexp -line {^min = ([-0-9.e]+)} $block -> low]} {lappend parts "at least $low"}
            if {[regexp -line {^max = ([-0-9.e]+)} $block -> high]} {lappend parts "at most $high"}
            if {[regexp -line {^stretch = true} $block]} {lappend parts "(stretch)"}
            dict set result $name [join $parts " "]
        }
    }
    return $result
}
set bounds [limits [lsort [glob signoff/*.toml]]]

proc cell {values} {
    if {$values eq ""} {return ""}
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {return [format %.5g $low]}
    return "[format %.5g $low] to [format %.5g $high] ([llength $values])"
}

puts "| row | limit | unit | netlist | [join $corners { | }] |"
puts "|---|---|---|---|[string repeat ---| [llength $corners]]"
set order {}
foreach run $runs {
    foreach row [dict get $run order] {
        if {[lsearch -exact $order $row] < 0} {lappend order $row}
    }
}
foreach row $order {
    foreach run $runs {
        if {![dict exists $run units $row]} {continue}
        set cells {}
        foreach corner $corners {
            set values {}
            if {[dict exists $run table "$row $corner"]} {set values [dict get $run table "$row $corner"]}
            lappend cells [cell $values]
        }
        set bound [expr {[dict exists $bounds $row] ? [dict get $bounds $row] : ""}]
        set netlist [join [dict get $run netlists] /]
        puts "| $row | $bound | [dict get $run units $row] | $netlist | [join $cells { | }] |"
    }
}
