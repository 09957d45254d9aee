#!/usr/bin/env tclsh
# Whole-filter transient bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches ctrl.tcl]
source [file join $root benches trimcode.tcl]
source [file join $root benches modelfit.tcl]

# Select the variant
# wake: pd falls and en rises together, then a differential step is fitted.
# standby: the operating point is taken in standby (pd low, en low), the state that 100 us of standby
#   reaches if, as the design's time constants suggest, none exceeds a few microseconds (design notes);
#   en rises alone 0.5 us into the run, and only wake-up is taken.
# ends: as wake, then the trim code steps from 16 to 0 and on to 31, and the locked duty cycle is
#   read at each code.
set variant [expr {[llength $argv] > 0 ? [lindex $argv 0] : "wake"}]
if {$variant ni {wake standby ends}} {
    error "unknown variant $variant"
}

set folder [signoff_env DIR]
set header [signoff_env HEADER]
set netlist [signoff_env NETLIST]
set vdd [signoff_env VDD]
set vcm [signoff_env VCM]

# Timing
set refPeriod 250e-9
set clockPeriod 31.25e-9
set tPd 0.5e-6
set tEnable $tPd
# The step comes 6.5 us after enable. By 5.5 us after enable the duty cycle is within 1.2% of its
# mean over the fit window at every corner and mismatch sample, and the 2 us window that checks the
# lock before the step starts after the slowest wake-up, 4 us (design notes, CPU time). The standby
# variant keeps 8 us: its own settling check failed when it ended 5 us after enable, and it has
# not been run to 6.5 us.
set tStep [expr {$tEnable + ($variant eq "standby" ? 8e-6 : 6.5e-6)}]
set fitWindow 6e-6
set tStop [expr {$variant eq "wake" ? $tStep + $fitWindow + 50e-9 : $tStep}]
# Each trim code is held 8 us. At slow, after the code steps from 0 to 31, d rose to 0.784 and held
# there for three reference periods before it fell back to 0.733, which 6 us did not cover.
set segment 8e-6
if {$variant eq "ends"} {
    set tStep [expr {$tEnable + 10e-6}]
    set tStop [expr {$tStep + 2 * $segment}]
}
set stepAmplitude 0.2
set settleWindow 2e-6

# Trim code
# The wake variant takes the code of the production search on the model at 1.2 V and 27 C. The
# standby and ends variants keep the mid code, since they measure wake-up and the trim range.
set code 16
set channel [open $header r]
set mismatch [regexp {_mismatch} [read $channel]]
close $channel
set modelFigure [expr {$variant eq "wake" && !$mismatch}]
if {$variant eq "wake"} {
    lassign [::trimcode::search $folder $header] code trimParameters
}

# Model corner at this corner and code
# Mismatch samples have no model figure, because the model's parameters carry no mismatch.
if {$modelFigure} {
    set parameters {}
    if {[signoff_env VDD] == 1.2 && [signoff_env TEMP] == 27} {
        set parameters $trimParameters
    }
    set modelCorner [::modelfit::corner_khz $code $parameters]
} elseif {$variant eq "wake"} {
    puts "mismatch sample: no model corner, since the model's block parameters carry no mismatch"
}

# pd source
if {$variant eq "standby"} {
    set pdSource "* pd low throughout, en rises at $tEnable s\nVpd pdsrc 0 0"
} else {
    set pdSource "* pd falls at $tPd s, en rises at $tEnable s\nVpd pdsrc 0 pwl(0 $vdd $tPd $vdd [expr {$tPd + 1e-9}] 0)"
}

# Write the deck
# Trap with steps of at most 0.35 ns. 2 ns steps let trap's error in placing the ramp's crossing
# reach several per cent of the duty cycle (design notes, Duty cycle wanders at fast), and on the
# mirrored core 1 ns and 0.5 ns steps let a Newton iterate turn NaN at phi's falling edge, which
# stops the run with 'timestep too small' (design notes, Stops on the mirrored core). At 0.5 ns the
# fast trim_ends run also moved phi's high time by 0.4 ns for 24 periods at code 0 and failed its
# settling check, and 0.7 ns moved the corner at slow by 1.9% (design notes, CPU time). A run that
# ngspice stops is made once more with gear, below. xmu=0.45 damps trap's ringing on the kit
# devices' inner nodes (design notes, Trap ringing and damped integration). A charge tolerance of
# 0.1 pC keeps trap from cutting steps for the femtofarad gate nodes of the clock path.
set maxStep 0.35n
kit_cells $netlist {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_lgcp_1} [file join $folder kitcells.spice]

# Controller
# The wake and standby variants record the top's refg and run, and ellwake_ctrl runs in Icarus on
# that record after ngspice. The controller loads neither net, and ngspice's event-driven bridges
# would add about half again to a run's time points (design notes, Controller in the whole-circuit
# runs).
set ctrlVectors ""
if {$variant ne "ends"} {
    set ctrlVectors " v(xdut.refg) v(xdut.run)"
}
set deck [file join $folder filter.sp]
set text "* ellwakefilter $variant bench at [signoff_env CORNER]
.include $header
.include $netlist
.include [file join $folder kitcells.spice]
.include [file join $root design ellwakefilter.sp]

* supply
Vdd vdd 0 $vdd
Vss vss 0 0

* common-mode reference with its source resistance
Vref vcmsrc 0 $vcm
Rref vcmsrc vcm 200
Cref vcm 0 2p

* 32 MHz and 4 MHz clocks through 50 ohm, 0.5 ns edges
Vclk clksrc 0 pulse(0 $vdd 0 0.5n 0.5n 15.125n 31.25n)
Rclk clksrc clk 50
Vref4 refsrc 0 pulse(0 $vdd 7n 0.5n 0.5n 124.5n 250n)
Rref4 refsrc clk_ref 50

$pdSource
Rpd pdsrc pd 50
Ven ensrc 0 pwl(0 0 $tEnable 0 [expr {$tEnable + 1e-9}] $vdd)
Ren ensrc en 50"
if {$variant eq "ends"} {
    set codes [list $code 0 31]
} else {
    set codes [list $code]
}
append text "\n* trim codes $codes, each held for one segment after the first"
for {set bit 0} {$bit < 5} {incr bit} {
    set points {}
    set previous {}
    foreach value $codes index [lsearch -all $codes *] {
        set level [expr {($value >> $bit) & 1 ? $vdd : 0}]
        set time [expr {$index == 0 ? 0 : $tStep + ($index - 1) * $segment}]
        if {$previous ne ""} {
            lappend points [expr {$time - 10e-9}] $previous
        }
        lappend points $time $level
        set previous $level
    }
    append text "\nVtrim$bit trimsrc$bit 0 pwl($points)\nRtrim$bit trimsrc$bit trim$bit 1k"
}
set half [expr {$variant eq "ends" ? 0.0 : $stepAmplitude / 2.0}]
set bias 0.5e-3
append text "
* differential input step through 500 ohm, 5 ns edge
* A 1 mV differential input comes first, so that a latched loop rails even in a symmetric netlist.
Vinp inpsrc 0 pwl(0 [expr {$vcm + $bias}] $tStep [expr {$vcm + $bias}] [expr {$tStep + 5e-9}] [expr {$vcm + $bias + $half}])
Vinn innsrc 0 pwl(0 [expr {$vcm - $bias}] $tStep [expr {$vcm - $bias}] [expr {$tStep + 5e-9}] [expr {$vcm - $bias - $half}])
Rinp inpsrc inp 500
Rinn innsrc inn 500

* next-stage load
Cloadp outp 0 2p
Cloadn outn 0 2p

Xdut inp inn outp outn vcm clk clk_ref pd en trim0 trim1 trim2 trim3 trim4 vdd vss ellwakefilter

.options @INTEGRATION@ reltol=1e-3 itl4=100 chgtol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Reach the operating point by a supply ramp, because Newton, gmin and source stepping fail on the whole circuit.
* A 1 us ramp run for 3 us ends within 10 uV of a 5 us ramp run for 10 us on the outputs.
optran 0 0 0 1n 3u 1u
save v(outp) v(outn) v(xdut.phi) i(vdd) i(vref) v(vdd) v(xdut.xcmfb1.tail) v(xdut.xcmfb2.tail) v(xdut.xcmfb3.tail) v(xdut.xcore.cscp) v(xdut.xcore.cscn) v(xdut.vmp) v(xdut.vmn) v(xdut.vgmp) v(xdut.vgmn) v(xdut.phi1r) v(xdut.phi2r)$ctrlVectors
tran $maxStep $tStop 0 $maxStep
wrdata [file join $folder filter.txt] v(outp) v(outn) v(xdut.phi) i(vdd) i(vref) v(vdd)-v(xdut.xcmfb1.tail) v(vdd)-v(xdut.xcmfb2.tail) v(vdd)-v(xdut.xcmfb3.tail) v(xdut.xcore.cscp) v(xdut.xcore.cscn) v(xdut.vmp) v(xdut.vmn) v(xdut.vgmp) v(xdut.vgmn) v(xdut.phi1r) v(xdut.phi2r)$ctrlVectors
.endc
.end"

# Write the deck with an integration method
proc write_deck {deck text integration} {
    set channel [open $deck w]
    puts $channel [string map [list @INTEGRATION@ $integration] $text]
    close $channel
}
write_deck $deck $text "method=trap xmu=0.45"
# Priority
# The trim_ends runs are the longest of the sign-off and signoff queues them after the locked rows'
# benches, so the wake and standby runs yield the processor to them (README, Continuous integration).
set niceness [expr {$variant eq "ends" ? 0 : 10}]
set log [file join $folder filter.log]
if {[catch {run_ngspice $deck $log $niceness} message]} {
    # A run that ngspice stops at phi's falling edge is made once more with gear, which does not ring
    # (design notes, Stops on the mirrored core). Any other failure ends the bench.
    set channel [open $log r]
    set stopped [regexp -line {(?i)timestep too small; time = (\S+),} [read $channel] -> stopTime]
    close $channel
    if {!$stopped} {
        error $message
    }
    set trapCpu $::cpuSeconds
    file rename -force $log [file join $folder filter_trap.log]
    file rename -force $deck [file join $folder filter_trap.sp]
    puts [format "the trap run ended early at %.3f us after %.0f s of CPU (filter_trap.log); the deck runs again with gear" \
        [expr {$stopTime * 1e6}] $trapCpu]
    write_deck $deck $text "method=gear"
    set seconds [run_ngspice $deck $log 0]
} else {
    set seconds $message
}

# Read the record
puts "reading the record"
set record [::record::read [file join $folder filter.txt]]
set columns [dict get $record columns]
lassign $columns times outp outn phi supply reference tail1 tail2 tail3 cscp cscn vmp vmn vgmp vgmn phi1r phi2r refg run
::record::require_span $times 0 [expr {$tStop - 1e-9}] "filter record"
set cm [lmap p $outp n $outn {expr {0.5 * ($p + $n)}}]
set diff [lmap p $outp n $outn {expr {$p - $n}}]

# Duty cycle per reference period
set settleStart [expr {$tStep - $settleWindow}]
set windows [::duty::per_window $times $phi [expr {$vdd / 2}] $tEnable $tStep $refPeriod]
set settled {}
set dutySamples {}
foreach window $windows {
    lassign $window centre value
    lappend dutySamples [list [expr {$centre - $refPeriod / 2}] $value]
    if {$centre > $settleStart} {
        lappend settled $value
    }
}
set duty [expr {[tcl::mathop::+ {*}$settled] / [llength $settled]}]
set spread [expr {([tcl::mathfunc::max {*}$settled] - [tcl::mathfunc::min {*}$settled]) / $duty}]
puts [format "locked duty cycle %.4f, spread %.2f%% over the last %.1f us" $duty [expr {100 * $spread}] [expr {$settleWindow * 1e6}]]
if {$spread > 0.03} {
    error "duty cycle has not settled before the step: spread [format %.1f [expr {100 * $spread}]]%"
}

# Output common mode per reference period
lassign [::record::bin_means $times $cm $tEnable $tStep $refPeriod] centres means
set cmSamples [lmap centre $centres mean $means {list [expr {$centre - $refPeriod / 2}] $mean}]
set cmSettled [::record::mean $times $cm $settleStart $tStep]

# Wake-up
set wakeDuty [::wakeup::settle_time $dutySamples $duty 0.03 $tEnable rel]
set wakeCm [::wakeup::settle_time $cmSamples $cmSettled 0.010 $tEnable abs]
set wake [::wakeup::worst $wakeDuty $wakeCm]
puts [format "wake-up: duty cycle %.2f us, common mode %.2f us" [expr {$wakeDuty * 1e6}] [expr {$wakeCm * 1e6}]]
figure wake_us [expr {$wake * 1e6}]

# Controller's ready against wake-up
if {$variant ne "ends"} {
    # ready is taken high from its first time high after enable, so a ready that is already high at
    # enable reads a negative margin. It is the flop's output, with no buffer delay.
    lassign [ctrl_replay $folder $times $refg $run [expr {$vdd / 2}] $vdd] readyTimes readyLevels
    lassign [::record::level_rise $readyTimes $readyLevels [expr {$vdd / 2}] $tEnable] readyRise readyFalls
    puts [format "ready rises %.3f us after enable and falls %d times after" [expr {($readyRise - $tEnable) * 1e6}] $readyFalls]
    figure ready_us [expr {($readyRise - $tEnable) * 1e6}]
    figure ready_margin_us [expr {($readyRise - $tEnable - $wake) * 1e6}]
    figure ready_falls $readyFalls
}
if {$variant eq "standby"} {
    exit 0
}

# Locked duty cycle at the ends of the trim range
if {$variant eq "ends"} {
    set locked [list $duty]
    foreach index {1 2} name {{code 0} {code 31}} {
        set end [expr {$tStep + $index * $segment}]
        set values [lmap window [::duty::per_window $times $phi [expr {$vdd / 2}] [expr {$end - $settleWindow}] $end $refPeriod] {lindex $window 1}]
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}]
        if {$spread > 0.03} {
            error "duty cycle has not settled at $name: spread [format %.1f [expr {100 * $spread}]]%"
        }
        lappend locked $mean
    }
    lassign $locked middle low high
    puts [format "locked duty cycle: %.4f at code 16, %.4f at code 0, %.4f at code 31" $middle $low $high]
    figure trim_low_pct [expr {100 * (1 - $low / $middle)}]
    figure trim_high_pct [expr {100 * ($high / $middle - 1)}]
    exit 0
}

# Offset, current and headroom before the step
# The output offset carries the 1 mV input, so it reads about 1 mV unless the loop latches.
figure offset_mv [expr {1e3 * [::record::mean $times $diff [expr {$tStep - 1e-6}] $tStep]}]
figure idd_active_ua [expr {-1e6 * [::record::mean $times $supply $settleStart $tStep]}]
set tails [lmap column [list $tail1 $tail2 $tail3] {::record::mean $times $column $settleStart $tStep}]
figure cmfb_tail_mv [expr {1e3 * [tcl::mathfunc::min {*}$tails]}]
figure output_cm_mv [expr {1e3 * $cmSettled}]
figure vcm_ua [expr {-1e6 * [::record::mean $times $reference $settleStart $tStep]}]
figure duty [expr {$duty}]

# Csc settling within each reference phase
# Each top plate is read 3 ns before its phase falls at vdd/2, and its distance from the node that
# the phase connects is taken against the step between the two nodes.
set lead 3e-9
lassign [::settle::residual_pct $times $cscp $vmn $vgmp $phi1r $phi2r [expr {$vdd / 2}] $settleStart $tStep $lead] settleP countP1 countP2
lassign [::settle::residual_pct $times $cscn $vmp $vgmn $phi1r $phi2r [expr {$vdd / 2}] $settleStart $tStep $lead] settleN countN1 countN2
puts [format "Csc settling: p side %.4f%%, n side %.4f%% over %d and %d phases" $settleP $settleN \
    [expr {$countP1 + $countP2}] [expr {$countN1 + $countN2}]]
figure csc_settle_pct [expr {max($settleP, $settleN)}]

# Step fit on whole-period means
set fit [::stepfit::fit_periods $times $diff $tStep $stepAmplitude $fitWindow $clockPeriod]
puts [format "step fit: f0 %.2f kHz, gain %.4f, rms residual %.2f mV" \
    [expr {[dict get $fit f0] / 1e3}] [dict get $fit gain] [expr {1e3 * [dict get $fit rms]}]]
figure f3db_khz [expr {[dict get $fit f3db] / 1e3}]
figure q [dict get $fit q]
figure dc_gain [dict get $fit gain]
if {$modelFigure} {
    set transistorCorner [expr {[dict get $fit f3db] / 1e3}]
    puts [format "model corner %.2f kHz against %.2f kHz on the transistors at code %d" $modelCorner $transistorCorner $code]
    figure model_error_pct [expr {100 * abs($modelCorner - $transistorCorner) / $transistorCorner}]
}
puts [format "trim code %d, transistor netlist %s, ngspice %.0f s, %.0f s of CPU" $code [file tail $netlist] $seconds $::cpuSeconds]
