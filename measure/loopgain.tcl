# Loop gain and phase margin

namespace eval ::loopgain {}

# Loop gain from the two injections at one break: T = (Tv Ti - 1) / (Tv + Ti + 2).
# Each argument is a complex number as {real imaginary}.
proc ::loopgain::combine {tv ti} {
    lassign $tv a b
    lassign $ti c d
    set numeratorRe [expr {$a * $c - $b * $d - 1.0}]
    set numeratorIm [expr {$a * $d + $b * $c}]
    set denominatorRe [expr {$a + $c + 2.0}]
    set denominatorIm [expr {$b + $d}]
    set norm [expr {$denominatorRe ** 2 + $denominatorIm ** 2}]
    if {$norm == 0} {
        error "loop gain: zero denominator"
    }
    return [list \
        [expr {($numeratorRe * $denominatorRe + $numeratorIm * $denominatorIm) / $norm}] \
        [expr {($numeratorIm * $denominatorRe - $numeratorRe * $denominatorIm) / $norm}]]
}

# Phase margin in degrees of a loop gain given as lists of frequency and complex values.
# The margin is read where the loop gain last falls through 1, the amplifier's crossover.
# Below it the loop gain may rise from under 1, as a loop closed at DC only by a bench inductor
# does, or sit near -180 deg, as at an integrator's input where the other integrator closes a
# second loop back through RQ while this one is broken. A phase above 0 deg at the crossing is
# positive feedback and fails. Returns {margin crossing}.
proc ::loopgain::phase_margin {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 3} {
        error "phase margin: [llength $frequencies] frequencies against [llength $values] values"
    }
    set magnitudes {}
    set phases {}
    set previous {}
    foreach value $values {
        lassign $value re im
        if {![string is double -strict $re] || ![string is double -strict $im]} {
            error "phase margin: '$value' is not a complex number"
        }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        set previous $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
    }

    # Peak of the loop gain
    set count [llength $frequencies]
    set peak [tcl::mathfunc::max {*}$magnitudes]
    if {$peak <= 1.0} {
        error "phase margin: the loop gain never exceeds 1 (peak [format %.3g $peak])"
    }
    if {[lindex $magnitudes end] > 1.0} {
        error "phase margin: the loop gain does not fall below 1 by [lindex $frequencies end] Hz"
    }

    # Last fall through 1
    for {set index [expr {$count - 1}]} {[lindex $magnitudes [expr {$index - 1}]] <= 1.0} {incr index -1} {}
    set m0 [lindex $magnitudes [expr {$index - 1}]]
    set m1 [lindex $magnitudes $index]
    set f0 [lindex $frequencies [expr {$index - 1}]]
    set f1 [lindex $frequencies $index]
    set share [expr {log($m0) / (log($m0) - log($m1))}]
    set crossing [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
    set p0 [lindex $phases [expr {$index - 1}]]
    set p1 [lindex $phases $index]
    set phase [expr {$p0 + $share * ($p1 - $p0)}]

    # Margin from the phase at the crossing, taken into -180 to 180 deg
    set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
    set margin [expr {180.0 + $phase}]
    if {$margin > 180.0} {
        error "phase margin: loop phase [format %.1f $phase] deg at the crossing, so the loop is not negative feedback"
    }
    return [list $margin $crossing]
}
