#!/usr/bin/env tclsh
# Model THD bench

source [file join [file dirname [file normalize [info script]]] blocks.tcl]
source [file join $root measure thd.tcl]
source [file join $root model model.tcl]

set folder [signoff_env DIR]

# Tone
# 0.6 Vpp differential at 10 kHz through 500 ohm a side, trim code 16. The tone starts 10 us after
# enable, once the master has locked, and the THD is taken over the last two of its three periods.
set frequency 10e3
set amplitude 0.3
set code 16
set enable 0.5e-6
set start 10.5e-6
set periods 3
set stop [expr {$start + $periods / $frequency}]

# Block parameters at this corner
set parameters [::blocks::parameters]
dict set parameters r_source 500

# Run the model, recording means over each reference period
set cpuStart [child_cpu]
set record [::model::run $folder $parameters [dict create input tone code $code enable $enable \
    start $start stop $stop offset 0.0 amplitude $amplitude frequency $frequency \
    input_step 1.953125e-9 interval 250e-9] thd]
set modelCpu [expr {[child_cpu] - $cpuStart}]
set times [::record::column $record time]
set values [::record::column $record vout]
set duties [::record::column $record duty]
::record::require_span $times [expr {$start + 1e-6}] [expr {$stop - 1e-6}] "THD record"

# Distortion over whole periods
set thd [::thd::thd_dbc $times $values $frequency 9 2]
set harmonics [::thd::harmonics $times $values $frequency 5 2]
puts [format "fundamental %.4f V, harmonics 2 to 5 at %s dBc, locked duty cycle %.4f" [lindex $harmonics 0] \
    [join [lmap h [lrange $harmonics 1 end] {format %.1f [expr {20 * log10(max($h, 1e-20) / [lindex $harmonics 0])}]}] " "] \
    [lindex $duties end]]
puts [format "model run %.1f s of CPU" $modelCpu]
figure thd_dbc $thd %.2f
