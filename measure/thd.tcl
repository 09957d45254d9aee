# Harmonic distortion

namespace eval ::thd {}

# Return 1 for a finite number
proc ::thd::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} below]} {
        return 0
    }
    return $below
}

# Check a record and the arguments that go with it
proc ::thd::check {times values frequency count periods} {
    if {![finite $frequency] || $frequency <= 0} {
        error "thd: frequency '$frequency' is not a positive number"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "thd: harmonic count '$count' is not a positive integer"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "thd: period count '$periods' is not a positive integer"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "thd: [llength $times] times against [llength $values] values"
    }
    set previous {}
    foreach time $times value $values {
        if {![finite $time] || ![finite $value]} {
            error "thd: sample '$time $value' is not a number"
        }
        if {$previous ne "" && $time <= $previous} {
            error "thd: time does not increase at $time"
        }
        set previous $time
    }
}

# Amplitudes of the fundamental and of harmonics 2 to count over the last whole periods of a record.
# The record may be uniform (the model) or have the varying steps of ngspice. It is taken as
# piecewise linear between samples, so each Fourier integral is exact for that shape and nothing is
# resampled. Linear segments attenuate a harmonic by about (pi / samples per its period)^2 / 3, so at
# least 16 samples per period of the highest harmonic are required. Returns {fundamental h2 h3 ...}.
proc ::thd::harmonics {times values frequency count {periods 1}} {
    check $times $values $frequency $count $periods

    # Take whole periods from the end
    set end [lindex $times end]
    set span [expr {$periods / double($frequency)}]
    set start [expr {$end - $span}]
    if {[lindex $times 0] > $start} {
        error "thd: record spans [lindex $times 0] to $end s, $periods periods of $frequency Hz need [format %.6g $span] s"
    }
    set first [lsearch -bisect -real $times $start]
    set t0 [lindex $times $first]
    set t1 [lindex $times $first+1]
    set v0 [lindex $values $first]
    set v1 [lindex $values $first+1]
    set offsets [list 0.0]
    set levels [list [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]]
    foreach time [lrange $times $first+1 end] value [lrange $values $first+1 end] {
        lappend offsets [expr {$time - $start}]
        lappend levels $value
    }
    if {[llength $offsets] - 1 < 16 * $count * $periods} {
        error "thd: [expr {[llength $offsets] - 1}] samples in $periods periods, fewer than 16 per period of harmonic $count"
    }

    # Integrate each harmonic over the linear segments
    set pi [expr {acos(-1)}]
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set w [expr {2 * $pi * $harmonic * $frequency}]
        set cosines [lmap offset $offsets {expr {cos($w * $offset)}}]
        set sines [lmap offset $offsets {expr {sin($w * $offset)}}]
        set cosineSum [expr {([lindex $levels end] * [lindex $sines end] - [lindex $levels 0] * [lindex $sines 0]) / $w}]
        set sineSum [expr {-([lindex $levels end] * [lindex $cosines end] - [lindex $levels 0] * [lindex $cosines 0]) / $w}]
        for {set index 1} {$index < [llength $offsets]} {incr index} {
            set previous [expr {$index - 1}]
            set slope [expr {([lindex $levels $index] - [lindex $levels $previous]) / ([lindex $offsets $index] - [lindex $offsets $previous])}]
            set cosineSum [expr {$cosineSum + $slope * ([lindex $cosines $index] - [lindex $cosines $previous]) / ($w * $w)}]
            set sineSum [expr {$sineSum + $slope * ([lindex $sines $index] - [lindex $sines $previous]) / ($w * $w)}]
        }
        lappend amplitudes [expr {2 * hypot($cosineSum, $sineSum) / $span}]
    }

    # Refuse a record with no fundamental
    set peak [tcl::mathfunc::max {*}[lmap level $levels {expr {abs($level)}}]]
    if {[lindex $amplitudes 0] <= 1e-9 * $peak} {
        error "thd: no fundamental at $frequency Hz"
    }
    return $amplitudes
}

# THD in dBc from harmonics 2 to count
proc ::thd::thd_dbc {times values frequency {count 9} {periods 1}} {
    if {![string is integer -strict $count] || $count < 2} {
        error "thd: harmonic count '$count' is below 2"
    }
    set amplitudes [harmonics $times $values $frequency $count $periods]
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude ** 2}]
    }
    if {$power == 0} {
        error "thd: no harmonic power, so the THD is not finite"
    }
    return [expr {10 * log10($power / [lindex $amplitudes 0] ** 2)}]
}

# Amplitude of one tone
proc ::thd::amplitude {times values frequency {periods 1}} {
    return [lindex [harmonics $times $values $frequency 1 $periods] 0]
}

# Gain in dB of one tone against another, each given as {times values frequency periods}
proc ::thd::gain_db {tone reference} {
    foreach record [list $tone $reference] {
        if {[llength $record] != 4} {
            error "thd: a gain record is {times values frequency periods}, got [llength $record] elements"
        }
    }
    set toneAmplitude [amplitude {*}$tone]
    set referenceAmplitude [amplitude {*}$reference]
    return [expr {20 * log10($toneAmplitude / $referenceAmplitude)}]
}
