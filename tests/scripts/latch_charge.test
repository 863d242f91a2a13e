package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts latch_charge.tcl]

# a log as the deck prints it, every state held unless a sample is changed
proc sample_lines {{changes {}}} {
    set lines {}
    foreach level $latch_charge::levels {
        foreach step $latch_charge::steps {
            foreach state {1 0} {
                for {set index 0} {$index <= 6} {incr index} {
                    set rst [expr {$state ? $level : 1e-9}]
                    set bod 1e-9
                    set key [list $state $level $step $index]
                    if {[dict exists $changes $key]} {
                        lassign [dict get $changes $key] rst bod
                    }
                    lappend lines "sample $state $level $step $index $rst $bod $level"
                }
            }
        }
    }
    return $lines
}

proc log_text {lines} {
    return "Circuit: latch critical charge\n[join $lines \n]\nTotal analysis time (seconds) = 12.5\n"
}

proc results {cases} {
    set count [dict create held 0 flipped 0 unread 0]
    foreach case $cases {
        dict incr count [lindex $case 3]
    }
    return $count
}

# known input
test held-all {a log with every state kept gives 96 held cases} -body {
    set parsed [latch_charge::parse_log [log_text [sample_lines]]]
    results [latch_charge::judge [dict get $parsed samples]]
} -result {held 96 flipped 0 unread 0}

test analysis-time {the analysis time is read} -body {
    dict get [latch_charge::parse_log [log_text [sample_lines]]] seconds
} -result 12.5

# rst_q falls after the third pulse of state one at 0.93 V and 10 us steps, so that case
# flips and the three after it were not run from the written state
test one-flip {a lost state flips its case and leaves the later ones unread} -body {
    set lines [sample_lines [dict create {1 0.93 10u 3} {1e-9 1e-9} {1 0.93 10u 4} {1e-9 1e-9} \
        {1 0.93 10u 5} {1e-9 1e-9} {1 0.93 10u 6} {1e-9 1e-9}]]
    set cases [latch_charge::judge [dict get [latch_charge::parse_log [log_text $lines]] samples]]
    list [results $cases] [lsearch -inline -index 3 $cases flipped]
} -match glob -result {{held 92 flipped 1 unread 3} {0.93 10u +rst_fb flipped *}}

test between-rails {a node left between the rails counts as a flip} -body {
    set lines [sample_lines [dict create {0 1.71 2u 6} {0.9 1e-9}]]
    results [latch_charge::judge [dict get [latch_charge::parse_log [log_text $lines]] samples]]
} -result {held 95 flipped 1 unread 0}

test write-failed {a state that was never written leaves its six cases unread} -body {
    set lines [sample_lines [dict create {1 0.8 2u 0} {1e-9 0.8}]]
    results [latch_charge::judge [dict get [latch_charge::parse_log [log_text $lines]] samples]]
} -result {held 90 flipped 0 unread 6}

test closed-bod-high {bod_q high with the enables closed is a lost state in state two too} -body {
    set lines [sample_lines [dict create {0 1.2 10u 0} {1e-9 1.2}]]
    results [latch_charge::judge [dict get [latch_charge::parse_log [log_text $lines]] samples]]
} -result {held 90 flipped 0 unread 6}

# bod_q rises after its own pulse in state two, so bod_fb after it was not run from the written state
test bod-flip-state-two {bod_q rising after its pulse in state two is a flip of +bod_q} -body {
    set lines [sample_lines [dict create {0 0.8 2u 5} {1e-9 0.8} {0 0.8 2u 6} {1e-9 0.8}]]
    set cases [latch_charge::judge [dict get [latch_charge::parse_log [log_text $lines]] samples]]
    list [results $cases] [lsearch -inline -index 3 $cases flipped]
} -match glob -result {{held 94 flipped 1 unread 1} {0.8 2u +bod_q flipped *}}

test deck-signs {pulses on the reset latch follow the state, on the brown-out latch they do not} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /nokit
} -body {
    set text [latch_charge::deck [dict create name tt process tt temp 27 res nom cap nom] default ""]
    lmap line [lsearch -all -inline -glob [split $text \n] Binject*] {
        regexp {xout\.(\w+) i=[^*]+\*\((-?1)\)(\*\(2\*v\(state\)-1\))?\*v} $line -> node sign state
        list $node $sign [expr {$state ne ""}]
    }
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
} -result {{rst_store 1 1} {rst_q -1 1} {rst_fb 1 1} {bod_store -1 0} {bod_q 1 0} {bod_fb -1 0}}

# missing input
test missing-sample {a transient that printed nothing leaves its cases unread} -body {
    set lines [lsearch -all -inline -not -glob [sample_lines] "sample 0 1.2 10u *"]
    results [latch_charge::judge [dict get [latch_charge::parse_log [log_text $lines]] samples]]
} -result {held 90 flipped 0 unread 6}

test empty-log {a log without samples leaves every case unread} -body {
    results [latch_charge::judge [dict get [latch_charge::parse_log [log_text {}]] samples]]
} -result {held 0 flipped 0 unread 96}

test missing-time {a log without an analysis time fails} -body {
    latch_charge::parse_log [join [sample_lines] \n]
} -returnCodes error -result {no analysis time}

test missing-options {a configuration without an options line fails} -setup {
    set file [makeFile "\[spice\]\ninit = \[\]\n" spice_no_options.toml]
} -body {
    latch_charge::project_options $file
} -cleanup {
    removeFile spice_no_options.toml
} -returnCodes error -match glob -result {no options line in *}

test missing-corners {a limits file without corners fails} -setup {
    set file [makeFile "kind = \"models\"\n" limits_no_corners.toml]
} -body {
    latch_charge::corners $file
} -cleanup {
    removeFile limits_no_corners.toml
} -returnCodes error -match glob -result {no corners in *}

# garbled input
test garbled-short {a sample line with a field missing fails} -body {
    latch_charge::parse_log [log_text [list "sample 1 0.8 2u 0 0.8 1e-9"]]
} -returnCodes error -match glob -result {garbled sample line: *}

test garbled-number {a sample line with a word for a number fails} -body {
    latch_charge::parse_log [log_text [list "sample 1 0.8 2u 0 nan 1e-9 0.8"]]
} -returnCodes error -match glob -result {not a number in sample line: *}

test garbled-state {a sample line with an unknown state fails} -body {
    latch_charge::parse_log [log_text [list "sample 2 0.8 2u 0 0.8 1e-9 0.8"]]
} -returnCodes error -match glob -result {garbled sample line: *}

test measure-not-run {the value a measure keeps when it fails is refused} -body {
    latch_charge::parse_log [log_text [list "sample 1 0.8 2u 0 -1e9 1e-9 0.8"]]
} -returnCodes error -match glob -result {a measure did not run: *}

test repeated-sample {a sample printed twice fails} -body {
    latch_charge::parse_log [log_text [list "sample 1 0.8 2u 0 0.8 1e-9 0.8" "sample 1 0.8 2u 0 0.8 1e-9 0.8"]]
} -returnCodes error -match glob -result {repeated sample: *}

test corner-without-temp {a corner without a temperature fails} -setup {
    set file [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\n" limits_no_temp.toml]
} -body {
    latch_charge::corners $file
} -cleanup {
    removeFile limits_no_temp.toml
} -returnCodes error -match glob -result {a corner in * has no temp}

# the project's own files
test project-corners {the five corners and their passives are read from the limits} -body {
    set result {}
    foreach corner [latch_charge::corners [file join $latch_charge::root signoff tispor.limits.toml]] {
        lappend result [dict get $corner name]/[dict get $corner process]/[dict get $corner res]/[dict get $corner temp]
    }
    set result
} -result {tt/tt/nom/27 ss_cold/ss/high/0 ff_hot/ff/low/70 ss_cross/ss/low/0 ff_cross/ff/high/70}

set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
exit [expr {$failed > 0 || $skipped > 0}]
