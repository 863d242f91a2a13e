source [file join [file dirname [info script]] common.tcl]
drc off
units microns
load tispor_comp

namespace eval comp {
    variable lane [dict create]
    variable taps [dict create]
    variable stubs {}
}

# A generator device with its guard ring's left edge at x and its bottom (gate contacts on
# top) or top (gate contacts below) edge at y. Unless shared, every finger has a diffusion and
# a gate contact of its own. Returns the x of each stripe from the left (two a finger when not
# shared) and of each gate contact, the gate contacts' y span, the diffusion and the ring.
proc comp::fet {inst type x y w l nf side shared} {
    set contacts [expr {$side eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set cell [lay::device $type w $w l $l nf $nf {*}$contacts doverlap $shared]
    lassign [lay::layerbox $cell locali] rx0 ry0 rx1 ry1
    lassign [lay::layerbox $cell [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]] \
        dx0 dy0 dx1 dy1
    if {$side eq "top"} {
        set window [list $dx0 [expr {$dy1 + 0.01}] $dx1 [expr {$dy1 + 0.6}]]
    } else {
        set window [list $dx0 [expr {$dy0 - 0.6}] $dx1 [expr {$dy0 - 0.01}]]
    }
    lassign [lay::layerbox $cell metal1 $window] gx0 gy0 gx1 gy1
    set ox [expr {$x - $rx0}]
    set oy [expr {$side eq "top" ? $y - $ry0 : $y - $ry1}]
    set left [expr {$ox + $dx0 + 0.145}]
    set stripes {}
    set gates {}
    if {$shared} {
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [expr {$left + $k * ($l + 0.29)}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {$left + $k * ($l + 0.29) + 0.145 + $l / 2}]
        }
    } else {
        set finger [expr {$l + 0.58}]
        set pitch [expr {$nf > 1 ? ($dx1 - $dx0 - $finger) / ($nf - 1) : 0}]
        for {set k 0} {$k < $nf} {incr k} {
            set s [expr {$left + $k * $pitch}]
            lappend stripes $s [expr {$s + $l + 0.29}]
            lappend gates [expr {$ox + $dx0 + $k * $pitch + $finger / 2}]
        }
    }
    lay::place $inst $cell $ox $oy
    return [dict create stripes $stripes gates $gates \
        gy [list [expr {$oy + $gy0}] [expr {$oy + $gy1}]] \
        diff [list [expr {$ox + $dx0}] [expr {$oy + $dy0}] [expr {$ox + $dx1}] [expr {$oy + $dy1}]] \
        ring [list [expr {$ox + $rx0}] [expr {$oy + $ry0}] [expr {$ox + $rx1}] [expr {$oy + $ry1}]]]
}

# Routing channels of metal2 lanes 0.6 um apart from the top of the channel down. Nets
# grouped in braces share a lane and must keep apart along it.
proc comp::channel {name top nets} {
    variable lane
    set i 0
    foreach group $nets {
        foreach net $group {
            dict set lane $name $net [expr {$top - 0.3 - 0.6 * $i}]
        }
        incr i
    }
    return [expr {$top - 0.6 * $i}]
}

proc comp::laney {channel net} {
    variable lane
    return [dict get $lane $channel $net]
}

proc comp::stub {net layer x0 y0 x1 y1} {
    variable stubs
    lappend stubs [list $net $layer $x0 $y0 $x1 $y1]
    lay::rect $layer $x0 $y0 $x1 $y1
}

# metal1 from (x, y) to the net's lane, with a via1 on the lane
proc comp::link {net x y channel} {
    variable taps
    set ly [comp::laney $channel $net]
    comp::stub $net metal1 [expr {$x - 0.13}] [expr {min($y, $ly - 0.16)}] \
        [expr {$x + 0.13}] [expr {max($y, $ly + 0.16)}]
    lay::via1 $x $ly
    dict lappend taps [list $channel $net] $x
}

# guard ring contact on local interconnect
proc comp::ringtap {net x y channel} {
    lay::mcon $x $y
    comp::stub $net metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    comp::link $net $x $y $channel
}

# metal3 between the lanes of one net in two channels
proc comp::trunk {net x channel1 channel2} {
    variable taps
    set y1 [comp::laney $channel1 $net]
    set y2 [comp::laney $channel2 $net]
    comp::stub $net metal3 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] \
        [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
    foreach channel [list $channel1 $channel2] y [list $y1 $y2] {
        lay::via2 $x $y
        dict lappend taps [list $channel $net] $x
    }
}

proc comp::lanes {} {
    variable taps
    dict for {key xs} $taps {
        lassign $key channel net
        set y [comp::laney $channel $net]
        comp::stub $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.16}]
    }
}

# a port on its lane, drawn out to the block's edge at x
proc comp::pin {net channel x} {
    variable taps
    set y [comp::laney $channel $net]
    set xs [dict get $taps [list $channel $net]]
    lay::rect metal2 [expr {min($x, [tcl::mathfunc::min {*}$xs])}] [expr {$y - 0.16}] \
        [expr {max($x, [tcl::mathfunc::max {*}$xs])}] [expr {$y + 0.16}]
    set x0 [expr {$x > [tcl::mathfunc::max {*}$xs] ? $x - 0.5 : $x}]
    lay::pin $net metal2 $x0 [expr {$y - 0.16}] [expr {$x0 + 0.5}] [expr {$y + 0.16}]
}

# wires of different nets that touch or stand closer than the layer's spacing
proc comp::clashes {} {
    variable stubs
    set space [dict create metal1 0.14 metal2 0.14 metal3 0.3]
    set n 0
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net layer ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other olayer bx0 by0 bx1 by1
            if {$net eq $other || $layer ne $olayer} continue
            set s [dict get $space $layer]
            if {$ax0 < $bx1 + $s && $bx0 < $ax1 + $s && $ay0 < $by1 + $s && $by0 < $ay1 + $s} {
                puts "clash $net $other on $layer at [format %.2f $ax0] [format %.2f $ay0]"
                incr n
            }
        }
    }
    return $n
}

# stripes to their lanes (nets in stripe order, - for none) and gate contacts to theirs
proc comp::hookup {dev nets sdchannel gates gatechannel} {
    lassign [dict get $dev diff] dx0 dy0 dx1 dy1
    lassign [dict get $dev gy] gy0 gy1
    set y [expr {$gy0 > $dy1 ? $dy0 + 0.1 : $dy1 - 0.1}]
    foreach x [dict get $dev stripes] net $nets {
        if {$net ni {- ""}} { comp::link $net $x $y $sdchannel }
    }
    set y [expr {($gy0 + $gy1) / 2}]
    foreach x [dict get $dev gates] net $gates {
        if {$net ni {- ""}} { comp::link $net $x $y $gatechannel }
    }
}

# one finger of a device whose fingers do not share diffusion
proc comp::finger {dev k} {
    set stripes [dict get $dev stripes]
    dict replace $dev stripes [lrange $stripes [expr {2 * $k}] [expr {2 * $k + 1}]] \
        gates [lindex [dict get $dev gates] $k]
}

# stripe k to the gate contact of its own finger (or the only one), on metal1
proc comp::strap {net dev k} {
    lassign [dict get $dev diff] dx0 dy0 dx1 dy1
    lassign [dict get $dev gy] gy0 gy1
    set x [lindex [dict get $dev stripes] $k]
    set gates [dict get $dev gates]
    set g [lindex $gates [expr {[llength $gates] > 1 ? $k / 2 : 0}]]
    if {$gy0 > $dy1} {
        comp::stub $net metal1 [expr {min($x - 0.115, $g)}] [expr {$dy1 - 0.3}] \
            [expr {max($x + 0.115, $g)}] $gy1
    } else {
        comp::stub $net metal1 [expr {min($x - 0.115, $g)}] $gy0 \
            [expr {max($x + 0.115, $g)}] [expr {$dy0 + 0.3}]
    }
}

# gate contacts i to j of one device, or to a point x, on metal1
proc comp::join {net dev i j} {
    lassign [dict get $dev gy] gy0 gy1
    set gates [dict get $dev gates]
    set x0 [lindex $gates $i]
    set x1 [expr {[string is integer $j] || $j eq "end" ? [lindex $gates $j] : $j}]
    comp::stub $net metal1 [expr {min($x0, $x1)}] $gy0 [expr {max($x0, $x1)}] $gy1
}

proc comp::right {dev} { lindex [dict get $dev ring] 2 }

# ring contacts at the ring's corners nearest the stripes' channel
proc comp::ringtaps {net dev channel {corners {left right}}} {
    lassign [dict get $dev ring] rx0 ry0 rx1 ry1
    lassign [dict get $dev diff] dx0 dy0 dx1 dy1
    lassign [dict get $dev gy] gy0 gy1
    set y [expr {$gy0 > $dy1 ? $ry0 + 0.085 : $ry1 - 0.085}]
    foreach corner $corners {
        comp::ringtap $net [expr {$corner eq "left" ? $rx0 + 0.085 : $rx1 - 0.085}] $y $channel
    }
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

# tail and hysteresis units, four fingers each in one diffusion: T1 T2 H T3 T4
set ref [comp::fet XREF $pfet 0 0 5 5 20 top 1]
lassign [dict get $ref ring] rx0 ry0 rx1 ry1
comp::channel c0 [expr {$ry1 + 0.9}] {VBP}
set bottom1 [comp::channel c1 [expr {$ry0 - 0.3}] {VDD tail hyst_src VBP HYST hyst_b PD INN INP}]
set units {}
foreach unit {tail tail hyst_src tail tail} { lappend units VDD $unit VDD $unit }
comp::hookup $ref [concat $units VDD] c1 {VBP} c0
comp::join VBP $ref 0 end
comp::ringtaps VDD $ref c1
set width $rx1

# second row, guard rings on one bottom edge, the input pair the tallest
set top [expr {$bottom1 - 0.3}]
lassign [lay::layerbox [lay::device $pfet w 10 l 1 nf 6 topc 1 botc 0 doverlap 0] locali] - py0 - py1
set y2 [expr {$top - ($py1 - $py0)}]
set bottom2 [comp::channel c2 [expr {$y2 - 0.3}] \
    {VDD tail hyst_src hyst_dump boost_dump boost_tail boost_lead diode OUT BOOST boost_bias VSS hyst_b {fall boost_rep}}]
set x 26.0

# feed of the boost replica
set feed [comp::fet XBF $pfet $x $y2 1 5 2 top 1]
comp::hookup $feed {VDD - boost_bias} c2 {VBP} c1
comp::join VBP $feed 0 1
comp::ringtaps VDD $feed c2 left
comp::trunk VBP [expr {[lindex [dict get $feed gates] 0] + 1.0}] c0 c1

# boost mirror T1 T2 P T3 T4 T5, then the feed-forward unit
set mirror [comp::fet XBM $pfet [expr {[comp::right $feed] - 0.17}] $y2 1 0.5 6 top 0]
comp::hookup $mirror {VDD boost_tail VDD boost_tail VDD BOOST VDD boost_tail VDD boost_tail VDD boost_tail} c2 {} c1
comp::strap BOOST $mirror 5
comp::join BOOST $mirror 0 5
set lead [comp::fet XBL $pfet [expr {[comp::right $mirror] - 0.17}] $y2 1 1 3 top 0]
comp::hookup $lead {VDD boost_lead VDD boost_lead VDD boost_lead} c2 {} c1
comp::join BOOST $mirror 5 [lindex [dict get $lead gates] end]

# switches and the hysteresis select inverter's pfet
set x [expr {[comp::right $lead] - 0.17}]
foreach {inst nets gate} {
    XBLD {VSS boost_lead} hyst_b
    XBLS {diode boost_lead} HYST
    XBSW {boost_dump boost_tail} hyst_b
    XBS {tail boost_tail} HYST
    XSG {hyst_dump hyst_src} HYST
    XSB {diode hyst_src} hyst_b
} {
    set dev [comp::fet $inst $pfet $x $y2 1 0.15 1 top 0]
    comp::hookup $dev $nets c2 [list $gate] c1
    set switch($inst) $dev
    set x [expr {[comp::right $dev] - 0.17}]
}
set xip [comp::fet XIP $pfet [expr {$x + 0.47}] $y2 0.42 0.15 1 top 0]
comp::hookup $xip {VDD hyst_b} c2 {HYST} c1
comp::ringtaps VDD $xip c2 right

# quarter-width copies, each in its own n-well tied to its source
set x [expr {[comp::right $xip] + 1.8}]
foreach {inst net} {XSD hyst_dump XBSD boost_dump} {
    set dev [comp::fet $inst $pfet $x $y2 5 1 1 top 0]
    comp::hookup $dev [list $net VSS] c2 {INN} c1
    comp::ringtaps $net $dev c2 left
    set x [expr {[comp::right $dev] + 1.8}]
}

# Input pair, A B B A with a dummy finger at each end, every finger the same way round and
# its source on the left. One line a finger: gate, then drain.
set pair {
    {tail tail}
    {INP diode}
    {INN OUT}
    {INN OUT}
    {INP diode}
    {tail tail}
}
set inputs [comp::fet XPAIR $pfet $x $y2 10 1 6 top 0]
set k 0
foreach finger $pair {
    lassign $finger gate drain
    if {$gate eq "tail"} {
        comp::hookup [comp::finger $inputs $k] {tail tail} c2 {} c1
        comp::strap tail $inputs [expr {2 * $k}]
    } else {
        comp::hookup [comp::finger $inputs $k] [list tail $drain] c2 [list $gate] c1
    }
    incr k
}
comp::ringtaps tail $inputs c2

# hysteresis select inverter's nfet and the power-down clamp
set x [expr {[comp::right $inputs] + 1.0}]
set xin [comp::fet XIN $nfet $x $y2 0.42 0.15 1 top 0]
comp::hookup $xin {VSS hyst_b} c2 {HYST} c1
set xmc [comp::fet XMC $nfet [expr {[comp::right $xin] - 0.17}] $y2 0.42 0.15 1 top 0]
comp::hookup $xmc {VSS OUT} c2 {PD} c1
set xkc [comp::fet XKC $nfet [expr {[comp::right $xmc] - 0.17}] $y2 0.42 0.15 1 top 0]
comp::hookup $xkc {OUT OUT} c2 {hyst_b} c1
comp::ringtaps VSS $xin c2 left

# third row, gate contacts below: XBD XBN XBR1 XBR2, then the load mirror
set y3 [expr {$bottom2 - 0.3}]
set boost [comp::fet XBN $nfet 26.0 $y3 4 1 4 bottom 0]
comp::hookup $boost {VSS fall fall BOOST boost_bias boost_rep boost_rep VSS} c2 {} c2
comp::strap fall $boost 1
comp::join boost_bias $boost 1 2
comp::strap boost_bias $boost 4
comp::strap boost_rep $boost 6
comp::ringtaps VSS $boost c2 left
set load [comp::fet XML $nfet [lindex [dict get $inputs ring] 0] $y3 4 4 2 bottom 0]
comp::hookup $load {VSS diode VSS OUT} c2 {} c2
comp::strap diode $load 1
comp::join diode $load 0 1
comp::ringtaps VSS $load c2 left

# links between the channels
comp::trunk VDD 24.8 c1 c2
comp::trunk hyst_src [expr {[lindex [dict get $switch(XSG) stripes] 1] + 0.22}] c1 c2
comp::trunk hyst_b [expr {[lindex [dict get $xip stripes] 1] + 0.6}] c1 c2
comp::trunk tail [expr {[lindex [dict get $inputs ring] 0] + 1.0}] c1 c2

# Fall-rate boost capacitor left of the second and third rows. Its bottom plate is tapped on a
# metal3 tab at its right, and its top plate reaches the first channel's supply lane on
# metal4. Metal3 that is not the plate's stands 1.34 um clear of the MIM (capm.11), which
# keeps the supply trunk at x = 24.8.
set cx 12.1
set cy [expr {$top - 11.2}]
lay::place XBC [lay::device sky130_fd_pr__cap_mim_m3_1 w 22 l 22] $cx $cy
set fy [comp::laney c2 fall]
lay::rect metal3 [expr {$cx + 11.5}] [expr {$fy - 0.25}] [expr {$cx + 13.0}] [expr {$fy + 0.25}]
lay::via2 [expr {$cx + 12.7}] $fy
dict lappend comp::taps {c2 fall} [expr {$cx + 12.7}]
set vy [comp::laney c1 VDD]
lay::rect metal4 [expr {$cx - 0.5}] [expr {$cy + 10}] [expr {$cx + 0.5}] [expr {$vy + 0.25}]
lay::via3 $cx $vy
lay::via2 $cx $vy

comp::lanes
comp::pin VBP c0 0
comp::pin VDD c1 0
foreach net {HYST INP INN PD} { comp::pin $net c1 $width }
foreach net {OUT VSS BOOST} { comp::pin $net c2 $width }
if {[comp::clashes] > 0} {
    puts "no GDS: wires of different nets touch"
    quit -noprompt
}

lay::finish tispor_comp {VDD VSS PD VBP BOOST INP INN HYST OUT}
quit -noprompt
