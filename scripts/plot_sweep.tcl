# ============================================================================
# plot_sweep.tcl    IOUT against pH plot of the typical sweep
# ============================================================================
# Usage: tclsh scripts/plot_sweep.tcl RUN_LOG PNG
source [file join [file dirname [info script]] sweep_table.tcl]

lassign $argv log png
set points [sweep_table::read $log]

file mkdir build
set data [open build/sweep.dat w]
puts "pH      IOUT (uA)"
foreach {ph current} $points {
    puts $data "$ph $current"
    puts [format "%-7.2f %8.3f" $ph $current]
}
close $data

set plot [open build/sweep.gp w]
puts $plot "set terminal pngcairo size 640,420 font 'sans,10'
set output '$png'
set xlabel 'pH'
set ylabel 'IOUT (uA)'
set grid
set key off
set title 'amiph IOUT against pH, extracted core, tt_3v3_27C (sweep bench)' noenhanced
plot 'build/sweep.dat' using 1:2 with linespoints pt 7 lw 2"
close $plot
exec gnuplot build/sweep.gp
