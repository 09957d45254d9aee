#!/usr/bin/env tclsh
# Controller logic bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [signoff_env DIR]

# Sources
set rtl [file join $root design ellwake_ctrl.sv]
set model [file join $root model ellwake_model.sv]
set benchFolder [file join $root benches logic]
foreach path [list $rtl $model] {
    if {![file exists $path]} {
        error "missing source $path"
    }
}

# Compile and run one testbench in Icarus, and return what it printed.
proc simulate {name sources} {
    global folder
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    puts "compiling $name"
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    puts "running $name"
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    puts -nonewline $output
    if {$status} {
        error "vvp failed on $name ($log): $message"
    }
    return $output
}

# Self-checking bench around the filter model
set output [simulate ctrl_tb [list [file join $benchFolder ctrl_tb.sv] $rtl $model]]
if {![regexp -line {^ctrl_tb: (\d+) checks, (\d+) failed$} $output -> checks failures]} {
    error "ctrl_tb printed no summary"
}
if {$checks == 0} {
    error "ctrl_tb made no checks"
}

# Reset test from an unknown start
set output [simulate reset_tb [list [file join $benchFolder reset_tb.sv] $rtl]]
if {![regexp -line {^reset_tb: unknown_outputs (\d+)$} $output -> unknown]} {
    error "reset_tb printed no summary"
}

figure failures $failures %d
figure unknown_outputs $unknown %d
