#!/usr/bin/env tclsh
# usage: tclsh scripts/datasheet_plots.tcl VALUES_CSV OUTPUT_DIR

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {$argc != 2} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl VALUES_CSV OUTPUT_DIR"
    exit 1
}
lassign $argv values_path output_dir
set corners {tt ss_cold ff_hot ss_cross ff_cross}

proc fail {message} {
    puts stderr "datasheet plots: $message"
    exit 1
}

foreach tool {ngspice gnuplot} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on the PATH"}
}
file mkdir $output_dir

# threshold rows of a signoff run
proc read_thresholds {path} {
    global corners
    if {![file exists $path]} {fail "no $path"}
    set channel [open $path]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {fail "unexpected header in $path: $header"}
    set table [dict create]
    while {[gets $channel line] >= 0} {
        set fields [split $line ,]
        if {[llength $fields] != 5} {fail "unparsed line in $path: $line"}
        lassign $fields row where value unit netlist
        if {$row ni {falling_threshold rising_threshold falling_threshold_mismatch rising_threshold_mismatch}} continue
        if {![string is double -strict $value]} {fail "not a number in $path: $line"}
        set corner [lindex $where 0]
        if {$corner ni $corners} {fail "unknown corner in $path: $line"}
        dict lappend table "$row $corner" $value
    }
    close $channel
    foreach corner $corners {
        foreach row {falling_threshold rising_threshold} {
            if {![dict exists $table "$row $corner"]} {fail "$path has no $row at $corner"}
        }
    }
    foreach row {falling_threshold_mismatch rising_threshold_mismatch} {
        if {[llength [dict get $table "$row tt"]] == 0} {fail "$path has no $row samples"}
    }
    return $table
}

# copy of a bench deck with its measurements replaced by one wrdata line
# The copy runs in the bench's own folder, because the deck includes cells.spice from there and
# ngspice reads .spiceinit only from the working directory.
proc waveform {bench folder vectors tran} {
    set directory build/signoff/tispor.sim.$bench/spec/$bench/$folder
    set deck $directory/run.sp
    set init build/signoff/tispor.sim.$bench/spice/.spiceinit
    foreach path [list $deck $init] {
        if {![file exists $path]} {fail "no $path, run signoff sim signoff/tispor.toml $bench --corner tt first"}
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set cut [string first "\n.control" $text]
    if {$cut < 0} {fail "no .control block in $deck"}

    set data [file normalize $directory/datasheet.dat]
    file delete $data
    set channel [open $directory/datasheet.sp w]
    puts $channel [string range $text 0 $cut]
    puts $channel ".control"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "save [join $vectors]"
    puts $channel $tran
    puts $channel "wrdata $data [join $vectors]"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    file copy -force $init $directory/.spiceinit

    puts "ngspice: $directory/datasheet.sp"
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b datasheet.sp > datasheet.log 2>@1}]
    cd $here
    if {$status || ![file exists $data] || [file size $data] == 0} {
        fail "no waveform from $directory/datasheet.sp, see $directory/datasheet.log"
    }
    return $data
}

proc gnuplot {name script} {
    global output_dir
    set path build/datasheet/$name.gp
    set channel [open $path w]
    puts $channel "set terminal pngcairo size 640,400 font 'sans,9' linewidth 1.2"
    puts $channel "set output '[file join $output_dir $name.png]'"
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {fail "gnuplot $path: $message"}
    puts "wrote [file join $output_dir $name.png]"
}

# stacked panels against time in us, the last one with the time axis
proc stacked {name data start title panels} {
    set count [llength $panels]
    set script "set multiplot layout $count,1 title '$title' margins 0.11,0.97,0.11,0.92 spacing 0,0.025\n"
    append script "set grid xtics ytics lc rgb '#dddddd'\nset key off\nset ytics 1\nset yrange \[-0.2:2.1\]\n"
    set index 0
    foreach panel $panels {
        lassign $panel column label color
        incr index
        if {$index == $count} {
            append script "set format x '%g'\nset xlabel 'time (us)'\n"
        } else {
            append script "set format x ''\nunset xlabel\n"
        }
        append script "set ylabel '$label'\n"
        append script "plot '$data' every ::1 using ((\$1-$start)*1e6):$column with lines lc rgb '$color'\n"
    }
    append script "unset multiplot\n"
    gnuplot $name $script
}

file mkdir build/datasheet
set table [read_thresholds $values_path]

# thresholds over the corners, mismatch spread at tt
set channel [open build/datasheet/thresholds.dat w]
set index 0
foreach corner $corners {
    set fall [lindex [dict get $table "falling_threshold $corner"] 0]
    set rise [lindex [dict get $table "rising_threshold $corner"] 0]
    puts $channel "$index $corner $fall $rise"
    incr index
}
close $channel
set fall_samples [lsort -real [dict get $table "falling_threshold_mismatch tt"]]
set rise_samples [lsort -real [dict get $table "rising_threshold_mismatch tt"]]
set channel [open build/datasheet/mismatch.dat w]
puts $channel "-0.25 [lindex $fall_samples 0] [lindex $fall_samples end] [lindex $rise_samples 0] [lindex $rise_samples end]"
close $channel
gnuplot thresholds [string map [list @samples [llength $fall_samples]] {
set title 'Thresholds at the five corners, core extracted'
set xrange [-0.6:4.5]
set yrange [1.05:1.73]
set ylabel 'VDD (V)'
set xtics ('tt' 0, 'ss\_cold' 1, 'ff\_hot' 2, 'ss\_cross' 3, 'ff\_cross' 4)
set grid ytics lc rgb '#dddddd'
set key bottom left box opaque
set object 1 rect from -0.6,1.20 to 4.5,1.58 fc rgb '#e8f0e8' fs solid noborder behind
set label 1 'falling window 1.20 to 1.58 V' at 2.6,1.215 tc rgb '#406040'
set arrow 1 from -0.6,1.67 to 4.5,1.67 nohead dt 2 lc rgb '#a03030'
set label 2 'rising limit 1.67 V' at 2.6,1.69 tc rgb '#a03030'
plot 'build/datasheet/thresholds.dat' using 1:3 with points pt 7 ps 1.2 lc rgb '#2060a0' title 'falling', \
     '' using 1:4 with points pt 5 ps 1.2 lc rgb '#c06020' title 'rising', \
     'build/datasheet/mismatch.dat' using 1:(($2+$3)/2):2:3 with yerrorbars pt -1 lc rgb '#2060a0' title 'falling, @samples samples at tt', \
     '' using 1:(($4+$5)/2):4:5 with yerrorbars pt -1 lc rgb '#c06020' title 'rising, @samples samples at tt'
}]

# power-up, droop, brown-out and recovery
set data [waveform powerup tt {v(vdd) v(nrst) v(bod) v(ready)} "tran 0.1u 1200u 0 2u"]
stacked powerup $data 0 "powerup bench at tt, core extracted, levels in V" {
    {2 VDD #000000} {3 nRST #2060a0} {4 BOD #c03030} {5 READY #208040}
}

# wake-up from the first PD fall at 200 us
set data [waveform wake tt {v(pd) v(xdut.run) v(ready) v(nrst) v(bod)} "tran 0.1u 300u 180u 2u"]
stacked wakeup $data 200.001e-6 "wake bench at tt, core extracted, PD falls at 0, levels in V" {
    {2 PD #000000} {3 RUN #806020} {4 READY #208040} {5 nRST #2060a0} {6 BOD #c03030}
}

# 10 us fall of the ramp bench, from t6 = 10.72 ms
# The whole run is written, 10 ms rise included, because the datasheet reads the slow rise too.
set data [waveform ramp tt_tramp_10u {v(vdd) v(nrst) v(xdut.vsense) v(xdut.vref) v(bod) v(ready)} "tran 0.1u 10.78m 0 2u"]
set vfall [lindex [dict get $table "falling_threshold tt"] 0]
gnuplot fall_10us [string map [list @data $data @vfall $vfall] {
set title 'ramp bench, 10 us fall at tt, core extracted'
set xlabel 'time from the start of the fall (us)'
set ylabel 'V'
set xrange [-2:14]
set xtics 2
set yrange [-0.1:2.0]
set grid xtics ytics lc rgb '#dddddd'
set key top right box opaque
set arrow 1 from -2,@vfall to 14,@vfall nohead dt 2 lc rgb '#606060'
set label 1 sprintf('falling threshold %.3f V', @vfall) at 4.5,@vfall+0.06 tc rgb '#606060'
plot '@data' every ::1 using (($1-10.72e-3)*1e6):2 with lines lc rgb '#000000' title 'VDD', \
     '' every ::1 using (($1-10.72e-3)*1e6):3 with lines lc rgb '#2060a0' title 'nRST', \
     '' every ::1 using (($1-10.72e-3)*1e6):4 with lines lc rgb '#808080' title 'VSENSE', \
     '' every ::1 using (($1-10.72e-3)*1e6):5 with lines dt 3 lc rgb '#c06020' title 'VREF'
}]
