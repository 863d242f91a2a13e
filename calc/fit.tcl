#!/usr/bin/env tclsh
# usage, from the project root: tclsh calc/fit.tcl ?constants_file?
set here [file dirname [info script]]
source [file join $here calc.tcl]

set output [expr {$argc > 0 ? [lindex $argv 0] : "build/calc/constants.txt"}]
file mkdir build/calc
file delete -force build/calc/fit.raw
if {[catch {exec ngspice -b calc/fit.sp > build/calc/fit.log 2>@1} message]} {
    error "ngspice calc/fit.sp failed, see build/calc/fit.log: $message"
}
set raw [calc::read_raw build/calc/fit.raw]
set channel [open build/calc/fit.log]
set log [read $channel]
close $channel

# channel doping of each model card, for 2phiF
if {![regexp -line {^\s*model\s+(.*)$} $log -> cards] || ![regexp -line {^\s*ndep\s+(.*)$} $log -> dopings]} {
    error "no ndep in build/calc/fit.log"
}
set ndep [dict create]
foreach card $cards doping $dopings {
    dict set ndep [lindex [split $card :] 0] $doping
}

# value of column y where column x first reaches target, between neighbouring points
proc crossing {xs ys target} {
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {($x0 - $target) * ($x1 - $target) <= 0 && $x0 != $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($target - $x0) / ($x1 - $x0)}]
        }
    }
    error "sweep never reaches $target"
}

set ut $calc::ut
set vds 0.9
set points [llength [dict get $raw v(g)]]
set half [expr {$points / 2}]
set vgs [lrange [dict get $raw v(g)] 0 $half-1]
if {abs([lindex [dict get $raw v(b)] 0]) > 1e-9 || abs([lindex [dict get $raw v(b)] end] + 1.0) > 1e-9} {
    error "body sweep is not 0 V then -1 V"
}

set constants [dict create]
foreach {instance model width length} {xn nfet_01v8 4.0 4.0 xl nfet_01v8_lvt 0.9 20.0 xp pfet_01v8 20.0 5.0} {
    set name m.$instance.msky130_fd_pr__$model
    set id [lmap value [dict get $raw i(@$name\[id\])] {expr {abs($value)}}]
    set vth [dict get $raw v(@$name\[vth\])]
    set gds [dict get $raw @$name\[gds\]]

    set vth0 [lindex $vth [expr {$half / 2}]]
    set vth1 [lindex $vth [expr {$half + $half / 2}]]
    set phi2 [expr {2.0 * $ut * log([dict get $ndep $instance] / 1.45e10)}]
    set gamma [expr {($vth1 - $vth0) / (sqrt($phi2 + 1.0) - sqrt($phi2))}]

    set logs [lmap value [lrange $id 0 $half-1] {expr {log($value)}}]
    set low [crossing $vgs $logs [expr {$vth0 - 0.2}]]
    set high [crossing $vgs $logs [expr {$vth0 - 0.1}]]
    set n [expr {0.1 / ($ut * ($high - $low))}]

    set weak_id [crossing $vgs [lrange $id 0 $half-1] [expr {$vth0 - 0.15}]]
    set weak_gds [crossing $vgs [lrange $gds 0 $half-1] [expr {$vth0 - 0.15}]]
    set va_per_um [expr {$weak_id / $weak_gds / $length}]
    set i0 [expr {$weak_id * $length / $width / exp(-0.15 / ($n * $ut))}]

    set strong_id [crossing $vgs [lrange $id 0 $half-1] [expr {$vth0 + 0.3}]]
    set kp [expr {2.0 * $strong_id * $length / ($width * 0.09 * (1.0 + $vds / ($va_per_um * $length)))}]

    dict set constants $model [dict create length $length kp $kp vth0 $vth0 gamma $gamma phi2 $phi2 va_per_um $va_per_um n $n i0 $i0]
}

set channel [open $output w]
puts $channel "# written by calc/fit.tcl from calc/fit.sp, tt, 27 C"
puts $channel "# model length_um kp vth0 gamma phi2 va_per_um n i0"
dict for {model values} $constants {
    puts $channel [format "%s %.2f %.4e %.4f %.4f %.4f %.3f %.4f %.4e" $model {*}[dict values $values]]
}
close $channel
puts "wrote $output"
