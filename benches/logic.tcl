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

# Synthesise the controller onto kit cells
# The reset test also runs on the kit cells' Verilog models, whose flops pass unknowns as
# the silicon's would. abc hangs where TMPDIR is long and TERM is unset.
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set netlist [file join $folder ellwake_ctrl_cells.v]
set temporary [file join /tmp ellwake_logic_[pid]]
file mkdir $temporary
set term [expr {[info exists ::env(TERM)] && $::env(TERM) ne "" ? $::env(TERM) : "dumb"}]
puts "synthesising ellwake_ctrl onto kit cells"
set script "read_slang $rtl; synth -top ellwake_ctrl; dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; write_verilog -noattr $netlist"
set status [catch {
    exec env TMPDIR=$temporary TERM=$term yosys -q -l [file join $folder yosys.log] -p $script 2>@1
} message]
file delete -force $temporary
if {$status} {
    error "yosys failed on ellwake_ctrl: $message"
}
set cellModels [list [file join $kit verilog sg13g2_stdcell.v] [file join $kit verilog sg13g2_udp.v]]

# Reset test from an unknown start, on the RTL and on the kit cells
set unknown 0
foreach name {reset_tb reset_cells_tb} sources [list $rtl [list $netlist {*}$cellModels]] {
    set output [simulate $name [list [file join $benchFolder reset_tb.sv] {*}$sources]]
    if {![regexp -line {^reset_tb: unknown_outputs (\d+)$} $output -> count]} {
        error "$name printed no summary"
    }
    incr unknown $count
}

figure failures $failures %d
figure unknown_outputs $unknown %d
