# Switched-capacitor settling

namespace eval ::settle {}

# Linear interpolation of a column at one time, by bisection.
proc ::settle::value_at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "settling: time $time lies outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Falling crossings of a threshold between two times, placed by linear interpolation.
proc ::settle::falling_edges {times values threshold start end} {
    set edges {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        set t0 [lindex $times [expr {$index - 1}]]
        if {$t0 >= $end} {
            break
        }
        set v0 [expr {[lindex $values [expr {$index - 1}]] - $threshold}]
        set v1 [expr {[lindex $values $index] - $threshold}]
        if {$v0 >= 0 && $v1 < 0} {
            set crossing [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            if {$crossing >= $start && $crossing <= $end} {
                lappend edges $crossing
            }
        }
    }
    return $edges
}

# Worst residual of a switched plate at the end of its phases, in per cent of the step between its targets.
# During phase one the plate follows target one, during phase two target two. Each phase that falls
# between start and end is sampled a lead time before its falling edge. Both phases must fall at
# least once, and each sample must lie inside its phase, or the measure fails.
# Returns {worst_pct phase_one_count phase_two_count}.
proc ::settle::residual_pct {times plate targetOne targetTwo phaseOne phaseTwo threshold start end lead} {
    ::record::require_span $times $start $end "settling"
    set worst 0.0
    set counts {}
    foreach phase [list $phaseOne $phaseTwo] target [list $targetOne $targetTwo] name {one two} {
        set edges [falling_edges $times $phase $threshold $start $end]
        set used 0
        foreach edge $edges {
            set time [expr {$edge - $lead}]
            if {$time < $start} {
                continue
            }
            if {[value_at $times $phase $time] <= $threshold} {
                error "settling: phase $name is not high $lead s before its fall at $edge s"
            }
            set step [expr {abs([value_at $times $targetOne $time] - [value_at $times $targetTwo $time])}]
            if {$step <= 0} {
                error "settling: the two targets meet at $time s, so the step is zero"
            }
            set residual [expr {abs([value_at $times $plate $time] - [value_at $times $target $time])}]
            set worst [expr {max($worst, 100.0 * $residual / $step)}]
            incr used
        }
        if {$used == 0} {
            error "settling: phase $name does not fall between $start and $end s"
        }
        lappend counts $used
    }
    return [list $worst {*}$counts]
}
