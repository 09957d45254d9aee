# Controller replay

set ctrlRoot [file dirname [file dirname [file normalize [info script]]]]

# Logic level of a recorded net at each crossing of the threshold, interpolated.
# Returns a list of {time level}, the first at the record's start.
proc ctrl_edges {times values threshold} {
    set level [expr {[lindex $values 0] >= $threshold}]
    set edges [list [list [lindex $times 0] $level]]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set v1 [lindex $values $index]
        set next [expr {$v1 >= $threshold}]
        if {$next == $level} {
            continue
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [lindex $values [expr {$index - 1}]]
        set time [expr {$v1 == $v0 ? $t1 : $t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
        lappend edges [list $time $next]
        set level $next
    }
    return $edges
}

# Run ellwake_ctrl in Icarus on the recorded clk and run of the whole circuit, each read at the
# threshold, and return ready as a waveform {times levels} over the record, levels 0 or high.
proc ctrl_replay {folder times clk run threshold high} {
    global ctrlRoot
    set sources [list [file join $ctrlRoot benches logic ctrl_replay.sv] [file join $ctrlRoot design ellwake_ctrl.sv]]
    set image [file join $folder ellwake_ctrl_replay.vvp]
    set events [file join $folder ctrl_events.txt]
    set log [file join $folder ctrl_replay.log]

    # Merged edges of clk and run
    set merged {}
    foreach edge [ctrl_edges $times $clk $threshold] {
        lappend merged [list [lindex $edge 0] clk [lindex $edge 1]]
    }
    foreach edge [ctrl_edges $times $run $threshold] {
        lappend merged [list [lindex $edge 0] run [lindex $edge 1]]
    }
    set merged [lsort -real -index 0 $merged]
    set levels [dict create clk 0 run 0]
    set channel [open $events w]
    foreach event $merged {
        lassign $event time net level
        dict set levels $net $level
        puts $channel [format "%.6f %d %d" [expr {$time * 1e9}] [dict get $levels clk] [dict get $levels run]]
    }
    close $channel

    # Compile and run the RTL
    puts "running ellwake_ctrl in Icarus on the recorded clk and run ([llength $merged] edges)"
    if {[catch {exec iverilog -g2012 -s ellwake_ctrl_replay -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on ellwake_ctrl: $message"
    }
    if {[catch {exec vvp -n $image +events=$events > $log 2>@1} message]} {
        error "vvp failed on ellwake_ctrl ($log): $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^ctrl_replay: (\d+) events$} $text -> applied] || $applied != [llength $merged]} {
        error "ellwake_ctrl replay did not apply every edge ($log)"
    }

    # ready as a waveform
    set start [lindex $times 0]
    set waveTimes [list $start]
    set waveLevels [list 0.0]
    foreach {-> level time} [regexp -all -line -inline {^ready ([01xz]) (\S+)$} $text] {
        if {$level ni {0 1}} {
            error "ellwake_ctrl drove ready $level at $time ns ($log)"
        }
        set time [expr {max($start, $time * 1e-9)}]
        lappend waveTimes $time $time
        lappend waveLevels [lindex $waveLevels end] [expr {$level ? $high : 0.0}]
    }
    lappend waveTimes [lindex $times end]
    lappend waveLevels [lindex $waveLevels end]
    return [list $waveTimes $waveLevels]
}
