#!/usr/bin/env tclsh
# Loop stability bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [signoff_env DIR]
set header [signoff_env HEADER]
set netlist [signoff_env NETLIST]
set vdd [signoff_env VDD]
set vcm [signoff_env VCM]

# Loops: name, opamp instance, pins broken {index net}, differential or common mode
set loops {
    integrator1  Xopamp1 {1 vg1n 2 vg1p} differential
    integrator2  Xopamp2 {1 vg2n 2 vg2p} differential
    master       Xopamp3 {1 vgmn 2 vgmp} differential
    cmfb1        Xopamp1 {5 cmc1}        common
    cmfb2        Xopamp2 {5 cmc2}        common
    cmfb_master  Xopamp3 {5 cmc3}        common
}

# Cases: name, core phase (high for phi high and phib low), master reset, loops measured
# on: standby as the pins leave it, phi held high and the master in reset.
# released: the on case with the master's reset open, which moves only the master's loops.
# off: the off-phase of a run, phi low and phib high at the core, the master's reset open.
set cases {
    on        {high  closed  {integrator1 integrator2 master cmfb1 cmfb2 cmfb_master}}
    released  {high  open    {master cmfb_master}}
    off       {low   open    {integrator1 integrator2 master cmfb1 cmfb2 cmfb_master}}
}

# Bridges: input, output, and the case whose operating point sets the input's level
# Bridge each integrating capacitor of an integrator left without DC feedback, with a source that
# holds its input where the on-phase leaves it. The master's inputs sit near 0.15 V in run, so its
# bridges hold them 0.25 V below its outputs.
set integratorBridges {vg1p out1p on vg1n out1n on vg2p outp on vg2n outn on}
set masterBridges {vgmp vintp 0.25 vgmn vintn 0.25}

# Opamp outputs, which must sit in their linear range, and inputs
set outputs {out1p out1n outp outn vintp vintn}
set inputs {vg1p vg1n vg2p vg2n vgmp vgmn}

kit_cells $netlist {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_lgcp_1} [file join $folder kitcells.spice]
lassign [top_body] ports body

# Core phase pins
set coreLine {}
foreach line $body {
    if {[string equal -nocase [lindex $line 0] Xcore]} {
        set coreLine $line
    }
}
set phiIndex [lsearch -exact $coreLine phi]
set phibIndex [lsearch -exact $coreLine phib]
if {$coreLine eq "" || $phiIndex < 0 || $phibIndex < 0} {
    error "the top has no instance Xcore with pins on phi and phib"
}

# Operating-point levels by case and net
set levels {}

# The nets on the core's phase pins in a case
proc phase_nets {phase} {
    if {$phase eq "high"} {
        return {phi phib}
    }
    return {vss vdd}
}

# The bridges of a case as {input output level}
proc bridges {case} {
    global cases integratorBridges masterBridges levels
    lassign [dict get $cases $case] phase reset
    set result {}
    if {$reset eq "open"} {
        lappend result {*}$masterBridges
    }
    if {$phase eq "low"} {
        foreach {input output source} $integratorBridges {
            if {![dict exists $levels $source $input]} {
                error "$case case: the $source case must run first to set the level of $input"
            }
            lappend result $input $output \
                [expr {[dict get $levels $source $output] - [dict get $levels $source $input]}]
        }
    }
    return $result
}

proc write_deck {case pass} {
    global folder header netlist vdd vcm loops body cases phiIndex phibIndex outputs inputs
    lassign [dict get $cases $case] phase reset names

    # Rewire the opamps for every break, the master's reset and the core's phases
    set lines $body
    foreach {name instance pins mode} $loops {
        set changes {}
        foreach {index net} $pins {
            dict set changes $index ${net}_l
        }
        set lines [rewire $lines $instance $changes]
    }
    if {$reset eq "open"} {
        set lines [rewire $lines Xmaster {10 vdd}]
    }
    lassign [phase_nets $phase] phiNet phibNet
    set lines [rewire $lines Xcore [list $phiIndex $phiNet $phibIndex $phibNet]]

    set deck [file join $folder stability_${case}_$pass.sp]
    set channel [open $deck w]
    puts $channel "* ellwakefilter loop stability, $case case, at [signoff_env CORNER]
.include $header
.include $netlist
.include [file join $folder kitcells.spice]

* supply and pins in standby
Vdd vdd 0 $vdd
Vss vss 0 0
Vref vcmsrc 0 $vcm
Rref vcmsrc vcm 200
Cref vcm 0 2p
Vclk clk 0 0
Vclkref clk_ref 0 0
Vpd pd 0 0
Ven en 0 0
Vinp inpsrc 0 $vcm
Vinn innsrc 0 $vcm
Rinp inpsrc inp 500
Rinn innsrc inn 500
Cloadp outp 0 2p
Cloadn outn 0 2p
Vtrim4 trim4 0 $vdd
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
"
    # Bridge with 100 Ohm in the prepare pass, because a supply ramp cannot build up the DC current
    # of a 1 GH bridge. The measure pass starts Newton from the prepare pass's nodesets, and there the
    # 1 GH bridge is a short. From 100 Hz up each bridge has over 1000 times the reactance of the
    # capacitor it spans.
    set bridged [bridges $case]
    if {[llength $bridged] > 0} {
        puts $channel "* bench bridges across the integrating capacitors"
    }
    foreach {input output level} $bridged {
        if {$pass eq "prepare"} {
            puts $channel "Rbridge_$input $input bridge_$input 100"
        } else {
            puts $channel "Lbridge_$input $input bridge_$input 1g"
        }
        puts $channel "Vbridge_$input bridge_$input $output [format %.6f [expr {-$level}]]"
    }

    puts $channel "\n* top, flattened with the opamps' inputs and common-mode pins broken"
    puts $channel [join $lines \n]
    puts $channel "\n* injections"
    foreach {name instance pins mode} $loops {
        set phase 0
        foreach {index net} $pins {
            puts $channel "Vbreak_${net} ${net}_l $net dc 0 ac 0 $phase"
            puts $channel "Ibreak_${net} 0 $net dc 0 ac 0 $phase"
            set phase 180
        }
    }

    if {$pass eq "measure"} {
        puts $channel ".include [file join $folder nodeset_$case.spice]"
    }
    puts $channel "\n.options reltol=1e-4\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7"
    if {$pass eq "prepare"} {
        puts $channel "* Reach the operating point by a supply ramp, because Newton, gmin and source stepping fail on"
        puts $channel "* the whole circuit from zero. The ramp needs 1 ns steps at the fast corner."
        puts $channel "optran 0 0 0 1n 6u 3u"
        puts $channel "op\nset filetype=ascii\nwrite [file join $folder op_${case}.raw]\n.endc\n.end"
        close $channel
        return $deck
    }
    puts $channel "* Newton converges from the nodesets, and the bench fails if ngspice falls back to a transient."
    set nets [list v($phiNet) v($phibNet)]
    foreach net [concat $outputs $inputs] {
        lappend nets v($net)
    }
    puts $channel "op\nwrdata [file join $folder op_$case.txt] [join $nets]"
    foreach {name instance pins mode} $loops {
        if {$name ni $names} {
            continue
        }
        set nets [lmap {index net} $pins {set net}]
        set amplitude [expr {$mode eq "differential" ? 0.5 : 1.0}]
        if {$mode eq "differential"} {
            lassign $nets first second
            set forward "(v(${first}_l) - v(${second}_l))"
            set returned "(v($first) - v($second))"
            set load "(-i(vbreak_$first) + i(vbreak_$second))"
        } else {
            set first [lindex $nets 0]
            set forward "v(${first}_l)"
            set returned "v($first)"
            set load "(-i(vbreak_$first))"
        }
        foreach net $nets {
            puts $channel "alter @vbreak_${net}\[acmag\]=$amplitude"
        }
        puts $channel "ac dec 20 1 1g\nlet tv = -$returned / $forward\nwrdata [file join $folder tv_${case}_$name.txt] real(tv) imag(tv)"
        foreach net $nets {
            puts $channel "alter @vbreak_${net}\[acmag\]=0\nalter @ibreak_${net}\[acmag\]=$amplitude"
        }
        puts $channel "ac dec 20 1 1g\nlet ti = (1 - $load) / $load\nwrdata [file join $folder ti_${case}_$name.txt] real(ti) imag(ti)"
        foreach net $nets {
            puts $channel "alter @ibreak_${net}\[acmag\]=0"
        }
    }
    puts $channel ".endc\n.end"
    close $channel
    return $deck
}

# Run ngspice on a deck and print its CPU seconds
proc run_pass {case pass} {
    global folder
    set log [file join $folder stability_${case}_$pass.log]
    set start [child_cpu]
    run_ngspice [write_deck $case $pass] $log
    puts [format "%s case, %s pass: %.1f s of CPU" $case $pass [expr {[child_cpu] - $start}]]
    return $log
}

# Check the operating point of a case and keep its levels
proc check_op {case} {
    global folder vdd cases levels outputs inputs
    lassign [dict get $cases $case] phase
    lassign [phase_nets $phase] phiNet phibNet
    set record [::record::read [file join $folder op_$case.txt] 1]
    set phi [::record::first $record v($phiNet)]
    set phib [::record::first $record v($phibNet)]
    if {$phase eq "high"} {
        set held [expr {$phi >= $vdd - 0.05 && $phib <= 0.05}]
    } else {
        set held [expr {$phi <= 0.05 && $phib >= $vdd - 0.05}]
    }
    if {!$held} {
        error "$case case: the core's phi [format %.3f $phi] V and phib [format %.3f $phib] V are not in the phase the case needs"
    }
    foreach net $outputs {
        set level [::record::first $record v($net)]
        if {$level < 0.15 || $level > $vdd - 0.15} {
            error "$case case: opamp output $net at [format %.3f $level] V is outside its linear range"
        }
    }
    foreach net [concat $outputs $inputs] {
        dict set levels $case $net [::record::first $record v($net)]
    }
    puts [format "%s case: core phi %.3f V, phib %.3f V, outputs in range, inputs %.3f %.3f %.3f V" $case $phi $phib \
        [dict get $levels $case vg1p] [dict get $levels $case vg2p] [dict get $levels $case vgmp]]
}

# Write the prepare pass's node voltages as nodesets for the measure pass
proc write_nodesets {case} {
    global folder
    set raw [::record::read_raw [file join $folder op_$case.raw]]
    set channel [open [file join $folder nodeset_$case.spice] w]
    set count 0
    foreach name [dict get $raw names] column [dict get $raw columns] {
        if {[regexp {^v\(([^#()]+)\)$} $name -> node]} {
            puts $channel ".nodeset v($node)=[lindex $column 0]"
            incr count
        }
    }
    close $channel
    if {$count < 100} {
        error "$case case: only $count node voltages in the prepare pass"
    }
    puts "$case case: $count nodesets from the prepare pass"
}

# Fail where an analysis of the measure pass took its operating point from a transient
proc check_newton {case log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {transient op started} $text]} {
        error "$case case: Newton did not converge from the nodesets, and ngspice fell back to a transient operating point ($log)"
    }
}

# Run every case and print each loop's margin
foreach {case settings} $cases {
    run_pass $case prepare
    write_nodesets $case
    check_newton $case [run_pass $case measure]
    check_op $case
    foreach {name instance pins mode} $loops {
        if {$name ni [lindex $settings 2]} {
            continue
        }
        set tv [::record::read [file join $folder tv_${case}_$name.txt]]
        set ti [::record::read [file join $folder ti_${case}_$name.txt]]
        set frequencies [lindex [dict get $tv columns] 0]
        set values [lmap a [lindex [dict get $tv columns] 1] b [lindex [dict get $tv columns] 2] \
            c [lindex [dict get $ti columns] 1] d [lindex [dict get $ti columns] 2] {
            ::loopgain::combine [list $a $b] [list $c $d]
        }]
        lassign [::loopgain::phase_margin $frequencies $values] margin crossing
        puts [format "%s case, %s loop: crossing %.2f MHz" $case $name [expr {$crossing / 1e6}]]
        figure pm_${name}_deg $margin %.2f
    }
}
