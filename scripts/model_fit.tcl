namespace eval model_fit {}

# a figure printed by a deck as "name = number", which must be there
proc model_fit::figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

proc model_fit::numbers {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} { error "$name is not a number: $value" }
    }
}

# RESPONSE_S from the macro's slow-fall threshold and its assertion on a fall at rate V/s
# The model asserts RESPONSE_S after VDD passes VFALL, so it loses RESPONSE_S times the rate. A
# loss under zero is returned as early and gives 0, because the model cannot assert early.
proc model_fit::fall_response {vfall fast rate} {
    numbers vfall $vfall fast $fast rate $rate
    if {$rate <= 0} { error "the fall rate must be above zero: $rate" }
    set loss [expr {$vfall - $fast}]
    set early [expr {$loss < 0 ? $loss : ""}]
    return [dict create RESPONSE_S [expr {max($loss, 0.0) / $rate}] early $early]
}

# corners of a source that force the solver's time points
# Each window is {from to step} in seconds. A breakpoint falls on every step from each window's
# start to its end, and the source alternates between 0 and 1 mV. Times are counted in
# picoseconds so that thousands of steps add no round-off.
proc model_fit::grid {windows} {
    if {[llength $windows] == 0} { error "no grid windows" }
    set points {}
    set last -1
    foreach window $windows {
        if {[llength $window] != 3} { error "a grid window is {from to step}: $window" }
        lassign $window from to step
        numbers from $from to $to step $step
        set from [expr {round($from * 1e12)}]
        set to [expr {round($to * 1e12)}]
        set step [expr {round($step * 1e12)}]
        if {$step <= 0} { error "grid step under 1 ps: $window" }
        if {$to <= $from} { error "grid window ends before it starts: $window" }
        if {$from < $last} { error "grid windows overlap or run backwards: $window" }
        for {set time [expr {$from == $last ? $from + $step : $from}]} {$time <= $to} {incr time $step} {
            lappend points $time
        }
        set last [lindex $points end]
    }
    set pwl {}
    set level 0
    foreach time $points {
        lappend pwl [format %.6fu [expr {$time / 1e6}]] [expr {$level ? "1m" : "0"}]
        set level [expr {!$level}]
    }
    return $pwl
}

# a PWL source on several lines, ten corners to a line
proc model_fit::pwl {name plus minus points} {
    set text "$name $plus $minus pwl("
    for {set index 0} {$index < [llength $points]} {incr index 20} {
        if {$index > 0} { append text "\n+ " }
        append text [join [lrange $points $index [expr {$index + 19}]]]
    }
    return "$text)"
}
