# Model parameters from block simulations

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root measure blockfit.tcl]

namespace eval ::blocks {}

# Admittance rows "admittance NAME FREQUENCY REAL IMAGINARY" from an ngspice log, as a dict
# keyed by NAME and frequency index.
proc ::blocks::admittances {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^admittance\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name frequency real imaginary]} {
            ::blockfit::numbers "admittance $name" [list $frequency $real $imaginary]
            dict lappend result $name [list $frequency $real $imaginary]
        }
    }
    return $result
}

# Look up one admittance row, or fail when the deck did not print it.
proc ::blocks::row {rows name index} {
    if {![dict exists $rows $name] || [llength [dict get $rows $name]] <= $index} {
        error "block deck printed no admittance $name at point $index"
    }
    return [lindex [dict get $rows $name] $index]
}

# Lines that drive a source pair differentially, run an AC analysis from 1 kHz to 1 MHz, print the
# differential current into each measured pair, and clear the drive again.
# Each measure is {name p-source n-source sign}: sign -1 for the current into the network from the
# driven pair itself, +1 for the current that flows from the network into a held pair.
proc ::blocks::ac_run {drive measures} {
    lassign $drive p n
    set lines [list "alter @$p\[acmag\] = 0.5" "alter @$n\[acmag\] = 0.5" "alter @$n\[acphase\] = 180" \
        "ac dec 1 1k 1meg"]
    foreach measure $measures {
        lassign $measure name mp mn sign
        lappend lines "let yr = real($sign * (i($mp) - i($mn)))" "let yi = imag($sign * (i($mp) - i($mn)))"
        foreach index {0 3} {
            lappend lines "let f = real(frequency\[$index\])" "let a = yr\[$index\]" "let b = yi\[$index\]" \
                "echo \"admittance $name \$&f \$&a \$&b\""
        }
    }
    lappend lines "alter @$p\[acmag\] = 0" "alter @$n\[acmag\] = 0" "alter @$n\[acphase\] = 0" "destroy all"
    return $lines
}

# Lines that set the DC level of each source in a list of {source level} pairs.
proc ::blocks::levels {pairs} {
    return [lmap {source level} $pairs {set line "alter @$source\[dc\] = $level"}]
}

# Core branches, capacitors and Csc per code by small-signal runs on the extracted core, and the
# master's integrating capacitor and vctrl smoothing on its own block.
proc ::blocks::core {folder header netlist vdd} {
    set code 16
    set trims {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        append trims "Vtrim$bit trim$bit 0 dc $level\nVtrimn$bit trimn$bit 0 dc [expr {$level == 0 ? $vdd : 0}]\n"
    }
    set on [levels [list vphi $vdd vphib 0]]
    set off [levels [list vphi 0 vphib $vdd]]

    # Branches in the on-phase with Csc off the master's virtual ground
    set control $on
    lappend control {*}[ac_run {vinp vinn} {{in vvg1p vvg1n 1}}]
    lappend control {*}[ac_run {vout1p vout1n} {{q vvg1p vvg1n 1} {r2 vvg2p vvg2n 1}}]
    lappend control {*}[ac_run {vfbp vfbn} {{fb vvg1p vvg1n 1}}]
    lappend control {*}[ac_run {vvmp vvmn} {{m vvgmp vvgmn 1}}]

    # Capacitors and bias resistors in the off-phase
    lappend control {*}$off
    lappend control {*}[ac_run {vvg1p vvg1n} {{vg1 vvg1p vvg1n -1}}]
    lappend control {*}[ac_run {vout1p vout1n} {{c1 vvg1p vvg1n 1}}]
    lappend control {*}[ac_run {vvg2p vvg2n} {{vg2 vvg2p vvg2n -1}}]
    lappend control {*}[ac_run {vout2p vout2n} {{c2 vvg2p vvg2n 1}}]
    lappend control {*}[ac_run {vvgmp vvgmn} {{vgm vvgmp vvgmn -1}}]

    # Csc on the dump phase at each code, against the node alone
    lappend control {*}[levels [list vphi1r 0 vphi2r $vdd]]
    for {set value 0} {$value < 32} {incr value} {
        set pairs {}
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($value >> $bit) & 1 ? $vdd : 0}]
            lappend pairs vtrim$bit $level vtrimn$bit [expr {$level == 0 ? $vdd : 0}]
        }
        lappend control {*}[levels $pairs]
        lappend control {*}[ac_run {vvgmp vvgmn} [list [list csc_$value vvgmp vvgmn -1]]]
    }

    # Master integrating capacitor and smoothing, master released
    lappend control {*}[ac_run {vintp vintn} {{ci vmgp vmgn 1}}]
    lappend control "alter @vintp\[acmag\] = 0.5" "alter @vintn\[acmag\] = 0.5" "alter @vintn\[acphase\] = 180" \
        "ac lin 1 100k 100k" "let h = (v(ctrlp) - v(ctrln))" "let hr = real(1/h)" "let hi = imag(1/h)" \
        "echo \"admittance smooth 100e3 \$&hr \$&hi\""

    set deck [file join $folder blocks_core.sp]
    set channel [open $deck w]
    puts $channel "* ellwake_core and ellwake_master small-signal parameters at [signoff_env CORNER]
.include $header
.include $netlist

* extracted core, Rfb and Csc drives on pins of their own
Xcore inp inn vg1p vg1n out1p out1n vg2p vg2n out2p out2n fbp fbn vmp vmn samplep samplen vgmp vgmn
+ phi phib phi1r phi2r trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 0 ellwake_core

* every core pin held at its run level
Vinp inp 0 dc 0.4 ac 0
Vinn inn 0 dc 0.4 ac 0
Vout1p out1p 0 dc 0.4 ac 0
Vout1n out1n 0 dc 0.4 ac 0
Vout2p out2p 0 dc 0.4 ac 0
Vout2n out2n 0 dc 0.4 ac 0
Vfbp fbp 0 dc 0.4 ac 0
Vfbn fbn 0 dc 0.4 ac 0
Vvg1p vg1p 0 dc 0.2 ac 0
Vvg1n vg1n 0 dc 0.2 ac 0
Vvg2p vg2p 0 dc 0.2 ac 0
Vvg2n vg2n 0 dc 0.2 ac 0
Vvmp vmp 0 dc 0.25 ac 0
Vvmn vmn 0 dc 0.05 ac 0
Vsamplep samplep 0 dc 0.05
Vsamplen samplen 0 dc 0.25
Vvgmp vgmp 0 dc 0.15 ac 0
Vvgmn vgmn 0 dc 0.15 ac 0
Vphi phi 0 dc $vdd
Vphib phib 0 dc 0
Vphi1r phi1r 0 dc $vdd
Vphi2r phi2r 0 dc 0
$trims
* master integrator block, released, outputs driven
Xmaster mgp mgn vintp vintn ctrlp ctrln mvp mvn vcm run 0 vdd 0 ellwake_master
Vmgp mgp 0 dc 0.15 ac 0
Vmgn mgn 0 dc 0.15 ac 0
Vintp vintp 0 dc 0.4 ac 0
Vintn vintn 0 dc 0.4 ac 0
Vmcm vcm 0 dc 0.4
Vmrun run 0 dc $vdd
Vmvdd vdd 0 dc $vdd

.options reltol=1e-4
.control
set num_threads=1
[join $control \n]
.endc
.end"
    close $channel
    run_ngspice $deck [file join $folder blocks_core.log]
    set rows [admittances [file join $folder blocks_core.log]]

    # Branch resistances at 1 kHz
    set parameters {}
    foreach {parameter name} {r_in in r_q q r_2 r2 r_fb fb r_m m r_b1 vg1 r_b2 vg2} {
        lassign [row $rows $name 0] f g b
        dict set parameters $parameter [::blockfit::resistance $g $b]
    }

    # Capacitors at 1 MHz; each virtual ground keeps what is left after its integrating capacitor
    foreach {parameter name} {c_1 c1 c_2 c2 c_i ci} {
        lassign [row $rows $name 1] f g b
        dict set parameters $parameter [::blockfit::capacitance $b $f]
    }
    foreach {parameter name integrating} {c_vg1 vg1 c_1 c_vg2 vg2 c_2 c_vgm vgm {}} {
        lassign [row $rows $name 1] f g b
        set total [::blockfit::capacitance $b $f]
        dict set parameters $parameter [expr {$integrating eq "" ? $total : $total - [dict get $parameters $integrating]}]
    }
    lassign [row $rows vgm 1] f offReal offImaginary
    for {set value 0} {$value < 32} {incr value} {
        lassign [row $rows csc_$value 1] f onReal onImaginary
        dict set parameters csc_$value [::blockfit::series_capacitance $onReal $onImaginary $offReal $offImaginary $f]
    }

    # Smoothing time constant from 1/H = 1 + j w tau
    lassign [row $rows smooth 0] f real imaginary
    dict set parameters tau_smooth [expr {$imaginary / (2.0 * acos(-1) * $f)}]
    return $parameters
}

# One opamp with its CMFB and the bias block, loaded as in the filter, by AC for gain and GBW and by
# a DC sweep of the closed loop for the output characteristic. Load is a dict of the branches:
# input (each input's branches to the previous stage), bias (Rb), feedback (a DC path from each output
# to the opposite input, a branch of the circuit or of the bench), capacitor, next (branch to the next
# stage's virtual ground), capacitance (load on each output) and swing (the DC sweep's reach on inp,
# which inn mirrors about vcm, chosen to take the differential output to about 0.6 V).
proc ::blocks::opamp {folder header netlist vdd vcm name load} {
    dict with load {}
    set deck [file join $folder blocks_$name.sp]
    set record [file join $folder blocks_${name}_dc.txt]
    set channel [open $deck w]
    puts $channel "* ellwake_opamp as $name at [signoff_env CORNER]
.include $header
.include $netlist

* supply, references and bias
Vdd vdd 0 $vdd
Vpd pd 0 0
Vcm vcm 0 $vcm
Vnext next 0 0.2
Xbias pd vbp vbpc vbn vbnc vdd 0 ellwake_bias
Xopamp gpa gna outp outn cmc pd vbp vbpc vbn vbnc vdd 0 ellwake_opamp
Xcmfb outp outn vcm cmc pd vbp vbpc vbn vbnc vdd 0 ellwake_cmfb
Vsensep gp gpa 0
Vsensen gn gna 0

* input branches and bias resistors
Vinp inp 0 dc $vcm ac 0.5
Vcmref cmref 0 $vcm
Einn inn cmref inp cmref -1
Rinp inp gp $input
Rinn inn gn $input
Rbp gp 0 $bias
Rbn gn 0 $bias

* feedback, crossed as in the filter
Rfbp outn gp $feedback
Rfbn outp gn $feedback
Cfbp outn gp $capacitor
Cfbn outp gn $capacitor

* output load
Cloadp outp 0 $capacitance
Cloadn outn 0 $capacitance
Rnextp outp next $next
Rnextn outn next $next

.nodeset v(outp)=0.4 v(outn)=0.4 v(gp)=0.27 v(gn)=0.27 v(cmc)=0.65 v(vbp)=0.69 v(vbn)=0.36
.nodeset v(xopamp.first1)=0.41 v(xopamp.first2)=0.41 v(xopamp.fold1)=0.2 v(xopamp.fold2)=0.2

* A 1 TOhm shunt on every node keeps Newton's first matrix from going singular at fast, where the
* operating point otherwise needed gmin stepping. The AC and DC runs take tight tolerances, since
* the input difference is tens of microvolts.
.options reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
option reltol=1e-6 abstol=1e-14 vntol=1e-10
ac dec 10 100 1g
let gain = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
let points = length(frequency)
let index = 0
while index < points
  let f = real(frequency\[index\])
  let m = gain\[index\]
  echo \"gain \$&f \$&m\"
  let index = index + 1
end
let yin = (i(vsensep) - i(vsensen)) / (v(gp) - v(gn))
let cin = imag(yin\[40\]) / (2 * pi * real(frequency\[40\]))
let fin = real(frequency\[40\])
echo \"input_capacitance \$&fin \$&cin\"
destroy all
dc vinp [expr {$vcm - $swing}] [expr {$vcm + $swing}] [expr {$swing / 20.0}]
let vo = v(outp) - v(outn)
let ve = v(gp) - v(gn)
wrdata $record vo ve
.endc
.end"
    close $channel
    run_ngspice $deck [file join $folder blocks_$name.log]

    # Open loop
    set channel [open [file join $folder blocks_$name.log] r]
    set text [read $channel]
    close $channel
    set frequencies {}
    set magnitudes {}
    foreach line [split $text \n] {
        if {[regexp {^gain\s+(\S+)\s+(\S+)\s*$} $line -> f m]} {
            lappend frequencies $f
            lappend magnitudes $m
        }
    }
    set loop [::blockfit::open_loop $frequencies $magnitudes]
    if {![regexp -line {^input_capacitance\s+(\S+)\s+(\S+)\s*$} $text -> f inputCapacitance]} {
        error "$name deck printed no input capacitance"
    }
    ::blockfit::numbers "$name input capacitance" [list $inputCapacitance]

    # Output characteristic
    set table [::record::read $record]
    set characteristic [::blockfit::odd_characteristic [::record::column $table vo] [::record::column $table ve]]
    puts [format "%s: open-loop gain %.0f, GBW %.2f MHz, DC gain %.0f, k3 %.4g /V2, k5 %.4g /V4, input %.3g F" \
        $name [dict get $loop gain] [expr {[dict get $loop gbw] / 1e6}] [dict get $characteristic gain] \
        [dict get $characteristic k3] [dict get $characteristic k5] $inputCapacitance]
    return [dict create ${name}_gain [dict get $characteristic gain] ${name}_gbw [dict get $loop gbw] \
        ${name}_k3 [dict get $characteristic k3] ${name}_k5 [dict get $characteristic k5] input $inputCapacitance]
}

# Duty-cycle generator behind the top's clock entry, with phi and phib loaded as in dutygen.sp, at a
# few vctrl levels, each held 8 clock periods and read over its last 4.
proc ::blocks::dutygen {folder header netlist vdd} {
    set controls {-0.6 -0.45 -0.3 -0.2 -0.1 -0.05 0.0 0.05 0.1 0.15 0.2 0.3 0.45}
    set start 1.5e-6
    set hold 250e-9
    set pointsP [list 0 0.4 [expr {$start - 10e-9}] 0.4]
    set pointsN [list 0 0.4 [expr {$start - 10e-9}] 0.4]
    foreach control $controls index [lsearch -all $controls *] {
        set t [expr {$start + $index * $hold}]
        lappend pointsP $t [expr {0.4 + $control / 2}] [expr {$t + $hold - 10e-9}] [expr {0.4 + $control / 2}]
        lappend pointsN $t [expr {0.4 - $control / 2}] [expr {$t + $hold - 10e-9}] [expr {0.4 - $control / 2}]
    }
    set stop [expr {$start + [llength $controls] * $hold}]
    kit_cells $netlist {sg13g2_nor2_1 sg13g2_lgcp_1} [file join $folder blocks_kitcells.spice]
    set deck [file join $folder blocks_dutygen.sp]
    set record [file join $folder blocks_dutygen.txt]
    set channel [open $deck w]
    puts $channel "* ellwake_dutygen duty cycle against vctrl at [signoff_env CORNER]
.include $header
.include $netlist
.include [file join $folder blocks_kitcells.spice]

* supply and bias
Vdd vdd 0 $vdd
Vpd pd 0 0
Xbias pd vbp vbpc vbn vbnc vdd 0 ellwake_bias

* 32 MHz clock through 50 ohm, 0.5 ns edges, and the top's clock entry
Vclk clksrc 0 pulse(0 $vdd 0 0.5n 0.5n 15.125n 31.25n)
Rclk clksrc clk 50
Vrun runsrc 0 pwl(0 0 1u 0 1.001u $vdd)
Rrun runsrc run 50
Xclkblock clkn clk pd vdd 0 sg13g2_nor2_1
Xclkgate clkg clkn run vdd 0 sg13g2_lgcp_1

* vctrl levels, common mode 0.4 V
Vctrlp ctrlpsrc 0 pwl($pointsP)
Vctrln ctrlnsrc 0 pwl($pointsN)
Rctrlp ctrlpsrc vctrlp 10k
Rctrln ctrlnsrc vctrln 10k

Xdut clkg vctrlp vctrln phi phib run pd vbp vbn vdd 0 ellwake_dutygen

* core switch gates and wiring as load
XMloadphi 0 phi 0 0 sg13_lv_nmos w=88u l=0.13u ng=44 as=15.8p ad=15.8p ps=176u pd=176u
XMloadphib 0 phib 0 0 sg13_lv_nmos w=44u l=0.13u ng=22 as=7.9p ad=7.9p ps=88u pd=88u
Cwirephi phi 0 100f
Cwirephib phib 0 100f

.options method=trap xmu=0.45 reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(phi)
tran 0.5n $stop 0 0.5n
wrdata $record v(phi)
.endc
.end"
    close $channel
    run_ngspice $deck [file join $folder blocks_dutygen.log]

    # Duty cycle over periods 5 to 8 of each level, each window from a bench clock edge
    set table [::record::read $record]
    set times [::record::column $table time]
    set phi [::record::column $table v(phi)]
    set duties {}
    foreach control $controls index [lsearch -all $controls *] {
        set from [expr {$start + $index * $hold + 4 * 31.25e-9}]
        set windows [::duty::per_window $times $phi [expr {$vdd / 2}] $from [expr {$from + 125e-9}] 31.25e-9]
        set values [lmap window $windows {lindex $window 1}]
        lappend duties [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    puts "duty cycle against vctrl: [lmap c $controls d $duties {format %.2f:%.3f $c $d}]"

    # Keep the levels where the generator still makes an edge in every period
    set kept {}
    foreach control $controls duty $duties {
        if {$duty > 0.05 && $duty < 0.95} {
            lappend kept $control $duty
        }
    }
    set table [::blockfit::duty_table [dict keys $kept] [dict values $kept]]
    set parameters [dict create duty_points [llength $table]]
    foreach pair $table index [lsearch -all $table *] {
        dict set parameters duty_ctrl_$index [lindex $pair 0]
        dict set parameters duty_value_$index [lindex $pair 1]
    }
    return $parameters
}

# Every model parameter at the corner that signoff set, simulated in the run folder.
proc ::blocks::parameters {} {
    set folder [signoff_env DIR]
    set header [signoff_env HEADER]
    set netlist [signoff_env NETLIST]
    set vdd [signoff_env VDD]
    set vcm [signoff_env VCM]
    set cpuStart [child_cpu]

    # Core and master block
    set parameters [core $folder $header $netlist $vdd]

    # Opamps under their loads: integrator 1 as in opamp.sp; integrator 2 and the master get a bench
    # resistor as their DC path, since only capacitors close their loops in the circuit
    set loads {
        integrator1 {input 40e3 bias 48.9e3 feedback 53.3e3 capacitor 4p next 80e3 capacitance 2.02p swing 0.225}
        integrator2 {input 80e3 bias 164e3 feedback 80e3 capacitor 4p next 80e3 capacitance 2.02p swing 0.3}
        master {input 80e3 bias 1e12 feedback 80e3 capacitor 5p next 288e3 capacitance 0.1p swing 0.3}
    }
    foreach {name load} $loads {
        set fit [opamp $folder $header $netlist $vdd $vcm $name $load]
        set input [dict get $fit input]
        dict unset fit input
        set parameters [dict merge $parameters $fit]
        set node [dict get {integrator1 c_vg1 integrator2 c_vg2 master c_vgm} $name]
        dict set parameters $node [expr {[dict get $parameters $node] + $input}]
    }

    # Duty-cycle generator
    set parameters [dict merge $parameters [dutygen $folder $header $netlist $vdd]]
    puts [format "block parameters: %d values, %.0f s of CPU in ngspice" [dict size $parameters] [expr {[child_cpu] - $cpuStart}]]
    return $parameters
}
