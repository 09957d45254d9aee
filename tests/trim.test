# Production trim search

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]

# Synthetic filter, a second-order Butterworth whose corner moves 1.15% a code from code 16
set codeStep 0.0115
set target [expr {10 * log10(0.5)}]

proc corner {error code} {
    global codeStep
    expr {250e3 * (1 + $error) * (1 + $codeStep * ($code - 16))}
}

proc butterworth_gain {error code} {
    expr {-10 * log10(1 + (250e3 / [corner $error $code]) ** 4)}
}

# Measure the synthetic filter and log each code asked for
proc synthetic_measure {error code} {
    global measured
    lappend measured $code
    butterworth_gain $error $code
}

proc run_search {error} {
    global measured
    set measured {}
    puts "  corner error [format %+.2f%% [expr {100 * $error}]]"
    ::trim::search [list synthetic_measure $error]
}

# Find the code nearest the target by trying every code
proc nearest_code {error} {
    global target
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([butterworth_gain $error $code] - $target) < abs([butterworth_gain $error $best] - $target)} {
            set best $code
        }
    }
    return $best
}

# Find the last code whose corner is below 250 kHz
proc last_below {error} {
    global target
    set last -1
    for {set code 0} {$code < 32} {incr code} {
        if {[butterworth_gain $error $code] < $target} {
            set last $code
        }
    }
    return $last
}

# Corner error that puts an end code a fraction of a step past the crossing
proc end_error {code steps} {
    global codeStep
    set inner [expr {$code == 0 ? 1 : 30}]
    set ratio [expr {(1 + $codeStep * ($inner - 16)) / (1 + $codeStep * ($code - 16))}]
    expr {$ratio ** $steps / (1 + $codeStep * ($code - 16)) - 1}
}

# Corner error set high and low
test trim-1 {a corner 6% high moves the code 5 steps down, MSB first} -body {
    set code [run_search 0.06]
    list $code [nearest_code 0.06] $measured
} -result {11 11 {16 8 12 10 11}}

test trim-2 {a corner 6% low moves the code 6 steps up, past the last code below the crossing} -body {
    # The crossing falls at code 21.55 in corner, but nearer code 22 in dB, so the plain binary
    # search stops one code short and the comparison with code 22 takes it.
    set code [run_search -0.06]
    list $code [nearest_code -0.06] [last_below -0.06]
} -result {22 22 21}

test trim-3 {the code nearest the target across the trim range} -body {
    set misses {}
    foreach error {-0.15 -0.12 -0.09 -0.03 0.01 0.03 0.09 0.12 0.15} {
        if {[run_search $error] != [nearest_code $error]} {
            lappend misses $error
        }
    }
    set misses
} -result {}

# Ends of the trim range
test trim-4 {a corner 25% high or low is out of range} -body {
    set result {}
    foreach error {0.25 -0.25} {
        lappend result [catch {run_search $error} message]
        lappend result [string match {trim: code * out of the trim range} $message]
    }
    set result
} -result {1 1 1 1}

test trim-5 {an end code within half a step of the target is kept} -body {
    list [run_search [end_error 0 0.4]] [run_search [end_error 31 0.4]]
} -result {0 31}

test trim-6 {an end code more than half a step from the target fails} -body {
    set result {}
    foreach code {0 31} {
        lappend result [catch {run_search [end_error $code 0.6]} message] [lindex $message 2]
    }
    set result
} -result {1 0 1 31}

# Measurements that must fail
proc failing_measure {code} {
    error "model run stopped"
}

proc constant_measure {value code} {
    return $value
}

test trim-7 {a measurement that fails stops the search} -body {
    ::trim::search failing_measure
} -returnCodes error -result {trim: measuring code 16 failed: model run stopped}

test trim-8 {a measurement that is not a number stops the search} -body {
    set result {}
    foreach value {-3.1dB NaN {}} {
        lappend result [catch {::trim::search [list constant_measure $value]} message] $message
    }
    set result
} -result {1 {trim: measuring code 16 gave '-3.1dB', which is not a gain in dB} 1 {trim: measuring code 16 gave 'NaN', which is not a gain in dB} 1 {trim: measuring code 16 gave '', which is not a gain in dB}}

cleanupTests
