# Second-order step fit

namespace eval ::stepfit {}

# Unit step response of w0^2 / (s^2 + s w0/Q + w0^2) at time t.
proc ::stepfit::unit_response {t w0 q} {
    if {$t <= 0} {
        return 0.0
    }
    set zeta [expr {0.5 / $q}]
    if {abs($zeta - 1.0) < 1e-6} {
        return [expr {1.0 - exp(-$w0 * $t) * (1.0 + $w0 * $t)}]
    }
    if {$zeta < 1.0} {
        set root [expr {sqrt(1.0 - $zeta * $zeta)}]
        set wd [expr {$w0 * $root}]
        return [expr {1.0 - exp(-$zeta * $w0 * $t) * (cos($wd * $t) + $zeta / $root * sin($wd * $t))}]
    }
    set root [expr {sqrt($zeta * $zeta - 1.0)}]
    set p1 [expr {-$w0 * ($zeta - $root)}]
    set p2 [expr {-$w0 * ($zeta + $root)}]
    return [expr {1.0 + ($p2 * exp($p1 * $t) - $p1 * exp($p2 * $t)) / ($p1 - $p2)}]
}

# Sum of squared errors for parameters {log(w0) log(Q) gain}.
proc ::stepfit::cost {parameters times values t0 baseline amplitude} {
    lassign $parameters logW0 logQ gain
    set w0 [expr {exp($logW0)}]
    set q [expr {exp($logQ)}]
    set sum 0.0
    foreach t $times v $values {
        set model [expr {$baseline + $gain * $amplitude * [unit_response [expr {$t - $t0}] $w0 $q]}]
        set sum [expr {$sum + ($v - $model) ** 2}]
    }
    return $sum
}

# Nelder-Mead minimiser with a fixed iteration count.
proc ::stepfit::minimise {command start scales iterations} {
    set size [llength $start]
    set simplex [list $start]
    for {set index 0} {$index < $size} {incr index} {
        set point $start
        lset point $index [expr {[lindex $point $index] + [lindex $scales $index]}]
        lappend simplex $point
    }
    set costs {}
    foreach point $simplex {
        lappend costs [{*}$command $point]
    }

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Order the vertices
        set order [lsort -real -indices $costs]
        set simplex [lmap index $order {lindex $simplex $index}]
        set costs [lmap index $order {lindex $costs $index}]

        # Centroid of all but the worst
        set centroid [lrepeat $size 0.0]
        foreach point [lrange $simplex 0 end-1] {
            for {set index 0} {$index < $size} {incr index} {
                lset centroid $index [expr {[lindex $centroid $index] + [lindex $point $index] / $size}]
            }
        }
        set worst [lindex $simplex end]
        set blend {{from to weight} {
            lmap a $from b $to {expr {$a + $weight * ($b - $a)}}
        }}

        set reflected [apply $blend $worst $centroid 2.0]
        set reflectedCost [{*}$command $reflected]
        if {$reflectedCost < [lindex $costs 0]} {
            set expanded [apply $blend $worst $centroid 3.0]
            set expandedCost [{*}$command $expanded]
            if {$expandedCost < $reflectedCost} {
                lset simplex end $expanded
                lset costs end $expandedCost
            } else {
                lset simplex end $reflected
                lset costs end $reflectedCost
            }
            continue
        }
        if {$reflectedCost < [lindex $costs end-1]} {
            lset simplex end $reflected
            lset costs end $reflectedCost
            continue
        }
        set contracted [apply $blend $worst $centroid 0.5]
        set contractedCost [{*}$command $contracted]
        if {$contractedCost < [lindex $costs end]} {
            lset simplex end $contracted
            lset costs end $contractedCost
            continue
        }

        # Shrink toward the best
        set best [lindex $simplex 0]
        for {set vertex 1} {$vertex <= $size} {incr vertex} {
            set point [apply $blend $best [lindex $simplex $vertex] 0.5]
            lset simplex $vertex $point
            lset costs $vertex [{*}$command $point]
        }
    }
    set order [lsort -real -indices $costs]
    return [list [lindex $simplex [lindex $order 0]] [lindex $costs [lindex $order 0]]]
}

# -3 dB frequency of a second-order low-pass from its natural frequency and Q.
proc ::stepfit::f3db {f0 q} {
    set a [expr {1.0 - 1.0 / (2.0 * $q * $q)}]
    return [expr {$f0 * sqrt($a + sqrt($a * $a + 1.0))}]
}

# Fit a step of known amplitude applied at t0 over a window.
# The baseline is the mean over the settle time before t0.
# Returns a dict with f0, q, gain, f3db and the rms residual.
proc ::stepfit::fit {times values t0 amplitude window {before 1e-6}} {
    ::record::require_span $times [expr {$t0 - $before}] [expr {$t0 + $window}] "step fit"
    if {$amplitude == 0} {
        error "step fit: zero step amplitude"
    }
    set baseline [::record::mean $times $values [expr {$t0 - $before}] $t0]

    set fitTimes {}
    set fitValues {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t0 + $window} {
            lappend fitTimes $t
            lappend fitValues $v
        }
    }
    if {[llength $fitTimes] < 50} {
        error "step fit: only [llength $fitTimes] samples in the window"
    }

    # Start from the final value and the best of a frequency grid
    set tail [expr {$t0 + 0.8 * $window}]
    set gain [expr {([::record::mean $times $values $tail [expr {$t0 + $window}]] - $baseline) / $amplitude}]
    set bestCost Inf
    set bestW0 0
    for {set exponent 0} {$exponent <= 60} {incr exponent} {
        set w0 [expr {2.0 * acos(-1) * 1e4 * 10 ** ($exponent / 20.0)}]
        set c [cost [list [expr {log($w0)}] [expr {log(0.7)}] $gain] $fitTimes $fitValues $t0 $baseline $amplitude]
        if {$c < $bestCost} {
            set bestCost $c
            set bestW0 $w0
        }
    }

    set command [list ::stepfit::cost_of $fitTimes $fitValues $t0 $baseline $amplitude]
    set start [list [expr {log($bestW0)}] [expr {log(0.7)}] $gain]
    lassign [minimise $command $start {0.1 0.1 0.05} 150] best finalCost
    lassign [minimise $command $best {0.02 0.02 0.01} 150] best finalCost
    lassign $best logW0 logQ gain

    set f0 [expr {exp($logW0) / (2.0 * acos(-1))}]
    set q [expr {exp($logQ)}]
    set rms [expr {sqrt($finalCost / [llength $fitTimes])}]
    return [dict create f0 $f0 q $q gain $gain f3db [f3db $f0 $q] rms $rms baseline $baseline]
}

proc ::stepfit::cost_of {times values t0 baseline amplitude parameters} {
    cost $parameters $times $values $t0 $baseline $amplitude
}

# Fit a step on means over whole clock periods, counted from t0.
# A switched-R filter's output steps once per period, so shorter bins keep that staircase.
proc ::stepfit::fit_periods {times values t0 amplitude window period {before 1e-6}} {
    set periodsBefore [expr {int(ceil($before / $period - 1e-9))}]
    set periodsAfter [expr {int(floor($window / $period + 1e-9))}]
    set start [expr {$t0 - $periodsBefore * $period}]
    set end [expr {$t0 + $periodsAfter * $period}]
    lassign [::record::bin_means $times $values $start $end $period] centres means

    # Pull the fit's span in by a thousandth of a period at each end, because the first and last
    # centres, taken back through t0, can round below the record that holds them.
    set margin [expr {1e-3 * $period}]
    set window [expr {[lindex $centres end] - $t0 - $margin}]
    set before [expr {$t0 - [lindex $centres 0] - $margin}]
    return [fit $centres $means $t0 $amplitude $window $before]
}
