# Waveform records

namespace eval ::record {}

# Read a table written by ngspice wrdata with wr_vecnames and wr_singlescale set.
# Returns a dict: names -> column names, columns -> list of column lists.
# An operating point is a table of one row, read with a minimum of 1.
proc ::record::read {path {minimum 2}} {
    if {![file readable $path]} {
        error "record $path: cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set names {}
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$names eq ""} {
            set names $line
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "record $path: line $lineNumber has [llength $line] fields, expected [llength $names]"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "record $path: line $lineNumber holds '$field', which is not a number"
            }
        }
        # ngspice writes a breakpoint twice, and the later row is the value after it
        set time [lindex $line 0]
        if {[llength $rows] > 0} {
            set previous [lindex $rows end 0]
            if {$time < $previous} {
                error "record $path: time does not increase at $time"
            }
            if {$time == $previous} {
                lset rows end $line
                continue
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $minimum} {
        error "record $path: fewer than $minimum samples"
    }

    set columns {}
    for {set index 0} {$index < [llength $names]} {incr index} {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $index]
        }
        lappend columns $column
    }
    return [dict create names $names columns $columns]
}

# Return the first value of a column, as of an operating point.
proc ::record::first {record name} {
    return [lindex [::record::column $record $name] 0]
}

# Return one column of a record by name.
proc ::record::column {record name} {
    set index [lsearch -exact [dict get $record names] $name]
    if {$index < 0} {
        error "record has no column $name (it has [dict get $record names])"
    }
    return [lindex [dict get $record columns] $index]
}

# Check that a record spans a time interval.
proc ::record::require_span {times start end what} {
    if {[lindex $times 0] > $start || [lindex $times end] < $end} {
        error "$what: record spans [lindex $times 0] to [lindex $times end] s, needs $start to $end s"
    }
}

# Logic level of a waveform from a start time on: the first time it is at or above the threshold,
# interpolated, and the number of times it falls back below. Returns {time falls}.
proc ::record::level_rise {times values threshold start} {
    require_span $times $start $start "level rise"
    set rise ""
    set falls 0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 < $start} {
            continue
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$rise eq ""} {
            set a [expr {max($t0, $start)}]
            set va [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            if {$va >= $threshold} {
                set rise $a
            } elseif {$v1 >= $threshold} {
                set rise [expr {$a + ($t1 - $a) * ($threshold - $va) / ($v1 - $va)}]
            }
        } elseif {$v0 >= $threshold && $v1 < $threshold} {
            incr falls
        }
    }
    if {$rise eq ""} {
        error "level rise: the waveform never reaches $threshold after $start s"
    }
    return [list $rise $falls]
}

# Mean of the samples between two times, weighted by time.
proc ::record::mean {times values start end} {
    require_span $times $start $end "mean"
    set area 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start || $t0 >= $end} {
            continue
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $end)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($end - $start)}]
}

# Means of the samples over consecutive bins of equal width, in one pass.
# Returns {centres means}.
proc ::record::bin_means {times values start end width} {
    require_span $times $start $end "bin means"
    set bins [expr {int(floor(($end - $start) / $width + 1e-9))}]
    if {$bins < 1} {
        error "bin means: no bin of $width s fits in $start to $end s"
    }
    set areas [lrepeat $bins 0.0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        if {$t0 >= $start + $bins * $width} {
            break
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        set a [expr {max($t0, $start)}]
        set stop [expr {min($t1, $start + $bins * $width)}]
        while {$stop > $a} {
            set bin [expr {min($bins - 1, int(floor(($a - $start) / $width)))}]

            # Move on where the quotient rounded just below a bin's end, which would otherwise put
            # the rest of the segment into the bin before.
            if {$bin < $bins - 1 && $start + ($bin + 1) * $width <= $a} {
                incr bin
            }
            set b [expr {min($stop, $start + ($bin + 1) * $width)}]
            if {$b <= $a} {
                set b $stop
            }
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            lset areas $bin [expr {[lindex $areas $bin] + 0.5 * ($va + $vb) * ($b - $a)}]
            set a $b
        }
    }
    set centres {}
    set means {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        lappend centres [expr {$start + ($bin + 0.5) * $width}]
        lappend means [expr {[lindex $areas $bin] / $width}]
    }
    return [list $centres $means]
}

# Read the first plot of an ngspice ASCII raw file.
# Returns a dict: names -> vector names, columns -> list of value lists (real parts).
proc ::record::read_raw {path} {
    if {![file readable $path]} {
        error "raw file $path: cannot be read"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set count -1
    set points -1
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[string match "Variables:*" $line]} {
            break
        }
    }
    if {$count < 1 || $points < 1} {
        error "raw file $path: no variable or point count before the variables"
    }
    set names {}
    for {set variable 0} {$variable < $count} {incr variable} {
        set line [lindex $lines $index]
        incr index
        # Fields are separated by tabs, and a name may hold spaces
        set fields [lsearch -all -inline -not -exact [split [string trim $line] \t] {}]
        lassign $fields number name
        if {[llength $fields] < 3 || $number ne $variable} {
            error "raw file $path: variable line '$line' is not variable $variable"
        }
        lappend names $name
    }
    if {![string match "Values:*" [lindex $lines $index]]} {
        error "raw file $path: no values after the variables"
    }
    incr index

    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set variable 0} {$variable < $count} {incr variable} {
            set line [string trim [lindex $lines $index]]
            incr index
            while {$line eq "" && $index < $total} {
                set line [string trim [lindex $lines $index]]
                incr index
            }
            if {$variable == 0} {
                if {![regexp {^(\d+)\s+(\S+)$} $line -> number line] || $number != $point} {
                    error "raw file $path: point $point is missing or garbled"
                }
            }
            set value [lindex [split $line ,] 0]
            if {![string is double -strict $value]} {
                error "raw file $path: '$line' at point $point is not a number"
            }
            lset columns $variable [concat [lindex $columns $variable] [list $value]]
        }
    }
    return [dict create names $names columns $columns]
}
