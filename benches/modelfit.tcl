#!/usr/bin/env tclsh
# Model corner from a fitted step

source [file join [file dirname [file normalize [info script]]] blocks.tcl]
source [file join $root model model.tcl]

namespace eval ::modelfit {}

# Step of the filter bench on the model, in a folder, with the given parameters and code: 1 mV of
# differential input from the start, a 0.2 V differential step with a 5 ns edge 8 us after enable,
# fitted over 6 us on whole-period means. Returns the fit as ::stepfit::fit_periods gives it.
proc ::modelfit::step_fit {folder parameters code} {
    set enable 0.5e-6
    set step [expr {$enable + 8e-6}]
    set window 6e-6
    set clockPeriod 31.25e-9

    set record [::model::run $folder $parameters [dict create input step code $code enable $enable \
        start $step stop [expr {$step + $window + 50e-9}] offset 1e-3 amplitude 0.2 edge 5e-9 \
        input_step 1.953125e-9 interval 3.90625e-9] step]
    set times [::record::column $record time]
    set fit [::stepfit::fit_periods $times [::record::column $record vout] $step 0.2 $window $clockPeriod]
    set duty [lindex [::record::column $record duty] [lsearch -bisect -real $times $step]]
    puts [format "model step fit at code %d: f0 %.2f kHz, Q %.4f, gain %.4f, rms residual %.2f mV, duty cycle %.4f" \
        $code [expr {[dict get $fit f0] / 1e3}] [dict get $fit q] [dict get $fit gain] \
        [expr {1e3 * [dict get $fit rms]}] $duty]
    return $fit
}

# Fitted corner of the model in kHz at the corner that signoff set, with the block parameters of
# that corner, 500 ohm a side, and the step of the filter bench. Block parameters already simulated
# at that corner can be passed in.
proc ::modelfit::corner_khz {code {parameters {}}} {
    if {[dict size $parameters] == 0} {
        set parameters [::blocks::parameters]
    }
    dict set parameters r_source 500
    set fit [step_fit [file join [signoff_env DIR] modelfit] $parameters $code]
    return [expr {[dict get $fit f3db] / 1e3}]
}

# Run alone on a signoff run folder, which holds the header and netlist of a corner
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 && [llength $argv] != 2} {
        puts stderr "usage: tclsh benches/modelfit.tcl RUN_FOLDER ?CODE?  (a signoff sim run folder with header.spice and cells.spice)"
        exit 2
    }
    set run [file normalize [lindex $argv 0]]
    set code [expr {[llength $argv] == 2 ? [lindex $argv 1] : 16}]
    set header [file join $run header.spice]
    set channel [open $header r]
    set text [read $channel]
    close $channel
    foreach name {vdd vcm} {
        if {![regexp -line "^\\.param $name=(\\S+)" $text -> value]} {
            error "$header sets no $name"
        }
        set ::env(SIGNOFF_[string toupper $name]) $value
    }
    if {![regexp {^\* (\S+)} $text -> corner]} {
        error "$header names no corner on its first line"
    }
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $run cells.spice]
    set ::env(SIGNOFF_DIR) [file join $run modelfit_alone]
    file mkdir $::env(SIGNOFF_DIR)

    # ngspice reads the kit's OSDI models through the .spiceinit of its working folder
    set ::env(PDK) ihp-sg13g2
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $::env(SIGNOFF_DIR)
    cd $::env(SIGNOFF_DIR)
    set cpuStart [child_cpu]
    set corner [::modelfit::corner_khz $code]
    puts [format "model corner at %s, code %d: %.2f kHz, %.0f s of CPU" $::env(SIGNOFF_CORNER) $code $corner [expr {[child_cpu] - $cpuStart}]]
}
