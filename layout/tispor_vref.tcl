source [file join [file dirname [info script]] common.tcl]
drc off
units microns
load tispor_vref

# mirror unit, four fingers of 5 um
set p [lay::mos XMP sky130_fd_pr__pfet_01v8 0 13.5 5 5 4 viagb 100]
lassign [dict get $p diff] px0 py0 px1 py1
lassign [dict get $p gate] gx0 gy0 gx1 gy1
lassign [dict get $p ring] rx0 ry0 rx1 ry1
set pmid [expr {($py0 + $py1) / 2}]
# sources down to the n-tap ring
foreach k {0 2 4} {
    set x [lindex [dict get $p sd] $k]
    lay::rect metal1 [expr {$x - 0.115}] [expr {$ry0 + 0.1}] [expr {$x + 0.115}] [expr {$py0 + 0.5}]
}
# drains
foreach k {1 3} { lay::via1 [lindex [dict get $p sd] $k] $pmid }
lay::rect metal2 [expr {[lindex [dict get $p sd] 1] - 0.13}] [expr {$pmid - 0.16}] \
    [expr {[lindex [dict get $p sd] 3] + 0.13}] [expr {$pmid + 0.16}]
lay::pin VBP metal1 $gx0 $gy0 $gx1 $gy1
lay::pin VDD metal1 [expr {$rx0 + 0.3}] $ry0 [expr {$rx1 - 0.3}] [expr {$ry0 + 0.17}]

# lvt segments, XMN1 on the left
set n1 [lay::mos XMN1 sky130_fd_pr__nfet_01v8_lvt -11.5 8 0.9 20 1 viagb 100]
set n2 [lay::mos XMN2 sky130_fd_pr__nfet_01v8_lvt 11.5 8 0.9 20 1 viagb 100]
lassign [dict get $n1 diff] ax0 ay0 ax1 ay1
lassign [dict get $n1 gate] agx0 agy0 agx1 agy1
lassign [dict get $n2 gate] bgx0 bgy0 bgx1 bgy1
lassign [dict get $n1 ring] arx0 ary0 arx1 ary1
lassign [dict get $n2 ring] brx0 bry0 brx1 bry1
lassign [dict get $n1 sd] a0 a1
lassign [dict get $n2 sd] b0 b1
set nmid [expr {($ay0 + $ay1) / 2}]
# gates and XMN1's drain
lay::rect metal1 $agx0 $agy0 $bgx1 $agy1
lay::rect metal1 [expr {$a0 - 0.115}] [expr {$ay1 - 0.3}] [expr {$agx0 + 0.3}] $agy1
# mid
lay::rect metal1 [expr {$a1 - 0.115}] [expr {$nmid - 0.115}] [expr {$b0 + 0.115}] [expr {$nmid + 0.115}]
# XMN2's source down to the joined p-tap rings
lay::rect metal1 [expr {$b1 - 0.115}] [expr {$bry0 + 0.1}] [expr {$b1 + 0.115}] [expr {$ay0 + 0.3}]
lay::pin VSS metal1 [expr {$arx0 + 0.3}] $ary0 [expr {$brx1 - 0.3}] [expr {$ary0 + 0.17}]

# vref from the drains to the gates
lay::via1 0 [expr {($agy0 + $agy1) / 2}]
lay::pin VREF metal2 -0.13 [expr {($agy0 + $agy1) / 2}] 0.13 $pmid

# hold capacitor
# The metal3 island that takes VREF down from the top plate must stand 1.34 um clear of the
# MIM (capm.11), and the bottom plate is tapped on a metal3 tab beside it.
set cy -11
lay::place XCR [lay::device sky130_fd_pr__cap_mim_m3_1 w 27 l 27] 0 $cy
lay::rect metal4 -0.5 [expr {$cy + 12.5}] 0.5 [expr {$cy + 16.3}]
lay::via3 0 [expr {$cy + 16}]
lay::via2 0 [expr {$cy + 16}]
lay::rect metal2 -0.13 [expr {$cy + 16}] 0.13 [expr {($agy0 + $agy1) / 2}]
lay::rect metal3 14.0 [expr {$cy - 0.5}] 15.5 [expr {$cy + 0.5}]
lay::via2 15.2 $cy
lay::via1 15.2 [expr {$bry0 + 0.085}]
lay::rect metal2 15.07 $cy 15.33 [expr {$bry0 + 0.085}]

lay::finish tispor_vref {VDD VSS VBP VREF}
quit -noprompt
