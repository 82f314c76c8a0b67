#!/usr/bin/env tclsh
# Unit tests of the project's own measurement code and logic.
package require tcltest 2.5

set here [file normalize [file dirname [info script]]]
set listed_misses {}
set misses_file [file join $here known_misses.txt]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend listed_misses [lindex $line 0]
        }
    }
    close $handle
}

# Listed misses still run, and are printed, but do not fail the run
set failures {}
set totals [dict create passed 0 failed 0 skipped 0]
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file -verbose e 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "error: [file tail $file] printed no tcltest totals"
        lappend failures [file tail $file]
        continue
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    foreach name [regexp -all -inline -line {^==== (\S+) .* FAILED} $output] {
        if {[string match "====*" $name]} continue
        if {$name in $listed_misses} {
            puts "listed miss: $name"
        } else {
            lappend failures $name
        }
    }
    dict incr totals failed $failed
}

puts "tests: [dict get $totals passed] passed, [dict get $totals failed] failed, [dict get $totals skipped] skipped"
if {[llength $failures]} {
    puts "unlisted failures: $failures"
    exit 1
}
