# Block parameter fits

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure blockfit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Magnitudes of a two-pole opamp: gain a0, dominant pole fp, second pole f2, on a decade grid
proc two_pole {a0 fp f2} {
    set frequencies {}
    set magnitudes {}
    for {set exponent 20} {$exponent <= 90} {incr exponent} {
        set f [expr {10 ** ($exponent / 10.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {$a0 / sqrt(1 + ($f / $fp) ** 2) / sqrt(1 + ($f / $f2) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

# DC points of ve = e0 + (vo + k3 vo^3 + k5 vo^5) / gain over outputs from -0.6 V to 0.6 V
proc odd_points {gain k3 k5 e0} {
    set outputs {}
    set inputs {}
    for {set index -12} {$index <= 12} {incr index} {
        set vo [expr {$index * 0.05}]
        lappend outputs $vo
        lappend inputs [expr {$e0 + ($vo + $k3 * $vo ** 3 + $k5 * $vo ** 5) / $gain}]
    }
    return [list $outputs $inputs]
}

# Branches and capacitors
test blockfit-1 {an 80 kOhm branch reads from its conductance, not its susceptance} -body {
    near [::blockfit::resistance 12.5e-6 3e-9] 80e3 1e-9
} -result 1

test blockfit-2 {a negative conductance fails} -body {
    ::blockfit::resistance -12.5e-6 0
} -returnCodes error -match glob -result {*not positive}

test blockfit-3 {4 pF from its susceptance at 1 MHz} -body {
    near [::blockfit::capacitance [expr {2 * acos(-1) * 1e6 * 4e-12}] 1e6] 4e-12 1e-9
} -result 1

test blockfit-4 {a garbled susceptance fails} -body {
    ::blockfit::capacitance 2.5e-5x 1e6
} -returnCodes error -match glob -result {*is not a number}

test blockfit-5 {1.6 pF behind a 2 kOhm switch, with the node's own admittance removed} -body {
    set w [expr {2 * acos(-1) * 1e6}]
    set z [list 2e3 [expr {-1 / ($w * 1.6e-12)}]]
    lassign $z r x
    set magnitude [expr {$r * $r + $x * $x}]
    set g [expr {$r / $magnitude}]
    set b [expr {-$x / $magnitude}]
    set node [list 1e-6 [expr {$w * 0.3e-12}]]
    near [::blockfit::series_capacitance [expr {$g + [lindex $node 0]}] [expr {$b + [lindex $node 1]}] \
        {*}$node 1e6] 1.6e-12 1e-9
} -result 1

test blockfit-6 {nothing left after the node's own admittance fails} -body {
    ::blockfit::series_capacitance 1e-6 2e-6 1e-6 2e-6 1e6
} -returnCodes error -match glob -result {*no admittance left*}

# Open loop
test openloop-1 {gain and GBW of a two-pole opamp} -body {
    lassign [two_pole 6000 3.5e3 200e6] frequencies magnitudes
    set loop [::blockfit::open_loop $frequencies $magnitudes]
    list [near [dict get $loop gain] 6000 0.001] [near [dict get $loop gbw] 21e6 0.01]
} -result {1 1}

test openloop-2 {twice the dominant pole reads twice the GBW} -body {
    lassign [two_pole 6000 7e3 200e6] frequencies magnitudes
    near [dict get [::blockfit::open_loop $frequencies $magnitudes] gbw] 42e6 0.01
} -result 1

test openloop-3 {a sweep that stops before the gain falls to 10 fails} -body {
    lassign [two_pole 6000 3.5e3 200e6] frequencies magnitudes
    ::blockfit::open_loop [lrange $frequencies 0 40] [lrange $magnitudes 0 40]
} -returnCodes error -match glob -result {*never falls through 10}

test openloop-4 {a falling frequency fails} -body {
    ::blockfit::open_loop {100 1e3 1e4 1e3 1e5} {6000 5000 2000 2000 200}
} -returnCodes error -match glob -result {*does not rise*}

test openloop-5 {a garbled gain fails} -body {
    ::blockfit::open_loop {100 1e3 1e4 1e5} {6000 5000 2O00 200}
} -returnCodes error -match glob -result {*is not a number}

# Output characteristic
test odd-1 {gain, third and fifth order terms and offset come back} -body {
    lassign [odd_points 6000 -0.8 3.5 20e-6] outputs inputs
    set fit [::blockfit::odd_characteristic $outputs $inputs]
    list [near [dict get $fit gain] 6000 1e-6] [near [dict get $fit k3] -0.8 1e-6] \
        [near [dict get $fit k5] 3.5 1e-6] [near [dict get $fit offset] 20e-6 1e-6]
} -result {1 1 1 1}

test odd-2 {a compressing characteristic reads a positive k3, in either order of points} -body {
    lassign [odd_points 3000 2.0 0.0 0.0] outputs inputs
    set forward [::blockfit::odd_characteristic $outputs $inputs]
    set backward [::blockfit::odd_characteristic [lreverse $outputs] [lreverse $inputs]]
    list [near [dict get $forward k3] 2.0 1e-6] [near [dict get $backward k3] 2.0 1e-6] \
        [near [dict get $forward gain] 3000 1e-6]
} -result {1 1 1}

test odd-3 {an inverted characteristic fails} -body {
    lassign [odd_points 3000 0.0 0.0 0.0] outputs inputs
    ::blockfit::odd_characteristic $outputs [lmap v $inputs {expr {-$v}}]
} -returnCodes error -match glob -result {*does not rise*}

test odd-4 {outputs on one side of zero fail} -body {
    lassign [odd_points 3000 0.0 0.0 0.0] outputs inputs
    ::blockfit::odd_characteristic [lrange $outputs 13 end] [lrange $inputs 13 end]
} -returnCodes error -match glob -result {*do not span zero}

test odd-5 {too few points fail} -body {
    ::blockfit::odd_characteristic {-0.1 0 0.1} {-1e-5 0 1e-5}
} -returnCodes error -match glob -result {*needs at least 7}

test odd-6 {lists of unequal length fail} -body {
    lassign [odd_points 3000 0.0 0.0 0.0] outputs inputs
    ::blockfit::odd_characteristic $outputs [lrange $inputs 1 end]
} -returnCodes error -match glob -result {*outputs against*}

# Duty-cycle table
test duty-table-1 {levels come back sorted by vctrl} -body {
    ::blockfit::duty_table {0.2 -0.2 0.0} {0.7 0.3 0.5}
} -result {{-0.2 0.3} {0.0 0.5} {0.2 0.7}}

test duty-table-2 {a duty cycle that falls with vctrl fails} -body {
    ::blockfit::duty_table {-0.2 0.0 0.2} {0.7 0.5 0.3}
} -returnCodes error -match glob -result {*does not rise*}

test duty-table-3 {a duty cycle of 1, with no edge, fails} -body {
    ::blockfit::duty_table {-0.2 0.0 0.2} {0.3 0.5 1.0}
} -returnCodes error -match glob -result {*not between 0 and 1}

test duty-table-4 {two levels are too few} -body {
    ::blockfit::duty_table {-0.2 0.2} {0.3 0.7}
} -returnCodes error -match glob -result {*needs at least 3}

cleanupTests
