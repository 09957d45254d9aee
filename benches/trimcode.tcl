# Trim code from the model

source [file join [file dirname [file normalize [info script]]] blocks.tcl]
source [file join $root measure thd.tcl]
source [file join $root model model.tcl]
source [file join $root trim trim.tcl]

namespace eval ::trimcode {}

# Header of the production trim: the process of the given header, at 1.2 V and 27 C.
# A mismatch sample is trimmed as its process corner, so its code is the typical code.
proc ::trimcode::header {header target} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set lines {}
    set found {lib 0 temp 0 vdd 0}
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s} $line]} {
            regsub {_mismatch\s*$} [string trimright $line] "" line
            dict incr found lib
        } elseif {[regexp {^\.temp\s} $line]} {
            set line ".temp 27"
            dict incr found temp
        } elseif {[regexp {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=1.2"
            dict incr found vdd
        }
        lappend lines $line
    }
    dict for {what count} $found {
        if {$count == 0} {
            error "trim code: $header has no $what line"
        }
    }
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
}

# Run the production trim search on the model in folder/trim and return {code parameters}.
# The block parameters are simulated with the trim header, so the caller can reuse them where its
# own corner is 1.2 V and 27 C without mismatch.
proc ::trimcode::search {folder header} {
    set trimFolder [file join $folder trim]
    file mkdir $trimFolder
    set trimHeader [file join $trimFolder header.spice]
    header $header $trimHeader

    # Point the block benches at the trim header
    set saved {}
    foreach {name value} [list HEADER $trimHeader VDD 1.2 TEMP 27 DIR $trimFolder] {
        dict set saved $name $::env(SIGNOFF_$name)
        set ::env(SIGNOFF_$name) $value
    }
    set failed [catch {::blocks::parameters} parameters options]
    dict for {name value} $saved {
        set ::env(SIGNOFF_$name) $value
    }
    if {$failed} {
        return -options $options $parameters
    }

    set cpuStart [child_cpu]
    set code [::trim::search [list ::trim::model_measure $trimFolder $parameters]]
    puts [format "trim search on the model: code %d, %.0f s of CPU" $code [expr {[child_cpu] - $cpuStart}]]
    return [list $code $parameters]
}
