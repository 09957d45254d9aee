# Csc packet residuals

namespace eval ::packet {}

# Residual of a plate at one instant, as a fraction of the step from the other phase's target.
# Positive means short of the target, on the side the plate came from; negative means past it.
proc ::packet::fraction {plate target other} {
    set step [expr {$other - $target}]
    if {$step == 0} {
        error "packet: the two targets meet, so the step is zero"
    }
    return [expr {($plate - $target) / $step}]
}

# Residuals of both Csc plates at the end of each reference phase.
# The p plate samples vmn in the sample phase and dumps into vgmp in the dump phase; the n plate
# samples vmp and dumps into vgmn. Each phase is read a lead time before it falls through the
# threshold. The caller sets the lead so that the reading comes before the phase driver's edge, and
# neither the switch's channel charge nor the edge's coupling into the nodes is read. Each plate's
# residual is its distance from its target over the step between its two targets. The differential
# residual takes cscp - cscn against the differential targets vmn - vmp and vgmp - vgmn.
# Columns are lists over times, passed as a dict with keys cscp cscn vmp vmn vgmp vgmn sample dump.
# Returns a dict keyed by phase (sample, dump) and then by plate (p, n, diff), each a list of
# signed residuals in per cent, one for each end of that phase between start and end, and by
# phase and then ends, the times read.
proc ::packet::residuals {times columns threshold lead start end} {
    ::record::require_span $times $start $end "packet"
    foreach key {cscp cscn vmp vmn vgmp vgmn sample dump} {
        if {![dict exists $columns $key]} {
            error "packet: no column $key"
        }
        if {[llength [dict get $columns $key]] != [llength $times]} {
            error "packet: column $key has [llength [dict get $columns $key]] samples, times [llength $times]"
        }
    }
    set result {}
    foreach phase {sample dump} {
        set clock [dict get $columns $phase]
        set values [dict create p {} n {} diff {} ends {}]
        foreach edge [::settle::falling_edges $times $clock $threshold $start $end] {
            set time [expr {$edge - $lead}]
            if {$time < $start} {
                continue
            }
            if {[::settle::value_at $times $clock $time] <= $threshold} {
                error "packet: the $phase phase is not high $lead s before its fall at $edge s"
            }
            set at {}
            foreach key {cscp cscn vmp vmn vgmp vgmn} {
                dict set at $key [::settle::value_at $times [dict get $columns $key] $time]
            }
            dict with at {
                set sampleDiff [expr {$vmn - $vmp}]
                set dumpDiff [expr {$vgmp - $vgmn}]
                if {$phase eq "sample"} {
                    set p [fraction $cscp $vmn $vgmp]
                    set n [fraction $cscn $vmp $vgmn]
                    set diff [fraction [expr {$cscp - $cscn}] $sampleDiff $dumpDiff]
                } else {
                    set p [fraction $cscp $vgmp $vmn]
                    set n [fraction $cscn $vgmn $vmp]
                    set diff [fraction [expr {$cscp - $cscn}] $dumpDiff $sampleDiff]
                }
            }
            dict lappend values p [expr {100.0 * $p}]
            dict lappend values n [expr {100.0 * $n}]
            dict lappend values diff [expr {100.0 * $diff}]
            dict lappend values ends $time
        }
        if {[llength [dict get $values ends]] == 0} {
            error "packet: the $phase phase does not end between $start and $end s"
        }
        dict set result $phase $values
    }
    return $result
}

# The residual of largest magnitude in a list, with its sign.
proc ::packet::worst {values} {
    if {[llength $values] == 0} {
        error "packet: no residual to judge"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
