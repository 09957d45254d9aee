# Duty cycle per window

namespace eval ::duty {}

# Fraction of each window [start + k period, start + (k+1) period) during which the waveform
# is above the threshold, with crossings placed by linear interpolation.
# Returns a list of {window_mid duty} pairs.
proc ::duty::per_window {times values threshold start end period} {
    ::record::require_span $times $start $end "duty cycle"
    if {$period <= 0 || $end - $start < $period} {
        error "duty cycle: window $period s does not fit in $start to $end s"
    }
    set windows [expr {int(floor(($end - $start) / $period + 1e-9))}]
    set high [lrepeat $windows 0.0]

    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        if {$t0 >= $start + $windows * $period} {
            break
        }
        set v0 [expr {[lindex $values [expr {$index - 1}]] - $threshold}]
        set v1 [expr {[lindex $values $index] - $threshold}]

        # High part of this sample interval
        if {$v0 >= 0 && $v1 >= 0} {
            set a $t0
            set b $t1
        } elseif {$v0 < 0 && $v1 < 0} {
            continue
        } else {
            set crossing [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            if {$v0 >= 0} {
                set a $t0
                set b $crossing
            } else {
                set a $crossing
                set b $t1
            }
        }

        # Spread it over the windows it touches
        set a [expr {max($a, $start)}]
        set b [expr {min($b, $start + $windows * $period)}]
        while {$b > $a} {
            set window [expr {int(floor(($a - $start) / $period))}]
            set windowEnd [expr {$start + ($window + 1) * $period}]
            # Rounding can place a boundary sample just past its floor, which would stall here
            if {$windowEnd <= $a} {
                incr window
                set windowEnd [expr {$start + ($window + 1) * $period}]
            }
            if {$window >= $windows} {
                break
            }
            set piece [expr {min($b, $windowEnd) - $a}]
            lset high $window [expr {[lindex $high $window] + $piece}]
            set a [expr {min($b, $windowEnd)}]
        }
    }

    set result {}
    for {set window 0} {$window < $windows} {incr window} {
        lappend result [list [expr {$start + ($window + 0.5) * $period}] [expr {[lindex $high $window] / $period}]]
    }
    return $result
}
