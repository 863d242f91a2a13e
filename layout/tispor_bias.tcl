source [file join [file dirname [info script]] common.tcl]
drc off
units microns
load tispor_bias

namespace eval bias {
    variable rows {}
    variable pitch 0.8
    variable gap 0.3
    variable equal {}
    variable span {}
    # Switching nets never run beside the high-impedance detector nets on a neighbouring track
    # or riser. An earlier placement put running_b beside sense, which coupled 11 fF into it,
    # and the detector and run logic oscillated at ss_cross on the extracted netlist.
    variable switching {PD pdb RUN kick kick_b kick_late kick_stack running running_b running_stack run_stack sense_inv}
    variable sensitive {sense sense_gate sense_top sense_hyst stalled stall_* sense_ref_*}
}

proc bias::class {net} {
    variable switching
    variable sensitive
    if {$net in $switching} { return switching }
    foreach pattern $sensitive { if {[string match $pattern $net]} { return sensitive } }
    return plain
}

# VBN is held to VSS by its gates and must not ride beside a net that follows VDD
proc bias::apart {a b} {
    expr {($a eq "VBN" && $b in {VBP VDD}) || ($b eq "VBN" && $a in {VBP VDD})}
}

proc bias::snap {v} { expr {round($v * 200.0) / 200.0} }

proc bias::row {name type dir} {
    variable rows
    lappend rows [dict create name $name type $type dir $dir items {} cursor 0]
}

proc bias::current {key} {
    variable rows
    dict get [lindex $rows end] $key
}

proc bias::at {x} {
    variable rows
    set r [lindex $rows end]
    dict set r cursor $x
    lset rows end $r
}

proc bias::put {item} {
    variable rows
    variable gap
    set r [lindex $rows end]
    set x [dict get $r cursor]
    dict set item x $x
    dict lappend r items $item
    dict set r cursor [expr {$x + [dict get $item w] + $gap}]
    lset rows end $r
}

proc bias::shift {item dx dy} {
    set cells {}
    foreach c [dict get $item cells] {
        lassign $c inst cell x y
        lappend cells [list $inst $cell [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    set rects {}
    foreach r [dict get $item rects] {
        lassign $r layer x0 y0 x1 y1
        lappend rects [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    set vias {}
    foreach v [dict get $item vias] {
        lassign $v kind x y
        lappend vias [list $kind [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    set pins {}
    foreach p [dict get $item pins] {
        lassign $p net x y kind dir
        lappend pins [list $net [expr {$x + $dx}] [expr {$y + $dy}] $kind $dir]
    }
    dict set item cells $cells
    dict set item rects $rects
    dict set item vias $vias
    dict set item pins $pins
    return $item
}

# x on [lo, hi] nearest the middle with every blocker at least need away, or else the farthest
proc bias::clear {lo hi blockers need} {
    set mid [expr {($lo + $hi) / 2.0}]
    if {$lo > $hi} { set lo [set hi $mid] }
    set best $mid
    set bestd -1
    for {set x $lo} {$x <= $hi + 1e-6} {set x [expr {$x + 0.005}]} {
        set d 1e9
        foreach b $blockers { set d [expr {min($d, abs($x - $b))}] }
        set better [expr {$bestd < $need ? $d > $bestd + 1e-6 : $d >= $need && abs($x - $mid) < abs($best - $mid)}]
        if {$better} {
            set best $x
            set bestd $d
        }
    }
    return [list [bias::snap $best] $bestd]
}

# A transistor in its own guard ring with gate contacts on top. nets names each source or drain
# stripe from the left. Stripes and a gate on the ring's rail are tied to the ring in local
# interconnect, and every other terminal becomes a pin.
proc bias::mos {inst kind w l nf nets gate args} {
    set opts [dict merge [dict create dir [bias::current dir] ringpin 1] $args]
    set dir [dict get $opts dir]
    set type [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $kind]
    set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set cell [lay::device $type w $w l $l nf $nf botc 0]
    lassign [lay::layerbox $cell locali] rx0 ry0 rx1 ry1
    lassign [lay::layerbox $cell [expr {$kind eq "p" ? "pdiff" : "ndiff"}]] dx0 dy0 dx1 dy1
    lassign [lay::layerbox $cell metal1 [list $dx0 [expr {$dy1 + 0.01}] $dx1 [expr {$dy1 + 0.6}]]] gx0 gy0 gx1 gy1
    set rects {}
    set pins {}
    set blockers {}
    set ties [dict create top {} bottom {}]
    set pady [bias::snap [expr {($dy0 + $dy1) / 2.0}]]

    # stripes
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$dx0 + 0.145 + $k * ($l + 0.29)}]
        set net [lindex $nets $k]
        if {$net eq $rail} {
            lappend rects [list locali [expr {$x - 0.085}] [expr {$ry0 + 0.05}] [expr {$x + 0.085}] [expr {$dy0 + 0.1}]]
            dict lappend ties bottom $x
        } else {
            lappend pins [list $net $x $pady v1 $dir]
            lappend blockers $x
        }
    }

    # gate, one metal1 bar over every finger's contact
    set gy [expr {($gy0 + $gy1) / 2.0}]
    if {$gate eq $rail} {
        set x [expr {($gx0 + $gx1) / 2.0}]
        lappend rects [list locali [expr {$x - 0.085}] [expr {$gy0 + 0.03}] [expr {$x + 0.085}] [expr {$ry1 - 0.05}]]
        dict lappend ties top $x
    } else {
        lappend rects [list metal1 $gx0 $gy0 $gx1 $gy1]
        lassign [bias::clear [expr {$gx0 + 0.16}] [expr {$gx1 - 0.16}] $blockers 0.36] x d
        if {$d < 0.36} {
            # a short gate bar is lengthened in metal1 to reach a clear spot
            lassign [bias::clear [expr {$rx0 + 0.45}] [expr {$rx1 - 0.45}] $blockers 0.36] x d
            lappend rects [list metal1 [expr {min($gx0, $x - 0.16)}] $gy0 [expr {max($gx1, $x + 0.16)}] $gy1]
        }
        if {$d < 0.36} { error "$inst: no room for the gate contact" }
        lappend pins [list $gate $x $gy g1 $dir]
        lappend blockers $x
    }

    # ring contact, on a tie of the same edge or clear of all of them
    if {[dict get $opts ringpin]} {
        set edge [expr {$dir eq "up" ? "top" : "bottom"}]
        set best {}
        set bestd 0
        set candidates [dict get $ties $edge]
        for {set x [expr {$rx0 + 0.55}]} {$x <= $rx1 - 0.55} {set x [expr {$x + 0.005}]} { lappend candidates $x }
        foreach x $candidates {
            set ok 1
            foreach t [dict get $ties $edge] {
                if {abs($x - $t) > 0.001 && abs($x - $t) < 0.43} { set ok 0 }
            }
            set d 1e9
            foreach b $blockers { set d [expr {min($d, abs($x - $b))}] }
            if {$ok && $d > $bestd + 1e-6} {
                set best $x
                set bestd $d
            }
        }
        if {$bestd >= 0.36} {
            set y [expr {$dir eq "up" ? $ry1 - 0.085 : $ry0 + 0.085}]
            lappend pins [list $rail [bias::snap $best] $y mc $dir]
        }
    }

    set item [dict create kind mos type $kind \
        w [expr {$rx1 - $rx0}] h [expr {$ry1 - $ry0}] \
        cells [list [list $inst $cell 0 0]] rects $rects vias {} pins $pins]
    return [bias::shift $item [expr {-$rx0}] [expr {-$ry0}]]
}

# Bounds of one resistor node: an off pfet above or below an off nfet with their drains on one
# vertical, so a single metal2 line takes both to the node's channel
proc bias::bound {node chain number withn dir} {
    set far [expr {$dir eq "up" ? "down" : "up"}]
    set p [bias::mos Xbound_${chain}_up_$number p 0.42 0.5 1 [list VDD $node] VDD dir $far]
    set n [bias::mos Xbound_${chain}_down_$number n 0.42 0.5 1 [list VSS $node] VSS dir $dir]
    set height [expr {[dict get $n h] + [dict get $p h] + 0.6}]
    if {$dir eq "up"} {
        set n [bias::shift $n 0 [expr {[dict get $p h] + 0.6}]]
    } else {
        set p [bias::shift $p 0 [expr {[dict get $n h] + 0.6}]]
    }
    set pins {}
    foreach pin [dict get $p pins] {
        lassign $pin net x y kind
        lappend pins [list $net $x $y $kind [expr {$net eq $node ? $dir : $far}]]
    }
    set item [dict create kind bound w [dict get $p w] h $height \
        cells [dict get $p cells] rects [dict get $p rects] vias {} pins $pins]
    if {$withn} {
        foreach pin [dict get $n pins] {
            lassign $pin net x y
            if {$net eq $node} { dict lappend item vias [list via1 $x $y] } else { dict lappend item pins $pin }
        }
        dict lappend item cells {*}[dict get $n cells]
        dict lappend item rects {*}[dict get $n rects]
    }
    return $item
}

# The twenty segments and a dummy at each end in one generated array, every bar in the same
# orientation. Loop (L) and detector (S) segments follow the pattern L S S L, so both copies
# share one centroid. Neighbouring ends of one chain are joined in metal1, and ends that
# straddle the other chain in metal2. The dummies are tied to the guard ring and LVS drops them.
proc bias::resistors {} {
    set order {D L1 S1 S2 L2 L3 S3 S4 L4 L5 S5 S6 L6 L7 S7 S8 L8 L9 S9 S10 L10 D}
    set cell [lay::device sky130_fd_pr__res_xhigh_po_0p35 l 90 nx [llength $order]]
    lassign [lay::layerbox $cell locali] rx0 ry0 rx1 ry1
    lassign [lay::layerbox $cell metal1] mx0 my0 mx1 my1
    set bar0 [expr {$mx0 + 0.125}]
    set step 0.83
    set rects {}
    set vias {}
    set pins {}

    # end of chain c's segment k (1 to 10), top or bottom, and its node
    set tail {L pair_source S sense_source}
    set stem {L res_ S sense_res_}
    set ends {}
    foreach c {L S} {
        for {set k 1} {$k <= 10} {incr k} {
            set pos [lsearch -exact $order $c$k]
            set lower [expr {$k == 1 ? [dict get $tail $c] : "[dict get $stem $c][expr {$k - 1}]"}]
            set upper [expr {$k == 10 ? "VSS" : "[dict get $stem $c]$k"}]
            # odd segments run down from their lower node, even ones up
            if {$k % 2} {
                lappend ends [list $lower top $pos] [list $upper bottom $pos]
            } else {
                lappend ends [list $lower bottom $pos] [list $upper top $pos]
            }
        }
    }
    lappend ends [list VSS top 0] [list VSS bottom 0] [list VSS top 21] [list VSS bottom 21]

    # terminal metal1 spans y t0 to t1 at the top, mirrored at the bottom
    set t1 $my1
    set t0 [expr {$my1 - 2.105}]
    set nodes [dict create]
    foreach e $ends {
        lassign $e net side pos
        dict lappend nodes "$net $side" $pos
    }
    dict for {key positions} $nodes {
        lassign $key net side
        set s [expr {$side eq "top" ? 1 : -1}]
        set positions [lsort -integer $positions]
        set xs {}
        foreach pos $positions { lappend xs [expr {$bar0 + $pos * $step}] }
        if {$net eq "VSS"} {
            foreach x $xs {
                lappend rects [list locali [expr {$x - 0.175}] [expr {min($s * ($t1 - 0.2), $s * ($ry1 - 0.12))}] \
                    [expr {$x + 0.175}] [expr {max($s * ($t1 - 0.2), $s * ($ry1 - 0.12))}]]
            }
            continue
        }
        set ys [expr {$s * ($t1 - 0.3)}]
        if {[llength $xs] == 1} {
            lappend pins [list $net [lindex $xs 0] $ys v1 [expr {$s > 0 ? "up" : "down"}]]
            continue
        }
        lassign $xs xa xb
        if {[lindex $positions 1] - [lindex $positions 0] == 1} {
            # neighbours: metal1 join and a tab out past the other chain's metal2
            set yj [expr {$s * ($t0 + 0.25)}]
            set xm [expr {($xa + $xb) / 2.0}]
            set yv [expr {$s * ($t1 + 0.3)}]
            lappend rects [list metal1 [expr {$xa - 0.125}] [expr {$yj - 0.15}] [expr {$xb + 0.125}] [expr {$yj + 0.15}]]
            lappend rects [list metal1 [expr {$xm - 0.115}] [expr {min($yj, $yv)}] [expr {$xm + 0.115}] [expr {max($yj, $yv)}]]
            lappend pins [list $net $xm $yv v1 [expr {$s > 0 ? "up" : "down"}]]
        } else {
            lappend vias [list via1 $xa $ys] [list via1 $xb $ys]
            lappend rects [list metal2 $xa [expr {$ys - 0.13}] $xb [expr {$ys + 0.13}]]
            lappend pins [list $net $xa $ys m2 [expr {$s > 0 ? "up" : "down"}]]
        }
    }
    lappend pins [list VSS $bar0 [expr {$ry1 - 0.085}] mc up]
    set item [dict create kind res w [expr {$rx1 - $rx0}] h [expr {$ry1 - $ry0}] \
        cells [list [list Xres $cell 0 0]] rects $rects vias $vias pins $pins]
    return [bias::shift $item [expr {-$rx0}] [expr {-$ry0}]]
}

# MIM capacitor with the top plate taken out on metal4 and the bottom plate on its own metal3
# strip. Any other metal3 must stay 1.34 um from the MIM (capm.11), so the item carries that
# margin on every side.
proc bias::cap {inst top bottom dir} {
    set cell [lay::device sky130_fd_pr__cap_mim_m3_1 w 3 l 3]
    lassign [lay::layerbox $cell metal3] mx0 my0 mx1 my1
    set cx0 [expr {$mx0 + 0.2}]
    set cy1 [expr {$my1 - 0.2}]
    set cy0 [expr {$my0 + 0.2}]
    set s [expr {$dir eq "up" ? 1 : -1}]
    set ty [expr {$dir eq "up" ? $cy1 + 1.7 : $cy0 - 1.7}]
    set tx [expr {$cx0 + 1.0}]
    set rects [list [list metal4 [expr {$tx - 0.25}] [expr {min(0, $ty)}] [expr {$tx + 0.25}] [expr {max(0, $ty)}]]]
    set vias [list [list via3 $tx $ty] [list via2 $tx $ty] [list via2 [expr {$mx1 - 0.5}] 0]]
    set pins [list [list $top $tx $ty m2 $dir] [list $bottom [expr {$mx1 - 0.5}] 0 m2 $dir]]
    set x0 [expr {$cx0 - 1.4}]
    set y0 [expr {min($cy0 - 1.4, $ty - 0.3)}]
    set y1 [expr {max($cy1 + 1.4, $ty + 0.3)}]
    set item [dict create kind cap w [expr {$mx1 + 0.2 - $x0}] h [expr {$y1 - $y0}] \
        cells [list [list $inst $cell 0 0]] rects $rects vias $vias pins $pins]
    return [bias::shift $item [expr {-$x0}] [expr {-$y0}]]
}

proc bias::gvia {x y} {
    lay::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    lay::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lay::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias::draw {item x0 y0} {
    foreach c [dict get $item cells] {
        lassign $c inst cell x y
        lay::place $inst $cell [bias::snap [expr {$x0 + $x}]] [bias::snap [expr {$y0 + $y}]]
    }
    foreach r [dict get $item rects] {
        lassign $r layer ax ay bx by
        lay::rect $layer [bias::snap [expr {$x0 + $ax}]] [bias::snap [expr {$y0 + $ay}]] \
            [bias::snap [expr {$x0 + $bx}]] [bias::snap [expr {$y0 + $by}]]
    }
    foreach v [dict get $item vias] {
        lassign $v kind x y
        lay::$kind [bias::snap [expr {$x0 + $x}]] [bias::snap [expr {$y0 + $y}]]
    }
}

# Every terminal that is not on its ring's rail is taken on metal2 into the channel above or
# below its row, where each net has a metal3 track. Nets found in more than one channel, and the
# ports, are joined by metal4 risers at the left edge. Channels listed in equal get one height.
# span holds {first last item x}, a tall item placed beside rows first to last, and the channels
# between those rows stop short of it.
proc bias::build {ports} {
    variable rows
    variable pitch
    variable equal
    variable span
    set nrows [llength $rows]
    set first -1
    set last -1
    set tallx 1e9
    if {$span ne ""} { lassign $span first last tall tallx }

    # pins into channels, channel r lying under row r
    set stubs {}
    for {set r 0} {$r < $nrows} {incr r} {
        set i 0
        foreach item [dict get [lindex $rows $r] items] {
            foreach pin [dict get $item pins] {
                lassign $pin net x y kind dir
                lappend stubs [list [expr {$dir eq "up" ? $r + 1 : $r}] $net \
                    [bias::snap [expr {[dict get $item x] + $x}]] $r $i $y $kind $dir]
            }
            incr i
        }
    }
    if {$span ne ""} {
        foreach pin [dict get $tall pins] {
            lassign $pin net x y kind dir
            lappend stubs [list [expr {$dir eq "up" ? $last + 1 : $first}] $net \
                [bias::snap [expr {$tallx + $x}]] tall 0 $y $kind $dir]
        }
    }

    # risers for nets met in more than one channel, and for the ports
    set where [dict create]
    set count [dict create]
    foreach s $stubs {
        lassign $s ch net
        dict set where $net $ch 1
        dict incr count $net
    }
    set risers [dict create]
    set k 0
    set nets [lsort [dict keys $where]]
    # VBN rides beside VSS and VBP beside VDD. Side by side over the full height the two risers
    # coupled 35 fF, which pulled VBN down on every supply fall and starved the loop.
    set order [concat [lmap n $nets {expr {[bias::class $n] eq "switching" ? $n : [continue]}}] VSS VBN \
        [lmap n $nets {expr {[bias::class $n] eq "plain" && $n ni {VBN VBP} ? $n : [continue]}}] VBP VDD \
        [lmap n $nets {expr {[bias::class $n] eq "sensitive" ? $n : [continue]}}]]
    foreach net $order {
        if {[dict exists $risers $net]} continue
        if {[lsearch -exact $ports $net] >= 0 || [dict size [dict get $where $net]] > 1} {
            dict set risers $net [expr {-1.0 - $k * $pitch}]
            incr k
        } elseif {[dict get $count $net] < 2} {
            error "net $net has a single pin"
        }
    }

    # tracks, left edge first. A net whose stub rises from below close to another net's stub
    # falling from above must take the lower track.
    set tracks [dict create]
    set heights {}
    for {set ch 0} {$ch <= $nrows} {incr ch} {
        set extent [dict create]
        set from {up {} down {}}
        foreach s $stubs {
            lassign $s c net x r i y kind dir
            if {$c != $ch} continue
            dict lappend from $dir [list $net $x]
            if {[dict exists $risers $net]} { set x [list $x [dict get $risers $net]] }
            foreach v $x {
                if {[dict exists $extent $net]} {
                    lassign [dict get $extent $net] a b
                    dict set extent $net [list [expr {min($a, $v)}] [expr {max($b, $v)}]]
                } else {
                    dict set extent $net [list $v $v]
                }
            }
        }
        set under [dict create]
        foreach u [dict get $from up] {
            lassign $u lower xu
            foreach d [dict get $from down] {
                lassign $d upper xd
                if {$lower ne $upper && abs($xu - $xd) < 0.36} { dict lappend under $upper $lower }
            }
        }
        set order {}
        dict for {net ab} $extent { lappend order [list $net {*}$ab] }
        set order [lsort -real -index 1 $order]
        set track [dict create]
        set used {}
        for {set t 0} {[llength $order]} {incr t} {
            if {$t > 100} { error "channel $ch: pins face each other in a loop" }
            set end -1e9
            set here {}
            set rest {}
            foreach entry $order {
                lassign $entry net a b
                set ok [expr {$a >= $end + 0.9}]
                if {$ok && [dict exists $under $net]} {
                    foreach lower [dict get $under $net] {
                        if {![dict exists $track $lower] || [dict get $track $lower] >= $t} { set ok 0 }
                    }
                }
                set cls [bias::class $net]
                if {$ok && $t > 0 && $cls ne "plain"} {
                    foreach o [lindex $used [expr {$t - 1}]] {
                        lassign $o n2 a2 b2
                        set c2 [bias::class $n2]
                        if {$c2 ne "plain" && $c2 ne $cls && $a < $b2 + 2.0 && $b > $a2 - 2.0} { set ok 0 }
                    }
                }
                if {$ok && $t > 0} {
                    foreach o [lindex $used [expr {$t - 1}]] {
                        lassign $o n2 a2 b2
                        if {[bias::apart $net $n2] && $a < $b2 + 2.0 && $b > $a2 - 2.0} { set ok 0 }
                    }
                }
                if {$ok} {
                    lappend here $entry
                    set end $b
                    dict set tracks $ch $net [list $t $a $b]
                } else {
                    lappend rest $entry
                }
            }
            foreach entry $here { dict set track [lindex $entry 0] $t }
            lappend used $here
            set order $rest
        }
        set ntrack [llength $used]
        set below [expr {$ch > 0 ? [dict get [lindex $rows [expr {$ch - 1}]] type] : ""}]
        set above [expr {$ch < $nrows ? [dict get [lindex $rows $ch] type] : ""}]
        set least [expr {$below eq "" || $above eq "" ? 0 : $below ne $above || $below eq "x" ? 1.4 : 0.6}]
        lappend heights [expr {max($least, $ntrack * $pitch + 0.4)}]
    }
    set h 0
    foreach ch $equal { set h [expr {max($h, [lindex $heights $ch])}] }
    foreach ch $equal { lset heights $ch $h }

    # stacking
    set bands {}
    set chy [list 0]
    set y [lindex $heights 0]
    for {set r 0} {$r < $nrows} {incr r} {
        set rh 0
        foreach item [dict get [lindex $rows $r] items] { set rh [expr {max($rh, [dict get $item h])}] }
        if {$r == $last} {
            set rh [expr {max($rh, [lindex $bands $first 0] + [dict get $tall h] - $y)}]
        }
        set y [bias::snap $y]
        lappend bands [list $y [bias::snap [expr {$y + $rh}]]]
        set y [expr {$y + $rh}]
        lappend chy [bias::snap $y]
        set y [expr {$y + [lindex $heights [expr {$r + 1}]]}]
    }
    set top [bias::snap $y]

    # devices, rings tied in local interconnect to a close neighbour, and wells
    set xmax 0
    set wells {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        lassign [lindex $bands $r] b0 b1
        set groups {}
        set prev {}
        foreach item [dict get $row items] {
            set x [dict get $item x]
            bias::draw $item $x $b0
            set xmax [expr {max($xmax, $x + [dict get $item w])}]
            if {[dict get $item kind] ne "mos"} {
                set prev {}
                continue
            }
            set px [expr {$prev eq "" ? -1e9 : [dict get $prev x] + [dict get $prev w]}]
            if {$prev ne "" && [dict get $prev type] eq [dict get $item type] && $x - $px < 1.0} {
                lay::rect locali [bias::snap [expr {$px - 0.1}]] [bias::snap [expr {$b0 + 0.6}]] \
                    [bias::snap [expr {$x + 0.1}]] [bias::snap [expr {$b0 + 0.9}]]
                lset groups end [concat [lindex $groups end] [list $item]]
            } else {
                lappend groups [list $item]
            }
            set prev $item
        }
        set well {}
        foreach group $groups {
            if {[dict get [lindex $group 0] type] ne "p"} continue
            set contacts 0
            foreach item $group {
                if {[lsearch -index 3 [dict get $item pins] mc] >= 0} { incr contacts }
            }
            if {!$contacts} { error "pmos next to [dict get [lindex $group 0] x] in row [dict get $row name] have no well contact" }
            set wx0 [bias::snap [expr {[dict get [lindex $group 0] x] - 0.18}]]
            set wx1 [bias::snap [expr {[dict get [lindex $group end] x] + [dict get [lindex $group end] w] + 0.18}]]
            set well [expr {$well eq "" ? [list $wx0 $wx1] : [list [lindex $well 0] $wx1]}]
        }
        lappend wells $well
        if {$well ne ""} {
            lay::rect nwell [lindex $well 0] [bias::snap [expr {$b0 - 0.18}]] [lindex $well 1] [bias::snap [expr {$b1 + 0.18}]]
        }
    }
    for {set r 1} {$r < $nrows} {incr r} {
        set wa [lindex $wells [expr {$r - 1}]]
        set wb [lindex $wells $r]
        if {$wa eq "" || $wb eq ""} continue
        set x0 [expr {max([lindex $wa 0], [lindex $wb 0])}]
        set x1 [expr {min([lindex $wa 1], [lindex $wb 1])}]
        if {$x1 > $x0} { lay::rect nwell $x0 [lindex $bands [expr {$r - 1}] 1] $x1 [lindex $bands $r 0] }
    }
    if {$span ne ""} {
        bias::draw $tall $tallx [lindex $bands $first 0]
        set xmax [expr {max($xmax, $tallx + [dict get $tall w])}]
    }

    # stubs, each clear of every other net's stub in its channel
    set drawn {}
    foreach s $stubs {
        lassign $s ch net x r i y kind
        if {$r eq "tall"} {
            set py [bias::snap [expr {[lindex $bands $first 0] + $y}]]
        } else {
            set py [bias::snap [expr {[lindex $bands $r 0] + $y}]]
        }
        lassign [dict get $tracks $ch $net] t
        set ty [bias::snap [expr {[lindex $chy $ch] + 0.6 + $t * $pitch}]]
        switch $kind {
            v1 { lay::via1 $x $py }
            g1 { bias::gvia $x $py }
            mc { lay::mcon $x $py; lay::via1 $x $py }
        }
        set lo [expr {min($py, $ty)}]
        set hi [expr {max($py, $ty)}]
        lay::rect metal2 [expr {$x - 0.08}] $lo [expr {$x + 0.08}] $hi
        lay::via2 $x $ty
        foreach d $drawn {
            lassign $d dch dnet dx dlo dhi
            if {$dch != $ch || abs($dx - $x) >= 0.45 || $lo - 0.25 >= $dhi || $hi + 0.25 <= $dlo} continue
            if {$dnet ne $net} {
                if {abs($dx - $x) < 0.355} { error "stubs of $net and $dnet too close at x $x in channel $ch" }
            } else {
                # one net's stubs close together are merged where they run side by side
                lay::rect metal2 [expr {min($x, $dx) - 0.14}] [expr {max($lo, $dlo) - 0.185}] \
                    [expr {max($x, $dx) + 0.14}] [expr {min($hi, $dhi) + 0.185}]
            }
        }
        lappend drawn [list $ch $net $x $lo $hi]
    }

    # tracks and risers
    set reach [dict create]
    dict for {ch nets} $tracks {
        dict for {net tab} $nets {
            lassign $tab t a b
            set ty [bias::snap [expr {[lindex $chy $ch] + 0.6 + $t * $pitch}]]
            if {$ch > $first && $ch <= $last && $b > $tallx - 1.0} {
                error "track of $net in channel $ch runs into the tall item"
            }
            lay::rect metal3 [bias::snap [expr {$a - 0.25}]] [expr {$ty - 0.25}] [bias::snap [expr {$b + 0.25}]] [expr {$ty + 0.25}]
            if {![dict exists $risers $net]} continue
            lay::via3 [dict get $risers $net] $ty
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] lo hi
                dict set reach $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
            } else {
                dict set reach $net [list $ty $ty]
            }
        }
    }
    dict for {net rx} $risers {
        lassign [dict get $reach $net] lo hi
        if {[lsearch -exact $ports $net] >= 0} {
            lay::rect metal4 [expr {$rx - 0.15}] [expr {$lo - 0.25}] [expr {$rx + 0.15}] $top
            lay::pin $net metal4 [expr {$rx - 0.15}] [expr {$top - 0.6}] [expr {$rx + 0.15}] $top
        } else {
            lay::rect metal4 [expr {$rx - 0.15}] [expr {$lo - 0.25}] [expr {$rx + 0.15}] [expr {$hi + 0.25}]
        }
    }
    set left [expr {-1.0 - [dict size $risers] * $pitch}]
    puts [format "bias block: %.2f x %.2f um, %d risers, channel heights %s" \
        [expr {$xmax - $left}] $top [dict size $risers] [lmap v $heights {format %.1f $v}]]
}

# kick switches, one 0.5/160 pull in eight segments
bias::row kick_a n up
bias::put [bias::mos Xkick_switch0 n 0.5 20 1 {VBP kick_s1} kick]
bias::put [bias::mos Xkick_switch1 n 0.5 20 1 {kick_s1 kick_s2} kick]
bias::put [bias::mos Xkick_switch2 n 0.5 20 1 {kick_s2 kick_s3} kick]
bias::row kick_b n down
bias::put [bias::mos Xkick_switch5 n 0.5 20 1 {kick_s6 kick_s5} kick]
bias::put [bias::mos Xkick_switch4 n 0.5 20 1 {kick_s5 kick_s4} kick]
bias::put [bias::mos Xkick_switch3 n 0.5 20 1 {kick_s4 kick_s3} kick]
bias::row kick_c n up
bias::put [bias::mos Xkick_switch6 n 0.5 20 1 {kick_s6 kick_s7} kick]
bias::put [bias::mos Xkick_switch7 n 0.5 20 1 {kick_s7 VSS} kick]

# bounds of the resistor's lower nodes, their offsets keeping every drain line clear of the
# array's other pins
set resx 72.0
bias::row bounds_low x up
bias::at [expr {$resx - 4.03}]
foreach k {1 3 5 7 9} {
    bias::put [bias::bound res_$k loop 0$k 1 up]
    bias::put [bias::bound sense_res_$k sense 0$k 1 up]
}

# ratio pair, 3x3 around pair_c in a ring of dummies
set dummy {VSS VSS}
bias::row pair_0 n down
foreach k {0 1 2 3 4} { bias::put [bias::mos Xdummy_0$k n 4 4 1 $dummy VSS] }
bias::row pair_1 n down
bias::put [bias::mos Xdummy_10 n 4 4 1 $dummy VSS]
bias::put [bias::mos Xpair_sw n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xpair_s n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xpair_se n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xdummy_14 n 4 4 1 $dummy VSS]
bias::row pair_2 n down
bias::put [bias::mos Xdummy_20 n 4 4 1 $dummy VSS]
bias::put [bias::mos Xpair_w n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xpair_c n 4 4 1 {VSS VBN} VBN]
bias::put [bias::mos Xpair_e n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xdummy_24 n 4 4 1 $dummy VSS]
bias::row pair_3 n down
bias::put [bias::mos Xdummy_30 n 4 4 1 $dummy VSS]
bias::put [bias::mos Xpair_nw n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xpair_n n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xpair_ne n 4 4 1 {pair_source VBP} VBN]
bias::put [bias::mos Xdummy_34 n 4 4 1 $dummy VSS]
bias::row pair_4 n down
foreach k {0 1 2 3 4} { bias::put [bias::mos Xdummy_4$k n 4 4 1 $dummy VSS] }

# run detector beside the top dummies, its sense node kept inside one channel
bias::at 31.0
bias::put [bias::mos Xsense_inv_n n 0.42 2 1 {VSS sense_inv} sense dir up]
bias::put [bias::mos Xpd_sense n 0.42 0.5 1 {VSS sense} PD dir up]
bias::put [bias::mos Xsense_pair n 4 4 1 {sense sense_source} VBN dir up]
bias::put [bias::mos Xsense_ref_1 n 4 4 1 {sense_gate sense_ref_1} VBN dir up]
bias::put [bias::mos Xsense_ref_2 n 4 4 1 {sense_ref_1 VSS} VBN dir up]
bias::row detector_p p down
bias::put [bias::mos Xsense_inv_p p 0.42 0.5 1 {VDD sense_inv} sense]
bias::put [bias::cap Xsense_cap sense VSS down]
bias::put [bias::mos Xsense_cascode p 2 1 1 {sense_top sense} VSS]
bias::put [bias::mos Xsense_switch p 0.42 0.5 1 {sense_hyst sense_top} sense_inv]
bias::put [bias::mos Xsense_hyst p 2 15 1 {VDD sense_hyst} sense_gate]
bias::put [bias::mos Xsense_mirror p 5 5 1 {VDD sense_top} sense_gate]
bias::put [bias::mos Xsense_diode p 7.8 5 1 {VDD sense_gate} sense_gate]
bias::put [bias::mos Xpd_sense_gate p 0.42 0.5 1 {VDD sense_gate} pdb]

# stall detector and logic
bias::row logic_n n up
bias::put [bias::mos Xstall_sink_4 n 4 4 1 {VSS stall_3} VBN]
bias::put [bias::mos Xstall_sink_3 n 4 4 1 {stall_3 stall_2} VBN]
bias::put [bias::mos Xstall_sink_2 n 4 4 1 {stall_2 stall_1} VBN]
bias::put [bias::mos Xstall_sink_1 n 4 4 1 {stall_1 stalled} VBN]
bias::put [bias::mos Xrunning_nor_nb n 0.42 0.5 1 {VSS running} stalled]
bias::put [bias::mos Xrunning_nor_na n 0.42 0.5 1 {VSS running} sense_inv]
bias::put [bias::mos Xrunning_inv_n n 0.42 0.5 1 {VSS running_b} running]
bias::put [bias::mos Xrun_nor_nb n 0.84 0.15 1 {VSS RUN} running_b]
bias::put [bias::mos Xrun_nor_na n 0.84 0.15 1 {VSS RUN} PD]
bias::put [bias::mos Xkick_nor_nb n 0.42 0.5 1 {VSS kick} running]
bias::put [bias::mos Xkick_nor_na n 0.42 0.5 1 {VSS kick} PD]
bias::put [bias::mos Xkick_inv_n n 0.42 0.5 1 {VSS kick_b} kick]
bias::put [bias::mos Xkick_late_n n 0.42 0.5 1 {VSS kick_late} kick_b]
bias::put [bias::mos Xkick_vbn_switch n 1 0.5 1 {kick_vbn_rep VBN} kick_late]
bias::put [bias::mos Xkick_vbn_replica n 5 1 2 {VSS kick_vbn_rep VSS} VBN]
bias::put [bias::mos Xkick_rep_switch n 1 0.5 1 {kick_rep VBP} kick]
bias::put [bias::mos Xpd_inv_n n 0.42 0.5 1 {VSS pdb} PD]
bias::put [bias::mos Xpd_vbn n 0.42 0.5 1 {VSS VBN} PD]
bias::row logic_p p down
bias::put [bias::mos Xstall_source p 2.5 10 1 {VDD stalled} VBP]
bias::put [bias::mos Xrunning_nor_pa p 0.42 0.5 1 {VDD running_stack} stalled]
bias::put [bias::mos Xrunning_nor_pb p 0.42 0.5 1 {running_stack running} sense_inv]
bias::put [bias::mos Xrunning_inv_p p 0.42 0.5 1 {VDD running_b} running]
bias::put [bias::mos Xrun_nor_pb p 0.42 0.5 1 {run_stack RUN} running_b]
bias::put [bias::mos Xrun_nor_pa p 0.42 0.5 1 {VDD run_stack} PD]
bias::put [bias::mos Xkick_nor_pb p 0.42 0.5 1 {kick_stack kick} running]
bias::put [bias::mos Xkick_nor_pa p 0.42 0.5 1 {VDD kick_stack} PD]
bias::put [bias::mos Xkick_inv_p p 0.42 0.5 1 {VDD kick_b} kick]
bias::put [bias::mos Xkick_late_p p 0.42 0.5 1 {VDD kick_late} kick_b]
bias::put [bias::mos Xkick_vbn_gate p 1 0.5 1 {kick_vbn_src VBN} kick_b]
bias::put [bias::mos Xpd_inv_p p 0.42 0.5 1 {VDD pdb} PD]
bias::put [bias::mos Xpd_vbp p 0.42 0.5 1 {VDD VBP} pdb]

# mirror units interdigitated as AABBBBAA (A the diode, B the output), and the kick sources
bias::row mirror p down
bias::put [bias::mos Xmirror p 5 5 8 {VDD VBP VDD VBN VDD VBN VDD VBP VDD} VBP]
bias::put [bias::mos Xkick_replica p 5 1 4 {VDD kick_rep VDD kick_rep VDD} VBP]
bias::put [bias::mos Xkick_vbn p 10 1 4 {VDD kick_vbn_src VDD kick_vbn_src VDD} VBP]

# bounds of the resistor's upper nodes
bias::row bounds_high x down
bias::at [expr {$resx - 4.23}]
bias::put [bias::bound pair_source loop 00 0 down]
bias::put [bias::bound sense_source sense 00 0 down]
foreach k {2 4 6 8} {
    bias::put [bias::bound sense_res_$k sense 0$k 1 down]
    bias::put [bias::bound res_$k loop 0$k 1 down]
}

set bias::equal {5 6 7 8}
set bias::span [list 4 12 [bias::resistors] $resx]
bias::build {VDD VSS PD VBP VBN RUN}

lay::finish tispor_bias {VDD VSS PD VBP VBN RUN}
quit -noprompt
