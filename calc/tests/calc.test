package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. calc.tcl]

set constants [calc::read_constants [file join $here constants.txt]]
set nfet [dict get $constants nfet_01v8]
set unit [dict create path t.xm1 block t model nfet_01v8 w 4 l 4 nf 1]

# square law
test square-law-id {un*Cox 300 uA/V2, VTH 0.45 V, W/L 10/0.18, VGS 0.85 V gives 1.33 mA} -body {
    calc::eng [dict get [calc::square_law 300e-6 10 0.18 0.85 0.45] id] A
} -result {1.33 mA}

test square-law-gm {same device gives 6.7 mA/V} -body {
    calc::eng [dict get [calc::square_law 300e-6 10 0.18 0.85 0.45] gm] A/V 2
} -result {6.7 mA/V}

# worst device
set rows {{xbias.xpair_c 7.0} {xcomp.xbr1 205.0} {xcomp.xbl -71.0} {xvref.xmn1 64.0}}
test worst-forward {largest deviation in listed order} -body {
    calc::worst $rows
} -result xcomp.xbr1

test worst-reverse {same answer in reverse order} -body {
    calc::worst [lreverse $rows]
} -result xcomp.xbr1

test worst-negative {a negative deviation counts by its size} -body {
    calc::worst {{a 12.0} {b -80.0} {c 30.0}}
} -result b

# reader
test read-good {the deck's table reads with six devices} -body {
    dict size [calc::read_op [file join $here running.op]]
} -result 6

foreach {name pattern} {
    truncated {fields, expected}
    truncated_rows {no end line}
    garbled_line {fields, expected}
    missing_column {fields, expected}
    not_number {not a number}
} {
    test read-$name "$name table fails" -body {
        calc::read_op [file join $here $name.op]
    } -returnCodes error -match glob -result "*$pattern*"
}

test read-missing-device {a netlist device without an operating point fails} -body {
    set table [dict filter [calc::read_op [file join $here running.op]] key xbias.xpair_c]
    calc::evaluate [list [dict replace $unit path xbias.xpair_c] $unit] $constants {* weak} $table
} -returnCodes error -match glob -result "*t.xm1 has no operating point*"

# known signals
proc op_for {constants device vgs vds} {
    set model [dict get $constants [dict get $device model]]
    set vth [dict get $model vth0]
    set op [dict create id 1.0 vgs $vgs vds $vds vbs 0.0 vth $vth gm 1.0 gds 1.0 vdsat 0.1]
    dict set op id [dict get [calc::estimate $model $device $op] estimate]
    return $op
}

test signal-exact {an operating point made from the estimate passes} -body {
    set op [op_for $constants $unit 0.40 0.9]
    calc::check weak [calc::estimate $nfet $unit $op]
} -result {}

test signal-double-current {twice the drain current is caught} -body {
    set op [op_for $constants $unit 0.40 0.9]
    dict set op id [expr {2.0 * [dict get $op id]}]
    calc::check weak [calc::estimate $nfet $unit $op]
} -result {{deviation -50 %}}

test signal-half-current {half the drain current is caught} -body {
    set op [op_for $constants $unit 0.40 0.9]
    dict set op id [expr {0.5 * [dict get $op id]}]
    calc::check weak [calc::estimate $nfet $unit $op]
} -result {{deviation +100 %}}

test signal-double-kp {twice un*Cox in the constants is caught in saturation} -body {
    set op [op_for $constants $unit 1.0 1.5]
    calc::check saturation [calc::estimate [dict replace $nfet kp [expr {2.0 * [dict get $nfet kp]}]] $unit $op]
} -result {{deviation +100 %}}

test signal-swapped-gate {a gate voltage of the wrong sign is caught} -body {
    set op [op_for $constants $unit 0.40 0.9]
    dict set op vgs -0.40
    lindex [calc::check weak [calc::estimate $nfet $unit $op]] 0
} -result {region off, intended weak}

# VGS - VTH is then 0.94 V against 0.9 V across the channel
test signal-swapped-threshold {a threshold of the wrong sign is caught} -body {
    set op [op_for $constants $unit 0.40 0.9]
    dict set op vth [expr {-[dict get $op vth]}]
    lindex [calc::check weak [calc::estimate $nfet $unit $op]] 0
} -result {region triode, intended weak}

cleanupTests
