# Wake-up time

namespace eval ::wakeup {}

# Time after the event from which every later sample lies within the tolerance of the reference.
# Samples are {time value} pairs in time order, each time the start of the span the value stands for.
# The tolerance is absolute, or relative to the reference with mode rel.
proc ::wakeup::settle_time {samples reference tolerance event {mode abs}} {
    if {[llength $samples] < 2} {
        error "settle time: fewer than two samples"
    }
    if {$mode eq "rel"} {
        set band [expr {abs($reference) * $tolerance}]
    } elseif {$mode eq "abs"} {
        set band $tolerance
    } else {
        error "settle time: unknown mode $mode"
    }
    set lastOutside -1
    set index 0
    foreach sample $samples {
        lassign $sample time value
        if {![string is double -strict $value]} {
            error "settle time: sample at $time holds '$value'"
        }
        if {$time >= $event && abs($value - $reference) > $band} {
            set lastOutside $index
        }
        incr index
    }
    if {$lastOutside == [llength $samples] - 1} {
        error "settle time: still outside the band at the end of the record"
    }
    if {$lastOutside < 0} {
        return 0.0
    }
    set settled [lindex $samples [expr {$lastOutside + 1}] 0]
    return [expr {max(0.0, $settled - $event)}]
}

# Largest of several times.
proc ::wakeup::worst {args} {
    if {[llength $args] == 0} {
        error "worst: no times"
    }
    set largest [lindex $args 0]
    foreach time $args {
        if {![string is double -strict $time]} {
            error "worst: '$time' is not a time"
        }
        set largest [expr {max($largest, $time)}]
    }
    return $largest
}
