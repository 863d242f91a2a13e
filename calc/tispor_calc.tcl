#!/usr/bin/env tclsh
# usage, from the project root: tclsh calc/tispor_calc.tcl op_file constants_file
set here [file dirname [info script]]
source [file join $here calc.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh calc/tispor_calc.tcl op_file constants_file"
    exit 2
}
lassign $argv op_file constants_file
set blocks {bias sense vref comp coarse timer output}
set devices [calc::read_netlist spice/tispor.spice [lmap block $blocks {string cat spice/tispor_$block.spice}]]
set constants [calc::read_constants $constants_file]
set intent [calc::read_intent [file join $here regions.txt]]
set table [calc::read_op $op_file]
set rows [calc::evaluate $devices $constants $intent $table]

proc number {value format} {
    expr {$value eq "-" ? "-" : [format $format $value]}
}

proc resistance {value} {
    expr {$value eq "-" ? "-" : [calc::eng $value Ohm 2]}
}

puts "constants, fitted by calc/fit.sp on each type's unit device at tt, 27 C (kT/q [format %.2f [expr {$calc::ut * 1e3}]] mV)"
puts [format "%-14s %6s %10s %7s %7s %7s %8s %6s %9s" model "L um" "kp uA/V2" VTH0 gamma 2phiF "VA V/um" n "I0 nA"]
dict for {model values} $constants {
    dict with values {
        puts [format "%-14s %6.2f %10.1f %7.3f %7.3f %7.3f %8.2f %6.2f %9.1f" $model $length [expr {$kp * 1e6}] $vth0 $gamma $phi2 $va_per_um $n [expr {$i0 * 1e9}]]
    }
}
puts ""

set format "%-28s %-6s %-10s %-10s %-3s %11s %11s %8s %7s %7s %6s %6s %9s %9s  %-30s %s"
puts [format $format device block intended found qty estimate "op value" "dev %" "VTH" "VTH op" "gm/ID" "op" "ro" "ro op" cause check]
set ranked {}
set misses {}
foreach row $rows {
    dict with row {
        set unit [expr {$quantity eq "gds" ? "S" : "A"}]
        set verdict [expr {[llength $problems] ? [join $problems {, }] : "ok"}]
        puts [format $format $device $block $intended $region $quantity \
            [calc::eng $estimate $unit] [calc::eng $measured $unit] [format %+.0f $deviation] \
            [format %.3f $vth_hand] [format %.3f $vth] [number $gm_id_hand %.1f] [number $gm_id %.1f] \
            [resistance $ro_hand] [resistance $ro] $cause $verdict]
        if {$intended ne "off"} {
            lappend ranked [list $device $deviation]
        }
        foreach problem $problems {
            lappend misses $problem
        }
    }
}

puts ""
set worst [calc::worst $ranked]
foreach row $rows {
    if {[dict get $row device] eq $worst} {
        puts [format "worst conducting device: %s (%s), %+.0f %% in %s, %s" $worst [dict get $row block] \
            [dict get $row deviation] [dict get $row quantity] [dict get $row cause]]
    }
}
set astray [llength [lsearch -all -regexp $misses {region}]]
puts "[llength $rows] transistors: [expr {[llength $rows] - $astray}] in their intended region, $astray not"
puts "[llength [lsearch -all -regexp $misses {deviation}]] conducting transistors deviate by more than $calc::deviation_limit %"
