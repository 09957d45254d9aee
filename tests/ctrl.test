# Controller replay

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches common.tcl]
source [file join $root benches ctrl.tcl]

# Synthetic record, 0.5 ns steps
# run rises at 0.5 us and falls at fall; clk is a 4 MHz square wave from 0.6 us, high in the first
# half of each period.
proc record {stop fall} {
    set times {}
    set clk {}
    set run {}
    for {set index 0} {$index * 0.5e-9 <= $stop} {incr index} {
        set time [expr {$index * 0.5e-9}]
        lappend times $time
        set phase [expr {fmod($time, 250e-9)}]
        lappend clk [expr {$time >= 0.6e-6 && $phase < 125e-9 ? 1.2 : 0.0}]
        lappend run [expr {$time > 0.5e-6 && $time < $fall ? 1.2 : 0.0}]
    }
    return [list $times $clk $run]
}

proc replay {stop fall} {
    lassign [record $stop $fall] times clk run
    set folder [makeDirectory replay]
    lassign [ctrl_replay $folder $times $clk $run 0.6 1.2] readyTimes readyLevels
    ::record::level_rise $readyTimes $readyLevels 0.6 0.5e-6
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test ctrl-edges-1 {crossings are interpolated and the first level starts the list} -body {
    ctrl_edges {0 1 2 3} {0.0 1.2 1.2 0.0} 0.6
} -result {{0 0} {0.5 1} {2.5 0}}

# The 24th rising clk edge after run sets ready: the first at 0.6 us, the next from 0.75 us on.
test ctrl-replay-1 {ready on the 24th reference edge after run} -body {
    lassign [replay 10e-6 1.0] rise falls
    list [near $rise 6.25e-6 1e-9] $falls
} -cleanup {
    removeDirectory replay
} -result {1 0}

test ctrl-replay-2 {run falling clears ready, counted as a fall} -body {
    lassign [replay 10e-6 8e-6] rise falls
    list [near $rise 6.25e-6 1e-9] $falls
} -cleanup {
    removeDirectory replay
} -result {1 1}

test ctrl-replay-3 {no ready before the count is reached} -body {
    replay 5e-6 1.0
} -cleanup {
    removeDirectory replay
} -returnCodes error -match glob -result {level rise: the waveform never reaches*}

cleanupTests
