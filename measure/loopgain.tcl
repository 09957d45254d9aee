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
# The loop gain peaks above 1 with a phase near 0 degrees, as a negative feedback loop has it,
# and the margin is read where it next falls through 1. The peak need not be at the lowest
# frequency, since a loop closed at DC only through a bench inductor rises from below 1.
# Returns {margin crossing}.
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
    set peak 0
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $magnitudes $index] > [lindex $magnitudes $peak]} {
            set peak $index
        }
    }
    if {[lindex $magnitudes $peak] <= 1.0} {
        error "phase margin: the loop gain never exceeds 1 (peak [format %.3g [lindex $magnitudes $peak]])"
    }
    set peakPhase [lindex $phases $peak]
    set turns [expr {round($peakPhase / 360.0)}]
    set phases [lmap phase $phases {expr {$phase - 360.0 * $turns}}]
    if {abs([lindex $phases $peak]) > 60.0} {
        error "phase margin: loop phase [format %.1f [lindex $phases $peak]] deg at the peak gain, so the loop is not negative feedback"
    }

    # First fall through 1 after the peak
    for {set index [expr {$peak + 1}]} {$index < $count} {incr index} {
        set m1 [lindex $magnitudes $index]
        if {$m1 <= 1.0} {
            set m0 [lindex $magnitudes [expr {$index - 1}]]
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set crossing [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "phase margin: the loop gain does not fall below 1 by [lindex $frequencies end] Hz"
}
