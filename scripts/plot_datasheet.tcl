# ============================================================================
# plot_datasheet.tcl    wake-up and offset plots of the datasheet
# ============================================================================
# Usage: tclsh scripts/plot_datasheet.tcl SIGNOFF_FOLDER WHOLE_FOLDER DOC_FOLDER
# (the runs of signoff/amiph.toml and of runs/whole.toml)
source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] log_table.tcl]

lassign $argv root whole doc
set work build/plots
file mkdir $work

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

proc gnuplot {path script} {
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path
}

# ----------------------------------------------------------------------------
# Wake-up at the typical corner
# ----------------------------------------------------------------------------
set columns {wake_t_us wake_iout_ua wake_ready_v wake_bias_en_v wake_fol_en_v}
set rows [log_table::read [file join $whole spec top tt_3v3_27C run.log] $columns 200]
write_data $work/wake.dat $rows

gnuplot $work/wake.gp "set terminal pngcairo size 640,480 font 'sans,10' noenhanced
set output '$doc/wake.png'
set multiplot layout 2,1 title 'amiph wake-up at pH 4.01, extracted core, tt_3v3_27C (top bench)'
set grid
set xrange \[0:45\]
set ylabel 'IOUT (uA)'
set key off
plot '$work/wake.dat' using 1:2 with lines lw 2
set xlabel 'time from PD release (us)'
set ylabel 'level (V)'
set key top left
plot '$work/wake.dat' using 1:4 with lines lw 2 title 'bias_en', \\
     '' using 1:5 with lines lw 2 title 'fol_en', \\
     '' using 1:3 with lines lw 2 title 'READY'
unset multiplot"

# ----------------------------------------------------------------------------
# Offset histogram
# ----------------------------------------------------------------------------
set offsets [figures::values $root offset offset_mv samples]
set bin 0.5
set counts [dict create]
foreach value $offsets {
    set centre [expr {$bin * round($value / $bin)}]
    dict incr counts $centre
}
set bars {}
foreach centre [lsort -real [dict keys $counts]] {
    lappend bars [list $centre [dict get $counts $centre]]
}
write_data $work/offset.dat $bars
set mean  [figures::stat mean $offsets]
set sigma [figures::stat sigma $offsets]

set title [format {amiph input-referred offset, %d samples, extracted core, tt_3v3_27C (offset bench)\nmean %.2f mV, sigma %.2f mV} \
    [llength $offsets] $mean $sigma]
gnuplot $work/offset.gp "set terminal pngcairo size 640,420 font 'sans,10' noenhanced
set output '$doc/offset.png'
set title \"$title\"
set xlabel 'offset (mV)'
set ylabel 'samples'
set grid
set key off
set boxwidth $bin * 0.9
set style fill solid 0.6
plot '$work/offset.dat' using 1:2 with boxes"

puts "wrote $doc/wake.png and $doc/offset.png"
