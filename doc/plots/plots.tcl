#!/usr/bin/env tclsh
# Writes the datasheet's PNG plots from the logs of a signoff run and of the model records
# (defaults build/signoff/sar_adc and build/signoff/model_records).
set run [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/sar_adc"}]
set records [expr {$argc > 1 ? [lindex $argv 1] : "build/signoff/model_records"}]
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

# endpoint-fit error of the DC points at each corner
foreach corner $corners {
    set points [dict create]
    set log [file join $run spec dc_sweep $corner command.log]
    foreach {- index value} [figures $log {^vin_(\d+)\s*=\s*(\S+)}] {
        dict set points $index vin $value
    }
    foreach {- index value} [figures $log {^err_(\d+)_lsb\s*=\s*(\S+)}] {
        dict set points $index error $value
    }
    set handle [open [file join $work dc_$corner.dat] w]
    foreach index [lsort -integer [dict keys $points]] {
        if {![dict exists $points $index error] || ![dict exists $points $index vin]} {
            error "plots: DC point $index at $corner lacks its input or its error"
        }
        puts $handle "[dict get $points $index vin] [dict get $points $index error]"
    }
    close $handle
}

# model records at ff_hot: both spectra, DNL and INL
foreach name {spectrum.txt spectrum_low.txt linearity.txt} {
    set path [file join $records spec model_records ff_hot $name]
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    file copy -force $path [file join $work $name]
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
set output '[file join $here dc_error.png]'
set title 'Whole converter, error after endpoint fit (transistors, extracted sampling core)'
set xlabel 'differential input (V)'
set ylabel 'error (LSB)'
set key top left
set xrange \[-1.5:1.5\]
set yrange \[-2.5:2.5\]
plot '[file join $work dc_tt.dat]' using 1:2 with linespoints pointtype 7 title 'tt', \\
     '[file join $work dc_ss_cold.dat]' using 1:2 with linespoints pointtype 6 title 'ss\\_cold', \\
     '[file join $work dc_ff_hot.dat]' using 1:2 with linespoints pointtype 4 title 'ff\\_hot', \\
     2 with lines dashtype 2 title 'limit', -2 with lines dashtype 2 notitle
set output '[file join $here spectrum.png]'
set title 'Model at ff\\_hot, 16384 points, 0.99988 MHz full-scale tone, trimmed'
set xlabel 'frequency (MHz)'
set ylabel 'power (dBc)'
set key off
set xrange \[0:1.02\]
set yrange \[-130:5\]
plot '[file join $work spectrum.txt]' using 1:2 with lines linewidth 0.5
set output '[file join $here spectrum_low.png]'
set title 'Model at ff\\_hot, 16384 points, 0.20007 MHz full-scale tone, trimmed'
plot '[file join $work spectrum_low.txt]' using 1:2 with lines linewidth 0.5
set output '[file join $here linearity.png]'
set title 'Model at ff\\_hot, DNL and INL after endpoint fit, noise off'
set xlabel 'code'
set ylabel 'LSB'
set key top right
set xrange \[0:1023\]
set yrange \[-1:1\]
plot '[file join $work linearity.txt]' using 1:2 with lines title 'DNL', \\
     '' using 1:3 with lines title 'INL'"
close $script
exec gnuplot [file join $work plots.gp]
puts "plots: wrote feedthrough.png, dc_error.png, spectrum.png, spectrum_low.png and linearity.png in $here"
