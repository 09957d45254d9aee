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

# Cases
# on: standby as the pins leave it, phi held high and the master in reset.
# released: standby with the master's reset open, its integrating capacitors bridged by a bench
#   inductor with a source that holds its inputs at their run level.
# The master's inputs sit near 0.15 V in run, and the sources hold them there.
set cases {on released}
set masterBridges {vgmp vintp 0.25 vgmn vintn 0.25}

kit_cells $netlist {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_lgcp_1} [file join $folder kitcells.spice]
lassign [top_body] ports body

proc write_deck {case pass} {
    global folder header netlist vdd vcm loops body masterBridges root

    # Rewire the opamps for every break
    set lines $body
    foreach {name instance pins mode} $loops {
        set changes {}
        foreach {index net} $pins {
            dict set changes $index ${net}_l
        }
        set lines [rewire $lines $instance $changes]
    }
    if {$case eq "released"} {
        set lines [rewire $lines Xmaster {10 vdd}]
    }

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
    set bridged {}
    if {$case eq "released"} {
        lappend bridged {*}$masterBridges
    }
    # Bridge with 20 mH rather than 1 GH, because the operating point comes from a supply ramp and a
    # 1 GH bridge cannot build up its DC current within it. At the crossovers, above 3 MHz, each
    # bridge is over 30 times the reactance of the 5 pF capacitor it spans.
    foreach {input output level} $bridged {
        puts $channel "Lbridge_$input $input bridge_$input 20m\nVbridge_$input bridge_$input $output [expr {-$level}]"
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
    puts $channel "* Reach the operating point by a supply ramp, because Newton, gmin and source stepping fail on the whole circuit."
    puts $channel "* The ramp needs 1 ns steps at the fast corner. Where the nodesets of the prepare pass let"
    puts $channel "* Newton converge, each analysis skips the ramp."
    puts $channel "optran 0 0 0 1n 6u 3u"
    if {$pass eq "prepare"} {
        puts $channel "op\nset filetype=ascii\nwrite [file join $folder op_$case.raw]\n.endc\n.end"
        close $channel
        return $deck
    }
    puts $channel "op\nwrdata [file join $folder op_$case.txt] v(phi) v(phib) v(out1p) v(out1n) v(outp) v(outn) v(vintp) v(vintn) v(vg1p) v(vg2p) v(vgmp)"
    foreach {name instance pins mode} $loops {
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

# Check the operating point of a case
proc check_op {case} {
    global folder vdd
    set record [::record::read [file join $folder op_$case.txt] 1]
    set phi [::record::first $record v(phi)]
    set phib [::record::first $record v(phib)]
    if {$phi < $vdd - 0.05 || $phib > 0.05} {
        error "$case case: phi [format %.3f $phi] V and phib [format %.3f $phib] V are not in the phase the case needs"
    }
    foreach net {out1p out1n outp outn vintp vintn} {
        set level [::record::first $record v($net)]
        if {$level < 0.15 || $level > $vdd - 0.15} {
            error "$case case: opamp output $net at [format %.3f $level] V is outside its linear range"
        }
    }
    puts [format "%s case: phi %.3f V, outputs in range, inputs %.3f %.3f %.3f V" $case $phi \
        [::record::first $record v(vg1p)] [::record::first $record v(vg2p)] [::record::first $record v(vgmp)]]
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

# Run every case and print each loop's margin
foreach case $cases {
    run_ngspice [write_deck $case prepare] [file join $folder stability_${case}_prepare.log]
    write_nodesets $case
    run_ngspice [write_deck $case measure] [file join $folder stability_${case}_measure.log]
    check_op $case
    foreach {name instance pins mode} $loops {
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
