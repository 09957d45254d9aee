#!/usr/bin/env tclsh
# Csc packet settling bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root measure packet.tcl]

set folder [signoff_env DIR]
set header [signoff_env HEADER]
set netlist [signoff_env NETLIST]
set corner [signoff_env CORNER]
set vdd [signoff_env VDD]
set vcm [signoff_env VCM]

# Locked duty cycle by corner
# Hold phi at the duty cycle that the whole filter locks to at each corner (filter bench, drawn
# core), because the master loop is not closed here and d sets how vmp, vmn and vgm move with phi.
set lockedDuty {typical 0.556 slow 0.661 fast 0.459}
if {![dict exists $lockedDuty $corner]} {
    error "no duty cycle or clock timing for corner $corner"
}
set duty [dict get $lockedDuty $corner]

# Timing
# clk rises at 0 and clk_ref 7 ns later, as in the whole-filter benches, so that this figure and the
# filter bench's printed one see the same phase ends. phi rises a delay after clk falls through
# vdd/2 and falls d Tclk later, and phib follows each edge after a gap. The delays and gaps are
# those of ellwake_dutygen behind the top's clock gate with the drawn core as its load, measured at
# each corner. Each reference phase so ends 1 to 5 ns after phi falls, while the charge that the
# phi and phib edges put on vgm is still settling (the bench prints how long after).
set clockPeriod 31.25e-9
set refPeriod 250e-9
set refDelay 7e-9
set clockFall [expr {$clockPeriod / 2 + 0.25e-9}]
set phiDelays {typical 1.10e-9 slow 1.72e-9 fast 0.76e-9}
set gaps {typical 0.32e-9 slow 0.54e-9 fast 0.22e-9}
set phiDelay [dict get $phiDelays $corner]
set gap [dict get $gaps $corner]
set tRun 20e-9
set periods 6
set tStop [expr {$periods * $refPeriod + 10e-9}]
set measured 3
set tMeasure [expr {$tStop - $measured * $refPeriod}]
set step 0.1e-9

# Full charge
# A packet carries its full charge when, at the end of each phase, the plates sit on the nodes that
# the phase connects them to. The figure is the differential residual: cscp - cscn against
# vmn - vmp at the end of the sample phase, and against vgmp - vgmn at the end of the dump phase,
# over the differential step between the two. Each plate's own residual is printed too.

# Phase end reading
# Read each plate 0.5 ns before its phase falls through vdd/2. The driver's edge, and the bump that
# runs ahead of it, couple into vgm and the plates within the last 0.2 ns at typical, and the
# switch's channel charge follows the fall; neither is settling.
set threshold [expr {0.5 * $vdd}]
set lead 0.5e-9

# Phase driver waveforms
# Each pulse drives a kit inverter as ellwake_dutygen's drivers do, so phi and phib have the edges of
# the real drivers. The pulse starts 0.25 ns ahead of phi's rise for its own edge and the driver's
# delay.
set edge 0.3e-9
set phiStart [expr {$clockFall + $phiDelay - 0.25e-9}]
set phiHigh [expr {$duty * $clockPeriod}]
set phiPulse [format "pulse(%g 0 %g %g %g %g %g)" $vdd $phiStart $edge $edge \
    [expr {$phiHigh - $edge}] $clockPeriod]
set phibPulse [format "pulse(%g 0 %g %g %g %g %g)" $vdd [expr {$phiStart + $phiHigh + $gap}] $edge $edge \
    [expr {$clockPeriod - $phiHigh - 2 * $gap - $edge}] $clockPeriod]
set refPulse [format "pulse(0 %g %g 0.5n 0.5n 124.5n %g)" $vdd $refDelay $refPeriod]

# Write the deck
kit_cells $netlist {sg13g2_nor2_1 sg13g2_lgcp_1 sg13g2_inv_8} [file join $folder kitcells.spice]
set deck [file join $folder packet.sp]
set text "* Csc packet bench at $corner, d = $duty
.include $header
.include $netlist
.include [file join $folder kitcells.spice]

* supply
Vdd vdd 0 $vdd
Vss vss 0 0

* common-mode reference with its source resistance
Vref vcmsrc 0 $vcm
Rref vcmsrc vcm 200
Cref vcm 0 2p

* power-down low, run rising at [expr {$tRun * 1e9}] ns
* The master starts in reset, which gives its integrator an operating point.
Vpd pdsrc 0 0
Rpd pdsrc pd 50
Vrun runsrc 0 pwl(0 0 $tRun 0 [expr {$tRun + 1e-9}] $vdd)
Rrun runsrc run 50

* bias and master integrator, as in the top
Xbias pd vbp vbpc vbn vbnc vdd vss ellwake_bias
Xopamp3 vgmn vgmp vintp vintn cmc3 pd vbp vbpc vbn vbnc vdd vss ellwake_opamp
Xcmfb3 vintp vintn vcm cmc3 pd vbp vbpc vbn vbnc vdd vss ellwake_cmfb
Xmaster vgmp vgmn vintp vintn vctrlp vctrln vmp vmn vcm run pd vdd vss ellwake_master

* reference phases from a 4 MHz clock through 50 ohm, 0.5 ns edges, as in the top
Vclkref refsrc 0 $refPulse
Rclkref refsrc clk_ref 50
Xrefblock refn clk_ref pd vdd vss sg13g2_nor2_1
Xrefgate refg refn run vdd vss sg13g2_lgcp_1
Xrefphase refg phi1r phi2r run vdd vss ellwake_refphase

* switch clock at d = $duty through the generator's output drivers
Vphimid phi_mid 0 $phiPulse
Vphibmid phib_mid 0 $phibPulse
Xphidrive phi phi_mid vdd vss sg13g2_inv_8
Xphibdrive phib phib_mid vdd vss sg13g2_inv_8

* wire loads that the top puts on the phases
Cwire_phi phi vss 60f
Cwire_phib phib vss 60f
Cwire_phi1r phi1r vss 30f
Cwire_phi2r phi2r vss 30f

* biquad held at its operating point
* Its switch nodes still swing with phi, so their couplings into the master's nets remain.
Vinp inp 0 $vcm
Vinn inn 0 $vcm
Vout1p out1p 0 $vcm
Vout1n out1n 0 $vcm
Vout2p out2p 0 $vcm
Vout2n out2n 0 $vcm
Vvg1p vg1p 0 0.2
Vvg1n vg1n 0 0.2
Vvg2p vg2p 0 0.2
Vvg2n vg2n 0 0.2

* trim code 16
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 $vdd
Vtrimn0 trimn0 0 $vdd
Vtrimn1 trimn1 0 $vdd
Vtrimn2 trimn2 0 $vdd
Vtrimn3 trimn3 0 $vdd
Vtrimn4 trimn4 0 0

* core, ports in the order of ellwake_core
Xcore inp inn vg1p vg1n out1p out1n vg2p vg2n out2p out2n out2n out2p vmp vmn vmn vmp vgmp vgmn phi phib phi1r phi2r trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 vss ellwake_core

.control
set num_threads=1
* Integrate by gear with a tight relative tolerance, because 0.1% of the 0.2 V step is 0.2 mV and
* trapezoidal ringing or the sign-off's 1e-3 tolerance would each be of that size.
option method=gear reltol=1e-4
* Reach the operating point by a supply ramp, because Newton's first attempt meets a singular matrix.
optran 0 0 0 1n 10u 5u
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcore.cscp) v(xcore.cscn) v(vmp) v(vmn) v(vgmp) v(vgmn) v(phi1r) v(phi2r) v(phi)
tran $step $tStop 0 $step
wrdata [file join $folder packet.txt] v(xcore.cscp) v(xcore.cscn) v(vmp) v(vmn) v(vgmp) v(vgmn) v(phi1r) v(phi2r) v(phi)
.endc
.end"
set channel [open $deck w]
puts $channel $text
close $channel
set seconds [run_ngspice $deck [file join $folder packet.log]]

# Read the record
puts "reading the record"
set record [::record::read [file join $folder packet.txt]]
lassign [dict get $record columns] times cscp cscn vmp vmn vgmp vgmn phi1r phi2r phi
::record::require_span $times 0 [expr {$tStop - 1e-12}] "packet record"
set columns [dict create cscp $cscp cscn $cscn vmp $vmp vmn $vmn vgmp $vgmp vgmn $vgmn sample $phi1r dump $phi2r]

# Residuals per phase and plate
set result [::packet::residuals $times $columns $threshold $lead $tMeasure $tStop]
set phiFalls [::settle::falling_edges $times $phi $threshold 0 $tStop]
foreach phase {sample dump} {
    set ends [dict get $result $phase ends]
    set after {}
    foreach time $ends {
        set last 0
        foreach fall $phiFalls {
            if {$fall < $time + $lead} {
                set last $fall
            }
        }
        lappend after [expr {1e9 * ($time + $lead - $last)}]
    }
    puts [format "%s phase ends %s ns after phi falls" $phase [join [lmap value $after {format %.1f $value}] ", "]]
    foreach plate {p n diff} {
        set values [dict get $result $phase $plate]
        puts [format "%s phase, %s: %s" $phase $plate [join [lmap value $values {format %+.4f%% $value}] ", "]]
    }
}

# Figures
# Judge the differential residual, because the master integrator is fully differential. A
# common-mode lag of both plates behind vgm, or behind vmp and vmn, moves no charge between its
# sides. Each plate's own residual carries that common-mode lag and is printed apart.
foreach phase {sample dump} {
    puts "worst differential residual, $phase phase"
    figure settle_pct [expr {abs([::packet::worst [dict get $result $phase diff]])}]
}
foreach phase {sample dump} {
    foreach plate {p n} {
        puts "worst residual of the $plate plate alone, $phase phase"
        figure plate_pct [expr {abs([::packet::worst [dict get $result $phase $plate]])}]
    }
}
puts [format "duty cycle %.3f, ngspice %.0f s, %.0f s of CPU" $duty $seconds $::cpuSeconds]
