#!/usr/bin/env tclsh
# Hold-mode feedthrough per trim code from the held top-plate difference of the feedthrough deck.
package require math::linearalgebra

namespace eval feedthrough {
    variable tone_hz 1e6
    variable amplitude_v 1.4
    variable codes 16
}

# samples of one code
proc feedthrough::read_samples {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set samples {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] < 2} {
            error "$path line $row: expected time and value, got '$line'"
        }
        lassign $fields time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "$path line $row: not a number in '$line'"
        }
        lappend samples [list $time $value]
    }
    if {[llength $samples] < 8} {
        error "$path holds [llength $samples] samples, too few to fit"
    }
    return $samples
}

# Least-squares fit of offset, slope and the tone's sine and cosine. Time is taken from the first
# sample and in microseconds to keep the columns of the same order.
proc feedthrough::fit_tone {samples frequency} {
    set pi [expr {acos(-1)}]
    set origin [lindex $samples 0 0]
    set rows {}
    set values {}
    foreach sample $samples {
        lassign $sample time value
        set phase [expr {2 * $pi * $frequency * $time}]
        lappend rows [list 1.0 [expr {($time - $origin) * 1e6}] [expr {sin($phase)}] [expr {cos($phase)}]]
        lappend values $value
    }
    lassign [math::linearalgebra::leastSquaresSVD $rows $values] offset slope_per_us sine cosine
    return [dict create offset $offset slope [expr {$slope_per_us * 1e6}] \
        amplitude [expr {hypot($sine, $cosine)}] sine $sine cosine $cosine]
}

proc feedthrough::to_db {amplitude} {
    variable amplitude_v
    if {$amplitude <= 0} {
        error "fitted amplitude $amplitude is not positive"
    }
    return [expr {20 * log10($amplitude / $amplitude_v)}]
}

# lowest figure, first code on a tie
proc feedthrough::best_code {figures} {
    set best 0
    for {set code 1} {$code < [llength $figures]} {incr code} {
        if {[lindex $figures $code] < [lindex $figures $best]} {
            set best $code
        }
    }
    return $best
}

# codes whose figure is below every neighbour
proc feedthrough::local_minima {figures} {
    set count 0
    set last [expr {[llength $figures] - 1}]
    for {set code 0} {$code <= $last} {incr code} {
        set here [lindex $figures $code]
        if {$code > 0 && $here >= [lindex $figures $code-1]} continue
        if {$code < $last && $here >= [lindex $figures $code+1]} continue
        incr count
    }
    return $count
}

proc feedthrough::main {directory} {
    variable tone_hz
    variable codes
    set figures {}
    for {set code 0} {$code < $codes} {incr code} {
        set samples [read_samples [file join $directory ft_code_$code.txt]]
        set fit [fit_tone $samples $tone_hz]
        set db [to_db [dict get $fit amplitude]]
        lappend figures $db
        puts [format "ft_code_%d_db = %.3f" $code $db]
    }
    set best [best_code $figures]
    puts [format "ft_best_db = %.3f" [lindex $figures $best]]
    puts "ft_best_code = $best"
    puts "ft_local_minima = [local_minima $figures]"
}

if {[info script] eq $::argv0} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } elseif {[llength $argv] == 1} {
        set directory [lindex $argv 0]
    } else {
        puts stderr "error: set SIGNOFF_DIR or give the run folder"
        exit 1
    }
    if {[catch {feedthrough::main $directory} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
