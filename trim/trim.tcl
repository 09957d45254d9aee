# Production trim search

namespace eval ::trim {
    # Half power, the -3 dB point
    variable target [expr {10 * log10(0.5)}]
}

# Gain at one code, measured once and kept
proc ::trim::gain {measure code} {
    variable gains
    if {[dict exists $gains $code]} {
        return [dict get $gains $code]
    }
    if {[catch {{*}$measure $code} gain]} {
        error "trim: measuring code $code failed: $gain"
    }
    if {![string is double -strict $gain] || [catch {expr {abs($gain) < 1e300}} finite] || !$finite} {
        error "trim: measuring code $code gave '$gain', which is not a gain in dB"
    }
    dict set gains $code $gain
    return $gain
}

# Search the five trim bits for the -3 dB point at 250 kHz.
# measure is a command prefix, called with a code, that returns the gain in dB at 250 kHz against
# the pass band. A higher code raises the corner and so the gain. Returns the code.
proc ::trim::search {measure} {
    variable target
    variable gains {}

    # Keep each bit, MSB first, while the corner stays below 250 kHz
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set gain [gain $measure $trial]
        if {$gain < $target} {
            set code $trial
            set verdict kept
        } else {
            set verdict dropped
        }
        puts [format "trim: bit %d, code %2d, gain %.3f dB, %s" $bit $trial $gain $verdict]
    }

    # Compare with the code above the crossing
    # The search ends on the last code below the crossing, up to a whole step from it.
    if {$code < 31} {
        set above [expr {$code + 1}]
        if {abs([gain $measure $above] - $target) < abs([gain $measure $code] - $target)} {
            set code $above
        }
    }

    # Refuse an end code short of the crossing
    if {$code == 0 || $code == 31} {
        set inner [expr {$code == 0 ? 1 : 30}]
        set step [expr {abs([gain $measure $code] - [gain $measure $inner])}]
        if {abs([gain $measure $code] - $target) > 0.5 * $step} {
            error [format "trim: code %d gives %.3f dB, more than half a step (%.3f dB) from %.3f dB, so the corner is out of the trim range" \
                $code [gain $measure $code] $step $target]
        }
    }
    puts [format "trim: code %d, gain %.3f dB at 250 kHz" $code [gain $measure $code]]
    return $code
}

# Gain of the model at 250 kHz against 25 kHz at one code, from two tone runs of 0.1 V.
# The caller loads the model driver (model/model.tcl) and measure/thd.tcl, and passes the block
# parameters of one process corner at 1.2 V and 27 C. Each tone starts at 2 us and is measured over
# whole periods from 12 us, after the filter has woken and settled.
proc ::trim::model_measure {folder parameters code} {
    set records {}
    foreach {name frequency periods} {tone 250e3 4 reference 25e3 1} {
        set stop [expr {12e-6 + $periods / $frequency}]
        set settings [dict create input tone code $code frequency $frequency amplitude 0.1 offset 0.0 \
            start 2e-6 stop $stop input_step 3.125e-9]
        set record [::model::run $folder $parameters $settings ${name}_$code]
        lappend records [list [::record::column $record time] [::record::column $record vout] $frequency $periods]
    }
    return [::thd::gain_db {*}$records]
}
