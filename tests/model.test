# Real-number model

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root measure stepfit.tcl]
set scratch [file join $root build tests model]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Amplitude of one tone over the last whole periods of a uniform record, by a single-bin DFT
proc tone_amplitude {times values frequency periods} {
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set count [expr {int(round($periods / $frequency / $step))}]
    if {$count > [llength $times] || $count < 16 * $periods} {
        error "tone amplitude: the record holds too few samples for $periods periods"
    }
    set cosines 0.0
    set sines 0.0
    foreach t [lrange $times end-[expr {$count - 1}] end] v [lrange $values end-[expr {$count - 1}] end] {
        set phase [expr {2 * acos(-1) * $frequency * $t}]
        set cosines [expr {$cosines + $v * cos($phase)}]
        set sines [expr {$sines + $v * sin($phase)}]
    }
    return [expr {2 * hypot($cosines, $sines) / $count}]
}

# Clock mixing
# Section IV of "Design of Low-Voltage Highly Linear Switched-R-MOSFET-C Filters" (Kurahashi et
# al., IEEE JSSC 2007) puts the branch's mixing ahead of a time-invariant filter (its equation 8),
# so a tone at fclk + delta reaches the base band at sinc(d) = sin(pi d)/(pi d) times the level of
# an in-band tone at delta, at the model's own locked d.
# Each run takes a few seconds: the tone starts 10 us after enable, once the master has locked,
# and its last two of three 20 us periods are read on means over each reference period.
set delta 50e3
set settings [dict create input tone code 16 enable 0.5e-6 start 10.5e-6 stop 70.5e-6 offset 0.0 \
    amplitude 0.1 input_step 0.125e-9 interval 250e-9]

test model-mixing-1 {a tone at fclk + delta reaches the base band at sin(pi d)/(pi d) of an in-band tone} -body {
    puts "model: in-band tone at [expr {$delta / 1e3}] kHz"
    set inBand [::model::run [file join $scratch band] {} [dict merge $settings [dict create frequency $delta]]]
    puts "model: tone at 32 MHz + [expr {$delta / 1e3}] kHz"
    set mixed [::model::run [file join $scratch mixed] {} [dict merge $settings [dict create frequency [expr {32e6 + $delta}]]]]

    set levels {}
    foreach record [list $inBand $mixed] {
        lappend levels [tone_amplitude [::record::column $record time] [::record::column $record vout] $delta 2]
    }
    set duties [::record::column $mixed duty]
    set d [expr {[tcl::mathop::+ {*}[lrange $duties end-239 end]] / 240.0}]
    set expected [expr {sin(acos(-1) * $d) / (acos(-1) * $d)}]
    set ratio [expr {[lindex $levels 1] / [lindex $levels 0]}]
    puts [format "model: duty cycle %.4f, base-band level %.4f of the in-band tone, switching function gives %.4f" \
        $d $ratio $expected]
    list [near [lindex $levels 0] 0.1 0.02] [near $ratio $expected 0.05]
} -result {1 1}

# Known answer
# With fast opamps and no bias resistors the master locks d = Rm Csc / Tref, the biquad's branches
# average R/d, and the corner is Csc / (2 pi Tref C) with Q = RQ / R. C/Csc = 2.546 puts it at
# 250 kHz with d = 0.503 and Q = 2/3. A 200 MHz GBW keeps the opamps' share within 1%.
set ideal [dict create r_in 80e3 r_q 53.333e3 r_fb 80e3 r_2 80e3 r_m 80e3 r_b1 1e12 r_b2 1e12 \
    c_1 4e-12 c_2 4e-12 c_vg1 0 c_vg2 0 c_vgm 0 csc_16 [expr {4e-12 / 2.546}] \
    integrator1_gain 1e5 integrator1_gbw 200e6 integrator2_gain 1e5 integrator2_gbw 200e6 \
    master_gain 1e5 master_gbw 200e6]

test model-step-1 {fast opamps give the corner, Q and duty cycle of the ideal equations} -body {
    set record [::model::run [file join $scratch ideal] $ideal [dict create input step start 8.5e-6 \
        stop 14.55e-6 offset 1e-3 amplitude 0.2 interval 3.90625e-9]]
    set times [::record::column $record time]
    set fit [::stepfit::fit_periods $times [::record::column $record vout] 8.5e-6 0.2 6e-6 31.25e-9]
    set duty [lindex [::record::column $record duty] [lsearch -bisect -real $times 8.5e-6]]
    puts [format "model: f0 %.2f kHz, Q %.4f, gain %.4f, duty cycle %.4f" [expr {[dict get $fit f0] / 1e3}] \
        [dict get $fit q] [dict get $fit gain] $duty]
    list [near [dict get $fit f0] 250e3 0.01] [near [dict get $fit q] 0.6667 0.01] \
        [near [dict get $fit gain] 1.0 0.005] [near $duty [expr {80e3 * 4e-12 / 2.546 / 250e-9}] 0.005]
} -result {1 1 1 1}

# Power-down and enable
test model-enable-1 {the output holds 0 until enable and then follows a DC input} -body {
    set record [::model::run [file join $scratch enable] {} [dict create input step enable 2e-6 \
        start 30e-6 stop 12e-6 offset 0.1 amplitude 0.0 interval 250e-9]]
    set times [::record::column $record time]
    set values [::record::column $record vout]
    set before [lrange $values 0 [expr {[lsearch -bisect -real $times 2e-6] - 1}]]
    list [expr {[tcl::mathfunc::max {*}[lmap v $before {expr {abs($v)}}]] == 0.0}] [near [lindex $values end] 0.1 0.01]
} -result {1 1}

# Parameter file
test model-params-1 {an unknown parameter stops the model} -body {
    ::model::run [file join $scratch unknown] {r_unknown 1} [dict create stop 1e-6]
} -returnCodes error -match glob -result {*unknown parameter r_unknown*}

test model-params-2 {a duty table that does not rise stops the model} -body {
    ::model::run [file join $scratch falling] {duty_points 2 duty_ctrl_0 0.2 duty_value_0 0.3 duty_ctrl_1 -0.2 duty_value_1 0.7} \
        [dict create stop 1e-6]
} -returnCodes error -match glob -result {*duty_ctrl does not rise*}

test model-params-3 {a garbled value fails before the model runs} -body {
    ::model::write_params [file join $scratch garbled.params] {r_in 80k}
} -returnCodes error -match glob -result {*not a number}

cleanupTests
