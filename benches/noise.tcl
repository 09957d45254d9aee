#!/usr/bin/env tclsh
# Output noise estimate

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [signoff_env DIR]
set header [signoff_env HEADER]
set netlist [signoff_env NETLIST]
set vdd [signoff_env VDD]
set vcm [signoff_env VCM]

# Band of the switched filter and its locked corner
set bandLow 1e3
set bandHigh 250e3
set lockedCorner 250e3

# Source classes by instance path below the top
# Branch resistors and their switches scale exactly with the clock. Rb is not switched.
# Everything else counts as amplifier noise.
set branchPatterns {xcore.xrin* xcore.xrq* xcore.xrfb* xcore.xrr2* xcore.xm1x1* xcore.xm1x2* xcore.xm2x1* xcore.xm2x2*}
set biasPatterns {xcore.xrb*}

kit_cells $netlist {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_lgcp_1} [file join $folder kitcells.spice]
set deck [file join $folder noise.sp]
set channel [open $deck w]
puts $channel "* ellwakefilter noise in standby at [signoff_env CORNER]
.include $header
.include $netlist
.include [file join $folder kitcells.spice]
.include [file join $root design ellwakefilter.sp]

* supply and pins in standby, phi held high
Vdd vdd 0 $vdd
Vss vss 0 0
Vref vcmsrc 0 $vcm
Rref vcmsrc vcm 200
Cref vcm 0 2p
Vclk clk 0 0
Vclkref clk_ref 0 0
Vpd pd 0 0
Ven en 0 0
Vinp inpsrc 0 dc $vcm ac 0.5
Vinn innsrc 0 dc $vcm ac 0.5 180
Rinp inpsrc inp 500
Rinn innsrc inn 500
Cloadp outp 0 2p
Cloadn outn 0 2p
Vtrim4 trim4 0 $vdd
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xdut inp inn outp outn vcm clk clk_ref pd en trim0 trim1 trim2 trim3 trim4 vdd vss ellwakefilter

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=7
* Reach the operating point by a supply ramp, because Newton, gmin and source stepping fail on the whole circuit.
optran 0 0 0 10n 10u 5u
op
wrdata [file join $folder noise_op.txt] v(xdut.phi) v(xdut.phib) v(outp) v(outn) v(xdut.out1p) v(xdut.out1n)
ac dec 20 1k 100meg
let gain = mag(v(outp) - v(outn))
wrdata [file join $folder noise_ac.txt] gain
noise v(outp,outn) vinp dec 20 100 100meg 1
setplot noise1
write [file join $folder noise.raw]
.endc
.end"
close $channel

run_ngspice $deck [file join $folder noise.log]

# Operating point of the held on-phase
set op [::record::read [file join $folder noise_op.txt] 1]
if {[::record::first $op v(xdut.phi)] < $vdd - 0.05 || [::record::first $op v(xdut.phib)] > 0.05} {
    error "standby does not hold phi high and phib low"
}
foreach net {v(outp) v(outn) v(xdut.out1p) v(xdut.out1n)} {
    set value [::record::first $op $net]
    if {$value < 0.15 || $value > $vdd - 0.15} {
        error "opamp output $net at [format %.3f $value] V is outside its linear range"
    }
}

# Corner of the held circuit, and the duty cycle that maps it to the locked corner
set ac [::record::read [file join $folder noise_ac.txt]]
set frequencies [lindex [dict get $ac columns] 0]
set gains [lindex [dict get $ac columns] 1]
set reference [lindex $gains 0]
set heldCorner {}
foreach f $frequencies g $gains {
    if {$g < $reference / sqrt(2)} {
        set heldCorner $f
        break
    }
}
if {$heldCorner eq ""} {
    error "the held-phase response never falls 3 dB"
}
set duty [expr {$lockedCorner / $heldCorner}]
puts [format "held-phase corner %.1f kHz, so d = %.3f maps it to %.0f kHz" [expr {$heldCorner / 1e3}] $duty [expr {$lockedCorner / 1e3}]]

# Per-device output densities, which are the vectors with sub-vectors of their own
set raw [::record::read_raw [file join $folder noise.raw]]
set names [dict get $raw names]
set columns [dict get $raw columns]
set frequencies [lindex $columns 0]
set total [lindex $columns [lsearch -exact $names onoise_spectrum]]
if {$total eq ""} {
    error "noise.raw has no onoise_spectrum"
}
set sorted [lsort $names]
set classes [dict create branch {} bias {} amplifier {}]
set sums [dict create branch [lrepeat [llength $frequencies] 0.0] bias [lrepeat [llength $frequencies] 0.0] amplifier [lrepeat [llength $frequencies] 0.0]]
set devices 0
foreach name $names column $columns {
    if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
        continue
    }
    set next [lindex $sorted [expr {[lsearch -exact -sorted $sorted $name] + 1}]]
    if {![string match "${name}_*" $next]} {
        continue
    }
    incr devices

    # Class by the instance path below the top
    regexp {^onoise_[a-z]+\.xdut\.(.*)$} $name -> path
    set class amplifier
    foreach pattern $branchPatterns {
        if {[string match $pattern $path]} {
            set class branch
        }
    }
    foreach pattern $biasPatterns {
        if {[string match $pattern $path]} {
            set class bias
        }
    }
    dict set sums $class [lmap sum [dict get $sums $class] density $column {expr {$sum + $density * $density}}]
}
puts "$devices noise sources read"

# Check that the sources add up to the total
set worst 0.0
foreach index [lsearch -all $frequencies *] {
    set sum 0.0
    foreach class {branch bias amplifier} {
        set sum [expr {$sum + [lindex [dict get $sums $class] $index]}]
    }
    set expected [expr {[lindex $total $index] ** 2}]
    set worst [expr {max($worst, abs($sum - $expected) / $expected)}]
}
if {$worst > 0.01} {
    error "the noise sources add up to the total only within [format %.1f [expr {100 * $worst}]]%"
}

# Map to the switched filter
set mapped [::noisemap::map $frequencies $sums $duty $bandLow $bandHigh]
puts [format "estimate from .noise in the held on-phase at d = %.3f: branches %.1f uV, Rb %.1f uV, amplifiers %.1f uV" \
    $duty [expr {1e6 * [dict get $mapped branch]}] [expr {1e6 * [dict get $mapped bias]}] [expr {1e6 * [dict get $mapped amplifier]}]]
figure vn_uvrms [expr {1e6 * [dict get $mapped total]}] %.2f
