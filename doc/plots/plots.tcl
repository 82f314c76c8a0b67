#!/usr/bin/env tclsh
# Writes the datasheet's PNG plots from the logs of a signoff run (default build/signoff/sar_adc).
set run [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/sar_adc"}]
set here [file dirname [file normalize [info script]]]
set work [file join build plots]
file mkdir $work

proc figures {path pattern} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all -inline -line $pattern $text]
}

# feedthrough against trim code, one column a corner
set corners {tt ss_cold ff_hot}
set table [dict create]
foreach corner $corners {
    set log [file join $run spec feedthrough $corner post.log]
    foreach {- code value} [figures $log {^ft_code_(\d+)_db\s*=\s*(\S+)}] {
        dict set table $code $corner $value
    }
}
set handle [open [file join $work feedthrough.dat] w]
foreach code [lsort -integer [dict keys $table]] {
    set row $code
    foreach corner $corners {
        lappend row [dict get $table $code $corner]
    }
    puts $handle [join $row " "]
}
close $handle

# DC transfer at each corner
foreach corner $corners {
    set log [file join $run spec dc_sweep $corner run.log]
    set points [dict create]
    foreach {- kind index value} [figures $log {^(vin|code)_(\d+)\s*=\s*(\S+)}] {
        dict set points $index $kind $value
    }
    set handle [open [file join $work dc_$corner.dat] w]
    foreach index [lsort -integer [dict keys $points]] {
        puts $handle "[dict get $points $index vin] [dict get $points $index code]"
    }
    close $handle
}

set script [open [file join $work plots.gp] w]
puts $script "set terminal pngcairo size 640,400 font ',10'
set grid
set key top center
set output '[file join $here feedthrough.png]'
set title 'Hold-mode feedthrough against trim code (extracted sampling core)'
set xlabel 'trim code'
set ylabel 'feedthrough (dB)'
set xrange \[-0.5:15.5\]
plot '[file join $work feedthrough.dat]' using 1:2 with linespoints title 'tt', \\
     '' using 1:3 with linespoints title 'ss\\_cold', \\
     '' using 1:4 with linespoints title 'ff\\_hot', \\
     -72 with lines dashtype 2 title 'limit'
set output '[file join $here dc_transfer.png]'
set title 'Whole converter, DC inputs (transistors, extracted sampling core)'
set xlabel 'differential input (V)'
set ylabel 'code'
set key top left
set xrange \[-1.5:1.5\]
set yrange \[0:1023\]
plot '[file join $work dc_tt.dat]' using 1:2 with points pointtype 7 title 'tt', \\
     '[file join $work dc_ss_cold.dat]' using 1:2 with points pointtype 6 title 'ss\\_cold', \\
     '[file join $work dc_ff_hot.dat]' using 1:2 with points pointtype 4 title 'ff\\_hot'"
close $script
exec gnuplot [file join $work plots.gp]
puts "plots: wrote [file join $here feedthrough.png] and [file join $here dc_transfer.png]"
