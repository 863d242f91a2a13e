# every *.test file runs in its own tclsh, and any failure, skip or missing summary fails the run
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 1
}

set status 0
foreach file $files {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        puts $output
        puts stderr "$name exited with an error"
        set status 1
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts stderr "$name printed no tcltest summary"
        set status 1
    } elseif {$failed > 0 || $skipped > 0 || $total == 0 || $passed != $total} {
        set status 1
    }
}
exit $status
