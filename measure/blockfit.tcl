# Block parameter fits

namespace eval ::blockfit {}

# Check that every item of a list is a number, and that there are at least some.
proc ::blockfit::numbers {what values {minimum 1}} {
    if {[llength $values] < $minimum} {
        error "$what: [llength $values] values, needs at least $minimum"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# Series resistance from an admittance y = g + j b taken at a low frequency.
proc ::blockfit::resistance {real imaginary} {
    numbers "resistance" [list $real $imaginary]
    if {$real <= 0} {
        error "resistance: conductance $real is not positive"
    }
    return [expr {1.0 / $real}]
}

# Capacitance from the susceptance of an admittance at a frequency.
proc ::blockfit::capacitance {imaginary frequency} {
    numbers "capacitance" [list $imaginary $frequency]
    if {$frequency <= 0} {
        error "capacitance: frequency $frequency is not positive"
    }
    return [expr {$imaginary / (2.0 * acos(-1) * $frequency)}]
}

# Capacitance of a switched capacitor in series with its switch, from the admittance of its node with
# the capacitor on and the admittance with it off, both at one frequency.
proc ::blockfit::series_capacitance {onReal onImaginary offReal offImaginary frequency} {
    numbers "series capacitance" [list $onReal $onImaginary $offReal $offImaginary $frequency]
    set g [expr {$onReal - $offReal}]
    set b [expr {$onImaginary - $offImaginary}]
    set magnitude [expr {$g * $g + $b * $b}]
    if {$magnitude == 0 || $frequency <= 0} {
        error "series capacitance: no admittance left after the node's own"
    }

    # The reactance of 1/(g + j b) is -b/(g^2 + b^2), and equals -1/(w C).
    set reactance [expr {-$b / $magnitude}]
    if {$reactance >= 0} {
        error "series capacitance: the difference is not capacitive"
    }
    return [expr {-1.0 / (2.0 * acos(-1) * $frequency * $reactance)}]
}

# DC gain and GBW of an open-loop response given as frequencies and magnitudes. The gain is read at
# the lowest frequency. The GBW is ten times the frequency where the gain falls through 10, found in
# log frequency and log gain: a Miller opamp's feedforward flattens the response near unity gain, so
# the crossing of 1 overstates the one-pole GBW that the filter's loops see.
proc ::blockfit::open_loop {frequencies magnitudes} {
    numbers "open loop" $frequencies 4
    numbers "open loop" $magnitudes 4
    if {[llength $frequencies] != [llength $magnitudes]} {
        error "open loop: [llength $frequencies] frequencies against [llength $magnitudes] gains"
    }
    set previousF {}
    foreach f $frequencies m $magnitudes {
        if {$f <= 0 || $m <= 0} {
            error "open loop: frequency $f or gain $m is not positive"
        }
        if {$previousF ne "" && $f <= $previousF} {
            error "open loop: frequency does not rise at $f"
        }
        set previousF $f
    }
    set gain [lindex $magnitudes 0]
    if {$gain <= 10} {
        error "open loop: gain $gain at the lowest frequency is not above 10"
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 >= 10 && $m1 < 10} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set fraction [expr {(log($m0) - log(10)) / (log($m0) - log($m1))}]
            set crossing [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
            return [dict create gain $gain gbw [expr {10 * $crossing}]]
        }
    }
    error "open loop: the gain never falls through 10"
}

# Odd output characteristic from DC points of output vo and input ve: least squares of
# ve = e0 + (vo + k3 vo^3 + k5 vo^5) / gain. Returns gain, k3, k5 and the offset e0.
proc ::blockfit::odd_characteristic {outputs inputs} {
    numbers "odd characteristic" $outputs 7
    numbers "odd characteristic" $inputs 7
    if {[llength $outputs] != [llength $inputs]} {
        error "odd characteristic: [llength $outputs] outputs against [llength $inputs] inputs"
    }
    set low [tcl::mathfunc::min {*}$outputs]
    set high [tcl::mathfunc::max {*}$outputs]
    if {$low >= 0 || $high <= 0} {
        error "odd characteristic: the outputs do not span zero"
    }

    # Normal equations in e0, 1/gain, k3/gain, k5/gain, scaled by the output span
    set scale [expr {max(-$low, $high)}]
    set size 4
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach vo $outputs ve $inputs {
        set x [expr {$vo / $scale}]
        set row [list 1.0 $x [expr {$x ** 3}] [expr {$x ** 5}]]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset normal $i $size [expr {[lindex $normal $i $size] + [lindex $row $i] * $ve}]
        }
    }
    set c [solve $normal]
    lassign $c e0 c1 c3 c5
    if {$c1 <= 0} {
        error "odd characteristic: the input does not rise with the output"
    }
    set gain [expr {$scale / $c1}]
    set k3 [expr {$c3 / $c1 / ($scale ** 2)}]
    set k5 [expr {$c5 / $c1 / ($scale ** 4)}]
    return [dict create gain $gain k3 $k3 k5 $k5 offset $e0]
}

# Solve an augmented square system by Gaussian elimination with partial pivoting.
proc ::blockfit::solve {augmented} {
    set n [llength $augmented]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $augmented $row $column]) > abs([lindex $augmented $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $augmented $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $augmented $column]
        lset augmented $column [lindex $augmented $pivot]
        lset augmented $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $augmented $row $column] / [lindex $augmented $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset augmented $row $k [expr {[lindex $augmented $row $k] - $factor * [lindex $augmented $column $k]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $augmented $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $augmented $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $augmented $row $row]}]
    }
    return $result
}

# Duty-cycle table from vctrl levels and the duty cycle read at each: sorted by vctrl, and required
# to rise with it, since the master loop needs a monotonic generator.
# Returns a list of {vctrl duty} pairs.
proc ::blockfit::duty_table {controls duties} {
    numbers "duty table" $controls 3
    numbers "duty table" $duties 3
    if {[llength $controls] != [llength $duties]} {
        error "duty table: [llength $controls] levels against [llength $duties] duty cycles"
    }
    set pairs [lsort -real -index 0 [lmap c $controls d $duties {list $c $d}]]
    set previous {}
    foreach pair $pairs {
        lassign $pair control duty
        if {$duty <= 0 || $duty >= 1} {
            error "duty table: duty cycle $duty at vctrl $control is not between 0 and 1"
        }
        if {$previous ne ""} {
            lassign $previous lastControl lastDuty
            if {$control == $lastControl} {
                error "duty table: vctrl $control appears twice"
            }
            if {$duty <= $lastDuty} {
                error "duty table: duty cycle does not rise from vctrl $lastControl to $control"
            }
        }
        set previous $pair
    }
    return $pairs
}
