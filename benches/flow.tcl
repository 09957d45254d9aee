#!/usr/bin/env tclsh
# Controller flow bench

package require json
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [signoff_env DIR]
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    error "FLOW_HOME does not name the OpenROAD flow"
}
set work [file join $folder flow]
set config [file join $root benches flow config.mk]
set log [file join $folder flow.log]

# Short temporary folder
# Yosys's abc hangs where TMPDIR is long and TERM is unset.
set temporary [file join /tmp ellwake_flow_[pid]]
file mkdir $temporary
set ::env(TMPDIR) $temporary
if {![info exists ::env(TERM)] || $::env(TERM) eq ""} {
    set ::env(TERM) dumb
}

# Run the stock flow in the work folder
puts "running the OpenROAD flow on ellwake_ctrl in $work"
file mkdir $work
set start [clock milliseconds]
set cpuStart [child_cpu]
set status [catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 > $log 2>@1
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu [expr {[child_cpu] - $cpuStart}]
file delete -force $temporary
if {$status} {
    error "the flow failed ($log): $message"
}
puts [format "flow finished in %.1f s, %.1f s of CPU" $seconds $cpu]

# Read one stage's metrics
proc metrics {stage} {
    global work
    set path [file join $work logs ihp-sg13g2 ellwake_ctrl base $stage.json]
    if {![file exists $path]} {
        error "the flow wrote no metrics $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [::json::json2dict $text]
}

# Look up one metric, which must be a number
proc metric {values key} {
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        error "the flow's metrics have no number for $key"
    }
    return [dict get $values $key]
}

# Slack at slow and fast
# The final report times both corners of CORNERS in one session, so each worst slack covers both.
set final [metrics 6_report]
set setup [metric $final finish__timing__setup__ws]
set hold [metric $final finish__timing__hold__ws]
puts [format "worst setup slack %.3f ns, worst hold slack %.3f ns, slow and fast" $setup $hold]

# Routing violations
set route [metrics 5_2_route]
set drc [metric $route detailedroute__route__drc_errors]
set antenna [metric $route detailedroute__antenna__violating__nets]
set unrouted [metric $route detailedroute__route__net__unrouted]
puts "routing DRC violations $drc, antenna nets $antenna, unrouted nets $unrouted"

figure slack_ns [expr {min($setup, $hold)}] %.3f
figure violations [expr {int($drc + $antenna + $unrouted)}] %d
