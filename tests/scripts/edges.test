package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts edges.tcl]

# tables are written under build/, never beside the sources
set scratch [file join $here .. .. build tests edges]
file mkdir $scratch
configure -tmpdir $scratch

set header "time v(vdd) v(nrst) v(bod) v(ready) inside"

# one table row a list: time vdd nrst bod ready inside
proc table {name rows {first {}}} {
    global header
    if {$first eq ""} {set first $header}
    set lines [list $first]
    foreach row $rows {lappend lines [join $row " "]}
    return [makeFile [join $lines \n] $name]
}

# nRST released, asserted again and released at 1 V, BOD the other way round
set chatter [table chatter.txt {
    {0.0 1.0 0.0 0.0 0.0 0}
    {1.0 1.0 0.0 1.0 1.0 1}
    {2.0 1.0 1.0 0.0 1.0 1}
    {3.0 1.0 0.2 0.9 1.0 1}
    {4.0 1.0 0.9 0.1 1.0 1}
    {5.0 1.0 0.9 0.1 1.0 1}
}]

test chatter-nrst {two releases and one assertion between them} -body {
    edges::count [edges::read_table $chatter] v(nrst)
} -result {2 1}

test chatter-bod {BOD crosses the other way} -body {
    edges::count [edges::read_table $chatter] v(bod)
} -result {1 2}

test chatter-report {figures by name} -body {
    edges::main [list -edges $chatter]
} -result "nrst_falls = 1\nnrst_rises = 2\nbod_rises = 1\nbod_falls = 2"

# the window, and a point on the level
set window [table window.txt {
    {0.0 1.8 1.8 0.0 1.8 0}
    {1.0 1.8 0.0 0.0 1.8 0}
    {2.0 1.8 0.0 0.0 1.8 1}
    {3.0 1.8 0.9 0.0 1.8 1}
    {4.0 1.8 0.0 0.0 1.8 1}
    {5.0 1.8 1.8 0.0 1.8 1}
    {6.0 1.8 0.0 0.0 1.8 0}
}]

test window-edges {edges outside the window and a touch of the level do not count} -body {
    edges::count [edges::read_table $window] v(nrst)
} -result {1 0}

test window-columns-in-any-order {columns are found by name} -body {
    set path [table reordered.txt {
        {1 0.0 1.0 1.0 1.0 0.0}
        {1 1.0 1.0 0.0 1.0 0.0}
    } "inside time v(vdd) v(nrst) v(ready) v(bod)"]
    edges::count [edges::read_table $path] v(nrst)
} -result {0 1}

# outputs while READY is low, in percent of VDD
set early [table early.txt {
    {0.0 0.05 0.04 0.0 0.0 0}
    {1.0 0.8 0.0 0.02 0.0 1}
    {2.0 1.0 0.25 0.1 0.0 1}
    {3.0 1.2 0.0 0.3 0.0 1}
    {4.0 1.4 1.4 1.4 1.4 1}
}]

test ready-low-peak {nRST at 0.25 of 1 V and BOD at 0.3 of 1.2 V, READY high ignored} -body {
    format %.3f [edges::ready_low_peak [edges::read_table $early]]
} -result 25.000

test ready-low-peak-reversed {same answer with the rows reversed} -body {
    format %.3f [edges::ready_low_peak [lreverse [edges::read_table $early]]]
} -result 25.000

test ready-low-floor {VDD under 0.1 V counts as 0.1 V} -body {
    set path [table floor.txt {
        {0.0 0.05 0.02 0.0 0.0 1}
        {1.0 0.05 0.0 0.0 0.0 1}
    }]
    format %.3f [edges::ready_low_peak [edges::read_table $path]]
} -result 20.000

test ready-never-low {a window where READY is never low fails} -body {
    edges::main [list -ready $window]
} -returnCodes error -result {READY is never low inside the window}

test two-tables {one option a table, figures in the order given} -body {
    edges::main [list -ready $early -edges $chatter]
} -result "ready_low_pct = 25\nnrst_falls = 1\nnrst_rises = 2\nbod_rises = 1\nbod_falls = 2"

test markdown-row {counts and peak as one table row} -body {
    edges::main [list -row ss_cold $early]
} -result "| ss_cold | 1 | 0 | 1 | 0 | 25 |"

test signoff-folder {a relative table is read from SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file dirname $chatter]
} -body {
    edges::main [list -edges [file tail $chatter]]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result "nrst_falls = 1\nnrst_rises = 2\nbod_rises = 1\nbod_falls = 2"

test odd-arguments {an option without its table} -body {
    edges::main [list -edges]
} -returnCodes error -match glob -result {usage: *}

test unknown-option {a misspelt option} -body {
    edges::main [list -edge $chatter]
} -returnCodes error -result {unknown option -edge}

# inputs that must fail
test missing-file {no table} -body {
    edges::main [list -edges [file join [temporaryDirectory] absent.txt]]
} -returnCodes error -match glob -result {no table *}

test missing-column {a table without BOD} -body {
    edges::main [list -edges [table nobod.txt {{0 1 1 1 1}} "time v(vdd) v(nrst) v(ready) inside"]]
} -returnCodes error -match glob -result {no column v(bod) *}

test short-line {a line cut short} -body {
    edges::main [list -edges [table short.txt {{0 1 1 0 1 1} {1 1 1 0 1}}]]
} -returnCodes error -match glob -result {line 3 of * has 5 fields, expected 6}

test garbled-number {a field that is not a number} -body {
    edges::main [list -edges [table garbled.txt {{0 1 1 0 1 1} {1 1 1x 0 1 1}}]]
} -returnCodes error -match glob -result {line 3 of *: 1x is not a number}

test header-only {a table without rows} -body {
    edges::main [list -edges [table empty.txt {}]]
} -returnCodes error -match glob -result {no data in *}

test empty-window {a window of fewer than two points} -body {
    edges::main [list -edges [table outside.txt {{0 1 1 0 1 0} {1 1 1 0 1 1}}]]
} -returnCodes error -match glob -result {fewer than two points inside the window *}

set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
