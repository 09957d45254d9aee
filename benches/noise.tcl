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

# Source classes of the core's devices, read from its nets
# The netlist holds the schematic core or the drawn core's extraction, whose device names and inner
# nets differ, so each device is classed by what it connects. Branch resistors and their switches
# scale exactly with the clock: a resistor chain that reaches a switch node (x1p, x1n, x2p, x2n), and
# a MOS on one of those nodes. Rb is the chain from a virtual ground to vss, and is not switched.
# Everything else, the master's branch included, counts as amplifier noise.
proc find {groupName net} {
    upvar $groupName group
    while {[dict exists $group $net] && [dict get $group $net] ne $net} {
        set net [dict get $group $net]
    }
    return $net
}

proc core_classes {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set resistors {}
    set transistors {}
    foreach line [split $text \n] {
        set fields [regexp -inline -all {\S+} [lindex [split $line \$] 0]]
        if {[regexp -nocase {^\.subckt$} [lindex $fields 0]]} {
            set inside [string equal -nocase [lindex $fields 1] ellwake_core]
            continue
        }
        if {!$inside || ![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        set nets [lmap field [lrange $fields 1 end] {
            if {[string match *=* $field]} break
            string tolower $field
        }]
        set model [lindex $nets end]
        set instance [string tolower [lindex $fields 0]]
        if {$model eq "rppd"} {
            lappend resistors $instance [lrange $nets 0 1]
        } elseif {[string match sg13_*mos $model]} {
            lappend transistors $instance [lrange $nets 0 2]
        }
    }
    if {[llength $resistors] == 0 || [llength $transistors] == 0} {
        error "no ellwake_core resistors or transistors found in $netlist"
    }

    # Resistor chains as groups of nets
    set group [dict create]
    foreach {instance pair} $resistors {
        lassign $pair a b
        foreach net $pair {
            if {![dict exists $group $net]} {
                dict set group $net $net
            }
        }
        dict set group [find group $a] [find group $b]
    }
    set switchNodes {x1p x1n x2p x2n}
    set branchRoots [lmap net $switchNodes {
        if {![dict exists $group $net]} {
            error "the core has no resistor on $net"
        }
        find group $net
    }]
    set groundRoot [find group vss]

    set classes [dict create]
    foreach {instance pair} $resistors {
        set root [find group [lindex $pair 0]]
        if {$root in $branchRoots} {
            dict set classes $instance branch
        } elseif {$root eq $groundRoot} {
            dict set classes $instance bias
        }
    }
    foreach {instance nets} $transistors {
        foreach net $nets {
            if {$net in $switchNodes} {
                dict set classes $instance branch
            }
        }
    }
    return $classes
}
set coreClasses [core_classes $netlist]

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

    # Class by the core instance below the top
    regexp {^onoise_[a-z]+\.xdut\.(.*)$} $name -> path
    set class amplifier
    set parts [split $path .]
    if {[lindex $parts 0] eq "xcore" && [dict exists $coreClasses [lindex $parts 1]]} {
        set class [dict get $coreClasses [lindex $parts 1]]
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
