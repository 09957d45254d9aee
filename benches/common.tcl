# Bench support

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {record stepfit duty wakeup noisemap loopgain settle} {
    source [file join $root measure $name.tcl]
}

# Read a variable that signoff sets, or fail.
proc signoff_env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Subcircuit names defined in a netlist.
proc defined_subcircuits {path} {
    set channel [open $path r]
    set names {}
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    close $channel
    return $names
}

# Copy the kit standard cells that the top uses and the netlist lacks into a file of the run folder.
proc kit_cells {netlist cells target} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set have [defined_subcircuits $netlist]
    set channel [open $kit r]
    set text [read $channel]
    close $channel
    set out [open $target w]
    puts $out "* kit cells used by the top, copied from the kit at run time"
    foreach cell $cells {
        if {[string tolower $cell] in $have} {
            continue
        }
        if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends\[^\n\]*)" $text -> body]} {
            close $out
            error "kit cell $cell not found in $kit"
        }
        puts $out $body
    }
    close $out
}

# CPU seconds of the finished child processes, from their user and system clock ticks (Linux)
proc child_cpu {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

# Run ngspice on a deck in the run folder and fail on any sign of a failed simulation.
# A niceness above 0 runs it at that lower priority.
proc run_ngspice {deck log {niceness 0}} {
    puts "running ngspice on [file tail $deck]"
    set start [clock milliseconds]
    set cpuStart [child_cpu]
    set command [list ngspice -b $deck]
    if {$niceness > 0} {
        set command [list nice -n $niceness {*}$command]
    }
    set status [catch {exec {*}$command > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set ::cpuSeconds [expr {[child_cpu] - $cpuStart}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {
        {(?i)timestep too small}
        {(?i)\merror\M}
        {(?i)simulation\(s\) aborted}
        {(?i)no convergence}
        {(?i)singular matrix}
    } {
        if {[regexp -line $pattern $text line]} {
            error "ngspice failed on [file tail $deck] ($log): [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    puts [format "ngspice finished in %.1f s, %.1f s of CPU" $seconds $::cpuSeconds]
    return $seconds
}

# Print a figure in the form signoff reads.
proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# The body of the top subcircuit as flat lines, continuations joined, with its ports.
# Returns {ports lines}.
proc top_body {} {
    global root
    set channel [open [file join $root design ellwakefilter.sp] r]
    set text [read $channel]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set ports {}
    set body {}
    set inside 0
    foreach line $joined {
        if {[regexp -nocase {^\s*\.subckt\s+ellwakefilter\s+(.*)$} $line -> ports]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$ports eq ""} {
        error "design/ellwakefilter.sp has no subcircuit ellwakefilter"
    }
    return [list $ports $body]
}

# Replace pins of one instance of the top body; changes maps pin index to net.
proc rewire {lines instance changes} {
    set found 0
    set result {}
    foreach line $lines {
        if {[string equal -nocase [lindex $line 0] $instance]} {
            set found 1
            dict for {index net} $changes {
                lset line $index $net
            }
            set line [join $line " "]
        }
        lappend result $line
    }
    if {!$found} {
        error "the top has no instance $instance"
    }
    return $result
}
