# Tests of the feedthrough fit
package require tcltest 2.5
namespace import ::tcltest::*

set fit_script [file join [file dirname [file normalize [info script]]] .. benches feedthrough_fit.tcl]
source $fit_script

# A held difference on the deck's grid: 1 ns steps from 240 ns to 2240 ns
proc synthetic {db offset slope phase} {
    set pi [expr {acos(-1)}]
    set amplitude [expr {1.4 * pow(10, $db / 20.0)}]
    set samples {}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {240e-9 + $step * 1e-9}]
        set value [expr {$offset + $slope * ($time - 240e-9) + $amplitude * sin(2 * $pi * 1e6 * $time + $phase)}]
        lappend samples [list $time $value]
    }
    return $samples
}

proc write_samples {name samples} {
    set lines {}
    foreach sample $samples {
        lappend lines [format " %.8e  %.8e " {*}$sample]
    }
    return [makeFile [join $lines \n] $name]
}

# fit
test fit-known-tone {-75 dB under an offset and a droop comes back within 0.1 dB} -body {
    set fit [feedthrough::fit_tone [synthetic -75 0.012 -4e3 0.7] 1e6]
    expr {abs([feedthrough::to_db [dict get $fit amplitude]] + 75) < 0.1}
} -result 1

test fit-slope-sign {the slope is fitted with its own sign and size} -body {
    set fit [feedthrough::fit_tone [synthetic -75 0.012 -4e3 0.7] 1e6]
    expr {abs([dict get $fit slope] + 4e3) < 40}
} -result 1

test fit-twice-larger {a tone 6.02 dB larger reads 6.02 dB higher} -body {
    set small [feedthrough::to_db [dict get [feedthrough::fit_tone [synthetic -80 0 0 0] 1e6] amplitude]]
    set large [feedthrough::to_db [dict get [feedthrough::fit_tone [synthetic [expr {-80 + 20 * log10(2)}] 0 0 0] 1e6] amplitude]]
    expr {abs($large - $small - 20 * log10(2)) < 0.01}
} -result 1

test fit-from-file {samples read back from a file fit the same} -body {
    set path [write_samples ft_code_0.txt [synthetic -72 -0.003 2e3 2.1]]
    set fit [feedthrough::fit_tone [feedthrough::read_samples $path] 1e6]
    expr {abs([feedthrough::to_db [dict get $fit amplitude]] + 72) < 0.1}
} -cleanup {
    removeFile ft_code_0.txt
} -result 1

# best code and minima
test pick-falling {best code found with the figures in one order} -body {
    feedthrough::best_code {-60 -62 -70 -81 -75 -66}
} -result 3

test pick-rising {best code found with the figures reversed} -body {
    feedthrough::best_code [lreverse {-60 -62 -70 -81 -75 -66}]
} -result 2

test minima-single {a valley has one local minimum} -body {
    feedthrough::local_minima {-60 -65 -72 -79 -74 -70}
} -result 1

test minima-double {two valleys are both counted} -body {
    feedthrough::local_minima {-60 -75 -70 -78 -74 -80}
} -result 3

# inputs that must fail
test read-missing {a missing file fails} -body {
    feedthrough::read_samples [file join [temporaryDirectory] no_such_code.txt]
} -returnCodes error -match glob -result {cannot read *}

test read-empty {an empty file fails} -body {
    feedthrough::read_samples [makeFile {} empty.txt]
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*too few to fit}

test read-garbled {a value that is not a number fails} -body {
    set lines [split [viewFile [write_samples garbled.txt [synthetic -75 0 0 0]]] \n]
    lset lines 100 " 3.4e-07  nan(ind) "
    feedthrough::read_samples [makeFile [join $lines \n] garbled.txt]
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 101: not a number*}

test read-one-column {a row without its value fails} -body {
    feedthrough::read_samples [makeFile " 2.4e-07\n 2.41e-07\n" short.txt]
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*expected time and value*}

test main-missing-code {the whole fit fails when one code's file is missing} -body {
    set directory [makeDirectory run]
    for {set code 0} {$code < 15} {incr code} {
        set handle [open [file join $directory ft_code_$code.txt] w]
        foreach sample [synthetic -70 0 0 0] {
            puts $handle [format " %.8e  %.8e " {*}$sample]
        }
        close $handle
    }
    set result [catch {exec tclsh $::fit_script $directory} output]
    list $result [string match "*error: cannot read*ft_code_15.txt*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

cleanupTests
