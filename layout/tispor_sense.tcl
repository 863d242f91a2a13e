source [file join [file dirname [info script]] common.tcl]
drc off
units microns
load tispor_sense

# stack nodes from the header down, one divider device and one capacitor between neighbours
set nodes {top mid VSENSE VSS}

namespace eval sense {}

# source or drain stripe k of a placed transistor down to the metal1 bar of its guard ring
proc sense::tie {dev k} {
    set x [lindex [dict get $dev sd] $k]
    set ry0 [lindex [dict get $dev ring] 1]
    set dy0 [lindex [dict get $dev diff] 1]
    lay::rect metal1 [expr {$x - 0.115}] [expr {$ry0 + 0.1}] [expr {$x + 0.115}] [expr {$dy0 + 0.2}]
}

proc sense::mid {dev} {
    lassign [dict get $dev diff] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2}]
}

# rails
set vss_y -10.4
set vdd_y -7.8
set hold_y -2.8

# capacitors side by side, bottom edges of the MIM on y = 0, each unit placed by its MIM's right edge
set right 21
set caps {}
foreach k {1 2 3} w {22.6 22.1 21.85} {
    set cap [lay::device sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    lassign [lay::layerbox $cap mimcap] mx0 my0 mx1 my1
    lassign [lay::layerbox $cap metal3] bx0 by0 bx1 by1
    if {$k > 1} {
        set right [expr {$prev_edge + 1.5 + ($mx0 - $bx0) + ($mx1 - $mx0)}]
    }
    set cx [expr {$right - $mx1}]
    lay::place XC$k $cap $cx [expr {-$my0}]
    set prev_edge [expr {$cx + $bx1}]
    lappend caps [dict create right $right x $cx \
        top [lay::layerbox $cap metal4 [list $mx0 $my0 [expr {$mx1 + 0.1}] $my1]] \
        strip [lay::layerbox $cap metal4 [list [expr {$mx1 + 0.3}] $my0 $bx1 $my1]]]
}

# each bottom plate's strip to the next top plate
foreach a [lrange $caps 0 1] b [lrange $caps 1 2] {
    set x0 [expr {[dict get $a x] + [lindex [dict get $a strip] 0]}]
    set x1 [expr {[dict get $b x] + [lindex [dict get $b top] 0] + 0.5}]
    lay::rect metal4 $x0 1 $x1 2
}

# divider devices, each under its own capacitor with its discharge device on the left
# The metal3 landings stand 1.75 um below the MIM, clear of the 1.34 um of capm.11.
set k 0
foreach cap $caps {
    incr k
    set r [dict get $cap right]
    set m [lay::mos XM$k sky130_fd_pr__pfet_01v8 [expr {$r - 1}] -6.64 5 0.5 1 viagb 100]
    set d [lay::mos XMD$k sky130_fd_pr__nfet_01v8 [expr {$r - 5}] -4.445 0.42 0.5 1 viagb 100]
    lassign [dict get $m sd] xs xd
    set dy1 [lindex [dict get $m diff] 3]
    lassign [dict get $m gate] gx0 gy0 gx1 gy1
    set ys [sense::mid $d]

    # source and well, from the top plate
    sense::tie $m 0
    lay::rect metal4 [expr {$xs - 0.25}] -2.25 [expr {$xs + 0.25}] 0.5
    lay::via3 $xs -2
    lay::via2 $xs -2
    lay::rect metal2 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] -2
    lay::via1 $xs $ys

    # drain and gate, from the bottom plate
    lay::rect metal1 [expr {$gx1 - 0.3}] [expr {$dy1 - 0.3}] [expr {$xd + 0.115}] $gy1
    lay::rect metal3 [expr {$r + 0.35}] -2.25 [expr {$r + 0.85}] 0
    lay::via2 [expr {$r + 0.6}] -2
    lay::rect metal2 [expr {$xd - 0.13}] -2.13 [expr {$r + 0.6}] -1.87
    set yd [expr {$dy1 - 1.0}]
    lay::via1 $xd $yd
    lay::rect metal2 [expr {$xd - 0.13}] $yd [expr {$xd + 0.13}] -2

    # discharge
    set nd [lindex [dict get $d sd] 1]
    lassign [dict get $d gate] hx0 hy0 hx1 hy1
    lassign [dict get $d ring] qx0 qy0 qx1 qy1
    sense::tie $d 0
    lay::via1 $nd $ys
    lay::rect metal2 $nd [expr {$ys - 0.13}] $xs [expr {$ys + 0.13}]
    lay::rect metal1 $hx0 $hy0 $hx1 [expr {$hold_y + 0.15}]
    set hold_end $hx1
    set x [expr {($qx0 + $qx1) / 2}]
    lay::rect metal1 [expr {$x - 0.2}] $vss_y [expr {$x + 0.2}] [expr {$qy0 + 0.2}]

    # node label on the source, the tap as a port
    set name [lindex $nodes [expr {$k - 1}]]
    if {$name eq "VSENSE"} {
        lay::pin VSENSE metal2 [expr {$xs - 0.13}] -3.4 [expr {$xs + 0.13}] -3.1
    } else {
        box values [expr {$xs - 0.13}] -3.4 [expr {$xs + 0.13}] -3.1
        label $name c metal2
    }
    dict set placed $k [dict create xd $xd yd $yd nd $nd]
}

# the last device's drain and gate to ground
set xd [dict get $placed 3 xd]
lay::via1 $xd $vss_y
lay::rect metal2 [expr {$xd - 0.13}] $vss_y [expr {$xd + 0.13}] [dict get $placed 3 yd]

# hold logic, p above n in three columns: PD, pd_b, RUN
set xa 0
set xb 4
set xc 8
set pi1 [lay::mos XPI1 sky130_fd_pr__pfet_01v8 $xa -6.75 0.42 0.5 1 viagb 100]
set hp2 [lay::mos XHP2 sky130_fd_pr__pfet_01v8 $xb -6.75 0.42 0.5 1 viagb 100]
set hp1 [lay::mos XHP1 sky130_fd_pr__pfet_01v8 $xc -6.75 0.42 0.5 1 viagb 100]
set pi2 [lay::mos XPI2 sky130_fd_pr__nfet_01v8 $xa -9.4 0.42 0.5 1 viagb 100]
set hn2 [lay::mos XHN2 sky130_fd_pr__nfet_01v8 $xb -9.4 0.42 0.5 1 viagb 100]
set hn1 [lay::mos XHN1 sky130_fd_pr__nfet_01v8 $xc -9.4 0.42 0.5 1 viagb 100]
sense::tie $pi1 0
sense::tie $hp2 0
sense::tie $hp1 1
sense::tie $pi2 0
sense::tie $hn2 0
set yp [sense::mid $pi1]
set yn [sense::mid $pi2]

# gates, each column joined on metal2
foreach x [list $xa $xb $xc] {
    lay::via1 [expr {$x - 0.1}] -8.9
    lay::via1 [expr {$x - 0.1}] -6.2
    lay::rect metal2 [expr {$x - 0.23}] -8.9 [expr {$x + 0.03}] -6.2
}
lay::pin PD metal2 [expr {$xa - 0.23}] -7.7 [expr {$xa + 0.03}] -7.4
lay::pin RUN metal2 [expr {$xc - 0.23}] -7.7 [expr {$xc + 0.03}] -7.4

# pd_b
foreach y [list $yp $yn] {
    lay::via1 [expr {$xa + 0.395}] $y
    lay::rect metal2 [expr {$xa + 0.395}] [expr {$y - 0.13}] [expr {$xb - 0.1}] [expr {$y + 0.13}]
}
lay::rect metal2 [expr {$xb - 0.23}] [expr {$yn - 0.13}] [expr {$xb + 0.03}] -8.9

# hold_stack
lay::rect metal1 [expr {$xb + 0.28}] [expr {$yn - 0.115}] [expr {$xc - 0.28}] [expr {$yn + 0.115}]

# hold, up to its line over the divider
lay::rect metal1 [expr {$xb + 0.28}] [expr {$yp - 0.115}] [expr {$xc - 0.28}] [expr {$yp + 0.115}]
foreach {x y} [list [expr {$xb + 0.395}] $yp [expr {$xc + 0.395}] $yn] {
    lay::via1 $x $y
    lay::via1 $x $hold_y
    lay::rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $hold_y
}

# header
set xh 12.5
set mh [lay::mos XMH sky130_fd_pr__pfet_01v8 $xh -4.42 2 0.5 1 viagb 100]
sense::tie $mh 0
lassign [dict get $mh gate] hx0 hy0 hx1 hy1
lay::rect metal1 $hx0 $hy0 $hx1 [expr {$hold_y + 0.15}]
set x [lindex [dict get $mh sd] 1]
set y [sense::mid $mh]
lay::via1 $x $y
lay::rect metal2 $x [expr {$y - 0.13}] [dict get $placed 1 nd] [expr {$y + 0.13}]
lassign [dict get $mh ring] qx0 qy0 qx1 qy1
lay::rect metal1 [expr {$xh - 0.2}] $vdd_y [expr {$xh + 0.2}] [expr {$qy0 + 0.2}]

# hold line
lay::rect metal1 [expr {$xb + 0.265}] [expr {$hold_y - 0.15}] $hold_end [expr {$hold_y + 0.15}]

# supply rails
lay::pin VDD metal1 [expr {$xa - 1}] [expr {$vdd_y - 0.2}] [expr {$xh + 0.3}] [expr {$vdd_y + 0.2}]
lay::pin VSS metal1 [expr {$xa - 1}] [expr {$vss_y - 0.2}] [expr {$xd + 0.5}] [expr {$vss_y + 0.2}]

lay::finish tispor_sense {VDD VSS PD RUN VSENSE}
quit -noprompt
