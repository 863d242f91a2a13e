package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model_fit.tcl]
set cases [file join $here .. .. tests cases model_fit]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# reading a deck's figures
test figure-read {the 10 us fall's assertion reads from the macro's log} -body {
    model_fit::figure [slurp [file join $cases macro.log]] vassert_fast_v
} -result 1.34413

test figure-name-exact {vassert_fast does not stand for vassert_fast_v} -body {
    model_fit::figure "vassert_fast        =  1.344125e+00\n" vassert_fast_v
} -returnCodes error -result {no figure vassert_fast_v}

test figure-garbled {a garbled number fails} -body {
    model_fit::figure [slurp [file join $cases garbled.log]] vassert_fast_v
} -returnCodes error -result {no figure vassert_fast_v}

test figure-missing {a run where nRST never fell has no figure} -body {
    model_fit::figure [slurp [file join $cases missing.log]] vassert_fast_v
} -returnCodes error -result {no figure vassert_fast_v}

# fall response
proc response {vfall fast rate} {
    set result [model_fit::fall_response $vfall $fast $rate]
    list [format %.4g [dict get $result RESPONSE_S]] [dict get $result early]
}

test fall-known {60 mV lost on a 10 us fall from 1.8 V} -body {
    response 1.40 1.34 180e3
} -result {3.333e-07 {}}

test fall-rate {twice the rate halves RESPONSE_S} -body {
    response 1.40 1.34 360e3
} -result {1.667e-07 {}}

test fall-early {an assertion above the threshold gives 0 and is returned as early} -body {
    set result [model_fit::fall_response 1.40 1.41 180e3]
    list [format %.4g [dict get $result RESPONSE_S]] [format %.3f [dict get $result early]]
} -result {0 -0.010}

test fall-garbled {a value that is not a number fails} -body {
    model_fit::fall_response 1.40 1.3x 180e3
} -returnCodes error -result {fast is not a number: 1.3x}

test fall-missing {an empty value fails} -body {
    model_fit::fall_response 1.40 {} 180e3
} -returnCodes error -result {fast is not a number: }

test fall-rate-zero {a fall with no rate fails} -body {
    model_fit::fall_response 1.40 1.34 0
} -returnCodes error -result {the fall rate must be above zero: 0}

# forced time points
test grid-known {a 2 us pace, then a 5 ns grid from its last corner} -body {
    model_fit::grid {{0 4e-6 2e-6} {4e-6 4.01e-6 5e-9}}
} -result {0.000000u 0 2.000000u 1m 4.000000u 0 4.005000u 1m 4.010000u 0}

test grid-gap {a window after a gap starts on its own first corner} -body {
    model_fit::grid {{0 1e-6 1e-6} {5e-6 6e-6 0.5e-6}}
} -result {0.000000u 0 1.000000u 1m 5.000000u 0 5.500000u 1m 6.000000u 0}

test grid-long {thousands of 5 ns steps end exactly on the window's end} -body {
    lrange [model_fit::grid {{400e-6 410e-6 5e-9}}] end-1 end
} -result {410.000000u 0}

test grid-garbled {a step with a unit suffix fails} -body {
    model_fit::grid {{0 4e-6 2u}}
} -returnCodes error -result {step is not a number: 2u}

test grid-short {a window with two values fails} -body {
    model_fit::grid {{0 4e-6}}
} -returnCodes error -result {a grid window is {from to step}: 0 4e-6}

test grid-overlap {windows that overlap fail} -body {
    model_fit::grid {{0 4e-6 2e-6} {3e-6 5e-6 1e-6}}
} -returnCodes error -result {grid windows overlap or run backwards: 3e-6 5e-6 1e-6}

test grid-empty {no windows fail} -body {
    model_fit::grid {}
} -returnCodes error -result {no grid windows}

test pwl-lines {twenty values to a line} -body {
    model_fit::pwl Vgrid grid 0 [model_fit::grid {{0 10e-6 1e-6}}]
} -result "Vgrid grid 0 pwl(0.000000u 0 1.000000u 1m 2.000000u 0 3.000000u 1m 4.000000u 0 5.000000u 1m 6.000000u 0 7.000000u 1m 8.000000u 0 9.000000u 1m\n+ 10.000000u 0)"

# tcltest exits 0 whatever failed, so the counts decide the status
set passed [expr {$::tcltest::numTests(Total) > 0 && $::tcltest::numTests(Passed) == $::tcltest::numTests(Total)}]
cleanupTests
exit [expr {!$passed}]
