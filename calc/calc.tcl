namespace eval calc {
    # thermal voltage kT/q at 27 C
    variable ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    variable columns {id vgs vds vbs vth gm gds vdsat}
    variable regions {weak saturation triode off}
    variable models {nfet_01v8 nfet_01v8_lvt pfet_01v8}

    # region and deviation limits of the checks
    variable off_gate 0.1
    variable off_below -0.5
    variable strong_above 0.05
    variable deviation_limit 40.0
    variable vth_limit 0.015
}

# netlist

proc calc::strip_comment {line} {
    set cut [string first {$} $line]
    if {$cut >= 0} {
        set line [string range $line 0 [expr {$cut - 1}]]
    }
    return [string trim $line]
}

# instance of each block in the macro, keyed by subcircuit name
proc calc::macro_instances {file} {
    set instances [dict create]
    set channel [open $file]
    set text [read $channel]
    close $channel
    foreach raw [split $text \n] {
        set line [strip_comment $raw]
        if {[string match -nocase x* $line]} {
            dict set instances [string tolower [lindex $line end]] [string tolower [lindex $line 0]]
        }
    }
    return $instances
}

# every transistor of the given block files, as dicts with path, block, model, w, l, nf
proc calc::read_netlist {macro_file block_files} {
    variable models
    set instances [macro_instances $macro_file]
    set devices {}
    foreach file $block_files {
        set channel [open $file]
        set text [read $channel]
        close $channel
        set subckt ""
        set number 0
        foreach raw [split $text \n] {
            incr number
            set line [strip_comment $raw]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                error "$file:$number: continuation lines are not read"
            }
            set fields [split [regsub -all {\s+} $line " "] " "]
            switch -nocase -- [lindex $fields 0] {
                .subckt { set subckt [string tolower [lindex $fields 1]]; continue }
                .ends { set subckt ""; continue }
            }
            if {![string match -nocase x* [lindex $fields 0]]} continue
            set model [string tolower [lindex $fields 5]]
            if {![regsub {^sky130_fd_pr__} $model "" short]} continue
            if {$short ni $models} {
                if {[string match *fet* $short]} {
                    error "$file:$number: no constants for $short"
                }
                continue
            }
            if {$subckt eq "" || ![dict exists $instances $subckt]} {
                error "$file:$number: device outside a subcircuit of the macro"
            }
            set device [dict create model $short nf 1 \
                block [regsub {^tispor_} $subckt ""] \
                path [dict get $instances $subckt].[string tolower [lindex $fields 0]]]
            foreach pair [lrange $fields 6 end] {
                lassign [split $pair =] key value
                set key [string tolower $key]
                if {$key in {w l nf}} {
                    if {![string is double -strict $value]} {
                        error "$file:$number: $key=$value is not a number"
                    }
                    dict set device $key $value
                }
            }
            foreach key {w l} {
                if {![dict exists $device $key]} {
                    error "$file:$number: no $key"
                }
            }
            lappend devices $device
        }
    }
    if {[llength $devices] == 0} {
        error "no transistors in $block_files"
    }
    return $devices
}

# ngspice name of a device's BSIM4 instance in the test deck, with the macro as xdut
proc calc::instance {device} {
    return m.xdut.[dict get $device path].msky130_fd_pr__[dict get $device model]
}

# ascii raw file of ngspice, as a dict of name to values at every point
proc calc::read_raw {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set count -1
    set points -1
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {$line eq "Variables:"} break
    }
    if {$count < 1 || $points < 1} {
        error "$file: no variable or point count"
    }
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        set fields [lindex $lines $index]
        incr index
        if {[llength $fields] < 3 || [lindex $fields 0] != $i} {
            error "$file: variable $i not read"
        }
        lappend names [lindex $fields 1]
    }
    if {[lindex $lines $index] ne "Values:"} {
        error "$file: no values after the variables"
    }
    incr index
    set values {}
    foreach line [lrange $lines $index end] {
        if {[string trim $line] eq ""} continue
        lappend values [lindex $line end]
    }
    if {[llength $values] != $count * $points} {
        error "$file: [llength $values] values for $count variables at $points points"
    }
    set data [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            set value [lindex $values [expr {$point * $count + $i}]]
            if {![string is double -strict $value]} {
                error "$file: [lindex $names $i] has a value $value"
            }
            lappend column $value
        }
        dict set data [lindex $names $i] $column
    }
    return $data
}

# last value of a vector, which ngspice may have wrapped in v() or i() by its type
proc calc::raw_value {raw name} {
    foreach key [list $name v($name) i($name)] {
        if {[dict exists $raw $key]} {
            return [lindex [dict get $raw $key] end]
        }
    }
    error "no $name in the simulation"
}

# operating-point table

proc calc::write_op {file devices raw header} {
    variable columns
    set channel [open $file w]
    foreach line $header {
        puts $channel "# $line"
    }
    puts $channel "device $columns"
    foreach device $devices {
        set row [list [dict get $device path]]
        foreach column $columns {
            if {[catch {raw_value $raw @[instance $device]\[$column\]} value]} {
                close $channel
                error $value
            }
            lappend row [format %.6e $value]
        }
        puts $channel [join $row " "]
    }
    puts $channel "end [llength $devices]"
    close $channel
}

# The table must close with its end line and device count, so a truncated file is never read as a short one.
proc calc::read_op {file} {
    variable columns
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set table [dict create]
    set header 0
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$ended} {
            error "$file:$number: text after the end line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$header} {
            if {$fields ne [concat device $columns]} {
                error "$file:$number: header is not \"device $columns\""
            }
            set header 1
            continue
        }
        if {[lindex $fields 0] eq "end"} {
            if {[llength $fields] != 2 || [lindex $fields 1] != [dict size $table]} {
                error "$file:$number: end line does not match [dict size $table] devices"
            }
            set ended 1
            continue
        }
        if {[llength $fields] != [llength $columns] + 1} {
            error "$file:$number: [llength $fields] fields, expected [expr {[llength $columns] + 1}]"
        }
        set name [lindex $fields 0]
        if {[dict exists $table $name]} {
            error "$file:$number: $name appears twice"
        }
        set values [dict create]
        foreach column $columns value [lrange $fields 1 end] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$file:$number: $column of $name is \"$value\", not a number"
            }
            dict set values $column [expr {double($value)}]
        }
        dict set table $name $values
    }
    if {!$header} {
        error "$file: no header"
    }
    if {!$ended} {
        error "$file: no end line, the table is truncated"
    }
    return $table
}

# equations

# threshold with body effect, in the device's own polarity (vsb >= 0 reverse-biases the body)
proc calc::threshold {constants vsb} {
    dict with constants {
        if {$phi2 + $vsb < 0} {
            error "forward body bias $vsb beyond 2phiF"
        }
        return [expr {$vth0 + $gamma * (sqrt($phi2 + $vsb) - sqrt($phi2))}]
    }
}

proc calc::square_law {kp w l vgs vth} {
    set veff [expr {$vgs - $vth}]
    set id [expr {0.5 * $kp * $w / $l * $veff * $veff}]
    set gm [expr {$kp * $w / $l * $veff}]
    return [dict create id $id gm $gm]
}

proc calc::triode {kp w l vgs vth vds} {
    set veff [expr {$vgs - $vth}]
    set id [expr {$kp * $w / $l * ($veff - $vds / 2.0) * $vds}]
    set gds [expr {$kp * $w / $l * ($veff - $vds)}]
    set gm [expr {$kp * $w / $l * $vds}]
    return [dict create id $id gm $gm gds $gds]
}

proc calc::weak {i0 n w l vgs vth vds} {
    variable ut
    set id [expr {$i0 * $w / $l * exp(($vgs - $vth) / ($n * $ut)) * (1.0 - exp(-$vds / $ut))}]
    return [dict create id $id gm [expr {$id / ($n * $ut)}]]
}

# region from the operating point, with the simulator's threshold
proc calc::region {vgs vds vth} {
    variable off_gate
    variable off_below
    variable strong_above
    set veff [expr {$vgs - $vth}]
    if {$vgs < $off_gate || $veff < $off_below} { return off }
    if {$veff < $strong_above} { return weak }
    if {$vds < $veff} { return triode }
    return saturation
}

# hand estimate of one device at the operating point's terminal voltages
proc calc::estimate {constants device op} {
    variable ut
    set w [dict get $device w]
    set l [dict get $device l]
    dict with op {}
    # a device conducting from source to drain is read with its terminals swapped
    if {$vds < 0} {
        set vgs [expr {$vgs - $vds}]
        set vbs [expr {$vbs - $vds}]
        set vds [expr {-$vds}]
        set id [expr {abs($id)}]
        dict set op id $id
    }
    set vth_hand [threshold $constants [expr {-$vbs}]]
    set kp [dict get $constants kp]
    set n [dict get $constants n]
    set va [expr {[dict get $constants va_per_um] * $l}]
    set region [region $vgs $vds $vth]
    set veff [expr {$vgs - $vth_hand}]
    switch $region {
        saturation {
            set hand [square_law $kp $w $l $vgs $vth_hand]
            dict set hand id [expr {[dict get $hand id] * (1.0 + $vds / $va)}]
            set quantity id
        }
        triode {
            set hand [triode $kp $w $l $vgs $vth_hand $vds]
            set quantity gds
        }
        default {
            set hand [weak [dict get $constants i0] $n $w $l $vgs $vth_hand $vds]
            set quantity id
        }
    }
    if {$region eq "saturation" && $veff <= 0} {
        # the hand threshold sits above the gate, so the square law has no current
        set hand [weak [dict get $constants i0] $n $w $l $vgs $vth_hand $vds]
    }
    set id_hand [dict get $hand id]
    if {![dict exists $hand gds]} {
        dict set hand gds [expr {$id_hand / $va}]
    }
    set value [dict get $hand $quantity]
    set measured [dict get $op $quantity]
    if {$measured == 0} {
        set deviation Inf
    } else {
        set deviation [expr {100.0 * ($value - $measured) / abs($measured)}]
    }
    set conducting [expr {$region in {weak saturation}}]
    return [dict create region $region quantity $quantity estimate $value measured $measured \
        deviation $deviation vth_hand $vth_hand vth $vth vgs $vgs vds $vds vbs $vbs \
        gm_id_hand [expr {$conducting ? [dict get $hand gm] / $id_hand : "-"}] \
        gm_id [expr {$conducting && $id > 0 ? $gm / $id : "-"}] \
        ro_hand [expr {$conducting ? $va / $id_hand : "-"}] \
        ro [expr {$conducting && $gds > 0 ? 1.0 / $gds : "-"}]]
}

# likeliest reason for a deviation, from the threshold error and the geometry
proc calc::cause {device result reference_length} {
    variable vth_limit
    set w [expr {[dict get $device w] / [dict get $device nf]}]
    set l [dict get $device l]
    set region [dict get $result region]
    set veff [expr {[dict get $result vgs] - [dict get $result vth]}]
    set dvth [expr {[dict get $result vth] - [dict get $result vth_hand]}]
    if {$region eq "off"} {
        return "leakage, outside the hand model"
    }
    if {abs([dict get $result deviation]) < 10.0} {
        return "-"
    }
    if {$veff > -0.05 && $veff < 0.1} {
        return "moderate inversion"
    }
    if {abs($dvth) >= $vth_limit} {
        if {$l < 0.5 && $dvth < 0 && [dict get $result vds] > 0.5} {
            return "DIBL"
        }
        if {$l < 0.5 && $dvth < 0} {
            return "short-channel effect"
        }
        if {$l < $reference_length && $dvth > 0} {
            return "reverse short-channel effect"
        }
        if {$w < 1.0} {
            return "narrow-width effect"
        }
        if {-[dict get $result vbs] > 0.2} {
            return "body effect"
        }
        return "threshold of the model bin"
    }
    switch $region {
        weak { return "weak-inversion slope" }
        default { return "mobility degradation" }
    }
}

# problems of one device: region and deviation
proc calc::check {intended result} {
    variable deviation_limit
    set problems {}
    if {[dict get $result region] ne $intended} {
        lappend problems "region [dict get $result region], intended $intended"
    }
    if {$intended ne "off" && !(abs([dict get $result deviation]) <= $deviation_limit)} {
        lappend problems "deviation [format %+.0f [dict get $result deviation]] %"
    }
    return $problems
}

# the conducting device of the largest deviation, names breaking ties
proc calc::worst {rows} {
    set best ""
    set best_deviation -1
    foreach row [lsort -index 0 $rows] {
        lassign $row name deviation
        set size [expr {abs($deviation)}]
        if {$size > $best_deviation} {
            set best $name
            set best_deviation $size
        }
    }
    return $best
}

# intended regions, first matching pattern of each device path
proc calc::read_intent {file} {
    variable regions
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set intent {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set pattern [lindex $line 0]
        set region [lindex $line 1]
        if {$region ni $regions} {
            error "$file:$number: region \"$region\" is not one of $regions"
        }
        lappend intent $pattern $region
    }
    return $intent
}

proc calc::intended {intent path} {
    foreach {pattern region} $intent {
        if {[string match $pattern $path]} {
            return $region
        }
    }
    error "no intended region for $path"
}

# value with an SI prefix and the given significant digits
proc calc::eng {value unit {digits 3}} {
    if {$value == 0} {
        return "0 $unit"
    }
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        return "$value $unit"
    }
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {max(-18, min(9, $exponent))}]
    set prefix [dict get {-18 a -15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G} $exponent]
    set scaled [expr {$value / pow(10, $exponent)}]
    set decimals [expr {max(0, $digits - 1 - int(floor(log10(abs($scaled)))))}]
    return "[format %.${decimals}f $scaled] $prefix$unit"
}

# constants table written by calc/fit.tcl
proc calc::read_constants {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set constants [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "$file:$number: [llength $fields] fields, expected 9"
        }
        set values [dict create]
        foreach key {length kp vth0 gamma phi2 va_per_um n i0} value [lrange $fields 1 end] {
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
                error "$file:$number: $key is \"$value\""
            }
            dict set values $key $value
        }
        dict set constants [lindex $fields 0] $values
    }
    return $constants
}

# every device of the netlist against its operating point, in netlist order
proc calc::evaluate {devices constants intent table} {
    set names [lmap device $devices {dict get $device path}]
    foreach name [dict keys $table] {
        if {$name ni $names} {
            error "$name is in the operating point but not in the netlist"
        }
    }
    set rows {}
    foreach device $devices {
        set name [dict get $device path]
        if {![dict exists $table $name]} {
            error "$name has no operating point"
        }
        set model [dict get $device model]
        if {![dict exists $constants $model]} {
            error "no constants for $model"
        }
        set op [dict get $table $name]
        set result [estimate [dict get $constants $model] $device $op]
        set region [intended $intent $name]
        dict set result device $name
        dict set result block [dict get $device block]
        dict set result intended $region
        dict set result cause [cause $device $result [dict get $constants $model length]]
        dict set result problems [check $region $result]
        lappend rows $result
    }
    return $rows
}
