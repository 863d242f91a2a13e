#!/usr/bin/env tclsh
# usage, from the project root: tclsh calc/run.tcl ?op_file?
set here [file dirname [info script]]
source [file join $here calc.tcl]

set output [expr {$argc > 0 ? [lindex $argv 0] : "build/calc/tispor.op"}]
set build build/calc
file mkdir $build
set blocks {bias sense vref comp coarse timer output}
set devices [calc::read_netlist spice/tispor.spice [lmap block $blocks {string cat spice/tispor_$block.spice}]]

proc spice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice $deck failed, see $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|singular|Timestep too small).*$} $text line]} {
        error "ngspice $deck: $line"
    }
}

# power-up
file delete -force $build/powerup.raw $build/op.raw
spice calc/powerup.sp $build/powerup.log
set powerup [calc::read_raw $build/powerup.raw]

# nodesets from the last point
set channel [open $build/nodeset.inc w]
set count 0
dict for {name values} $powerup {
    if {[regexp {^v\(([^#()]+)\)$} $name -> node]} {
        puts $channel ".nodeset v($node)=[lindex $values end]"
        incr count
    }
}
close $channel
if {$count < 100} {
    error "only $count nodes at the end of the power-up"
}

set channel [open $build/save.inc w]
puts $channel ".save all"
foreach device $devices {
    foreach column $calc::columns {
        puts $channel ".save @[calc::instance $device]\[$column\]"
    }
}
close $channel

# operating point
spice calc/op.sp $build/op.log
set op [calc::read_raw $build/op.raw]

# the captured state must be the running one
set run [calc::raw_value $op v(xdut.run)]
set vref [calc::raw_value $op v(xdut.vref)]
set ready [calc::raw_value $op v(ready)]
set reference [calc::raw_value $op @m.xdut.xbias.xmirror_diode.msky130_fd_pr__pfet_01v8\[id\]]
set problems {}
if {$run < 1.7} { lappend problems "RUN at $run V" }
if {$ready < 1.7} { lappend problems "READY at $ready V" }
if {abs($reference) < 5e-9 || abs($reference) > 20e-9} { lappend problems "reference current [expr {abs($reference)}] A" }
if {$vref < 0.42 || $vref > 0.52} { lappend problems "VREF at $vref V" }
set state [format "RUN %.3f V, READY %.3f V, VREF %.4f V, reference current %.3f nA" \
    $run $ready $vref [expr {abs($reference) * 1e9}]]
puts "operating point: $state"
if {[llength $problems] > 0} {
    puts stderr "not the running state: [join $problems {, }]"
    exit 1
}

calc::write_op $output $devices $op [list \
    "written by calc/run.tcl from calc/powerup.sp and calc/op.sp, tt, 27 C, schematic" \
    "state: $state" \
    "values in each device's own polarity, as ngspice reports them for BSIM4"]
puts "wrote $output, [llength $devices] transistors"
