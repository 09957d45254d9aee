# Noise mapping from the held phase

namespace eval ::noisemap {
    # Variance weight of each source class, as a power of 1/d and a fixed factor
    variable weights {
        branch    {0 1.0}
        bias      {1 1.0}
        amplifier {1 1.25}
    }
}

# Integral of a spectral density over [low, high] by the trapezoid rule on linear frequency,
# with the ends found by interpolation.
proc ::noisemap::integrate {frequencies densities low high} {
    if {[llength $frequencies] != [llength $densities]} {
        error "noise integral: [llength $frequencies] frequencies against [llength $densities] densities"
    }
    if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
        error "noise integral: spectrum spans [lindex $frequencies 0] to [lindex $frequencies end] Hz, needs $low to $high Hz"
    }
    set sum 0.0
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set f0 [lindex $frequencies [expr {$index - 1}]]
        set f1 [lindex $frequencies $index]
        if {$f1 <= $f0} {
            error "noise integral: frequency does not increase at $f1"
        }
        if {$f1 <= $low || $f0 >= $high} {
            continue
        }
        set s0 [lindex $densities [expr {$index - 1}]]
        set s1 [lindex $densities $index]
        foreach value [list $s0 $s1] {
            if {![string is double -strict $value] || $value < 0} {
                error "noise integral: density '$value' is not a non-negative number"
            }
        }
        set a [expr {max($f0, $low)}]
        set b [expr {min($f1, $high)}]
        set sa [expr {$s0 + ($s1 - $s0) * ($a - $f0) / ($f1 - $f0)}]
        set sb [expr {$s0 + ($s1 - $s0) * ($b - $f0) / ($f1 - $f0)}]
        set sum [expr {$sum + 0.5 * ($sa + $sb) * ($b - $a)}]
    }
    return $sum
}

# Map the held-phase output noise of each source class to the switched filter.
# Classes is a dict from class name (branch, bias, amplifier) to its output density list in V^2/Hz.
# The band of the switched filter [low, high] maps to [low/d, high/d] in the held circuit, which is
# exact for the switched branch resistors. Sources that are not switched (bias resistors, amplifiers)
# fold more, so their variance is raised by 1/d, and the amplifiers by a further 25%.
# Returns a dict of rms voltages per class and in total.
proc ::noisemap::map {frequencies classes duty low high} {
    variable weights
    if {![string is double -strict $duty] || $duty <= 0 || $duty > 1} {
        error "noise map: duty cycle '$duty' is not in (0, 1]"
    }
    set result {}
    set total 0.0
    dict for {class densities} $classes {
        if {![dict exists $weights $class]} {
            error "noise map: unknown source class $class"
        }
        lassign [dict get $weights $class] power factor
        set variance [integrate $frequencies $densities [expr {$low / $duty}] [expr {$high / $duty}]]
        set variance [expr {$variance * $factor / ($duty ** $power)}]
        dict set result $class [expr {sqrt($variance)}]
        set total [expr {$total + $variance}]
    }
    dict set result total [expr {sqrt($total)}]
    return $result
}
