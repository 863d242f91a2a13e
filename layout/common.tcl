# shared by the block scripts, which Magic sources from build/layout/CELL with the sky130A rc
# file; every coordinate is in microns

namespace eval lay {
    variable cells [dict create]
}

# the generator draws in Magic's own units, so microns are set again afterwards
proc lay::device {type args} {
    variable cells
    set key [list $type {*}$args]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    units default
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    units microns
    dict set cells $key $cell
    return $cell
}

# bounding box of one layer of a cell, in the cell's own coordinates
proc lay::layerbox {cell layer {window {-1000 -1000 1000 1000}}} {
    pushstack $cell
    select clear
    box values {*}$window
    select area $layer
    set bb [select bbox]
    select clear
    popstack
    return $bb
}

proc lay::place {inst cell x y} {
    select clear
    box values $x $y $x $y
    set use [getcell $cell child 0 0 parent $x $y]
    select cell $use
    identify $inst
    select clear
    return $inst
}

proc lay::instbox {inst} {
    select clear
    select cell $inst
    set bb [select bbox]
    select clear
    return $bb
}

# A transistor with its origin at (x, y), gate contacts on top only. w is one finger's width,
# as the generator takes it, while the schematic's w is the total. Returns the diffusion box,
# the gate contact bar, the x of each source or drain stripe from the left, and the outer box
# of the guard ring's local interconnect.
proc lay::mos {inst type x y w l nf args} {
    set cell [lay::device $type w $w l $l nf $nf botc 0 {*}$args]
    lassign [lay::layerbox $cell locali] rx0 ry0 rx1 ry1
    set diff [lay::layerbox $cell [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]]
    lassign $diff dx0 dy0 dx1 dy1
    set gate [lay::layerbox $cell metal1 [list $dx0 [expr {$dy1 + 0.01}] $dx1 [expr {$dy1 + 0.6}]]]
    lassign $gate gx0 gy0 gx1 gy1
    set sd {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend sd [expr {$x + $dx0 + 0.145 + $k * ($l + 0.29)}]
    }
    lay::place $inst $cell $x $y
    return [dict create \
        diff [list [expr {$x + $dx0}] [expr {$y + $dy0}] [expr {$x + $dx1}] [expr {$y + $dy1}]] \
        gate [list [expr {$x + $gx0}] [expr {$y + $gy0}] [expr {$x + $gx1}] [expr {$y + $gy1}]] \
        sd $sd \
        ring [list [expr {$x + $rx0}] [expr {$y + $ry0}] [expr {$x + $rx1}] [expr {$y + $ry1}]] \
        box [lay::instbox $inst]]
}

proc lay::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# vias centred on (x, y), each with the enclosures and least metal areas of the rules
proc lay::mcon {x y} {
    lay::rect locali [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    lay::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lay::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc lay::via1 {x y} {
    lay::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lay::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lay::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc lay::via2 {x y} {
    lay::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    lay::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lay::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc lay::via3 {x y} {
    lay::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lay::rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lay::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc lay::pin {name layer x0 y0 x1 y1} {
    lay::rect $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# ports in the schematic's order, then Magic's own DRC count, then TOP.gds in the working
# folder (signoff runs the kit's KLayout deck and Magic's full rules again on it)
proc lay::finish {top ports} {
    set i 1
    foreach p $ports {
        port $p index $i
        incr i
    }
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "magic drc $top: $errors"
    if {$errors > 0} { puts [drc listall why] }
    gds write $top.gds
    return $errors
}
