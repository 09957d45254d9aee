# Measurement procedures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {record stepfit duty wakeup noisemap loopgain settle packet} {
    source [file join $root measure $name.tcl]
}
set cases [file join $root tests cases]

proc load_case {name} {
    global cases
    return [::record::read [file join $cases $name]]
}

proc fit_case {name window} {
    set record [load_case $name]
    ::stepfit::fit [::record::column $record time] [::record::column $record vdiff] 2e-6 0.2 $window
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Step fit
test stepfit-1 {250 kHz Butterworth step} -body {
    set fit [fit_case step_250k.txt 8e-6]
    list [near [dict get $fit f3db] 250e3 1.5e3] [near [dict get $fit q] 0.7071 0.01] \
        [near [dict get $fit gain] 1.0 0.01] [near [dict get $fit baseline] 0.003 0.001]
} -result {1 1 1 1}

test stepfit-2 {half the corner and a higher Q are told apart} -body {
    set fit [fit_case step_125k_q09.txt 16e-6]
    list [near [dict get $fit f0] 125e3 1e3] [near [dict get $fit q] 0.9 0.01] \
        [near [dict get $fit f3db] [::stepfit::f3db 125e3 0.9] 1.5e3]
} -result {1 1 1}

test stepfit-3 {an inverted output gives a negative gain, not another corner} -body {
    set fit [fit_case step_inverted.txt 8e-6]
    list [near [dict get $fit gain] -1.0 0.01] [near [dict get $fit f3db] 250e3 1.5e3]
} -result {1 1}

test stepfit-4 {a record shorter than the fit window fails} -body {
    fit_case step_truncated.txt 8e-6
} -returnCodes error -match glob -result {step fit: record spans*}

test stepfit-5 {a garbled sample fails} -body {
    fit_case step_garbled.txt 8e-6
} -returnCodes error -match glob -result {*not a number}

test stepfit-6 {a line cut short fails} -body {
    fit_case step_cut_line.txt 8e-6
} -returnCodes error -match glob -result {*has 1 fields, expected 2}

test stepfit-7 {f3db equals f0 at Q of 0.7071 and falls below it at lower Q} -body {
    list [near [::stepfit::f3db 250e3 [expr {sqrt(0.5)}]] 250e3 1] [expr {[::stepfit::f3db 250e3 0.6] < 250e3}]
} -result {1 1}

test stepfit-8 {whole-period means remove the switching staircase} -body {
    set record [load_case step_staircase.txt]
    set times [::record::column $record time]
    set values [::record::column $record vdiff]
    set fit [::stepfit::fit_periods $times $values 2e-6 0.2 6e-6 [expr {1 / 32e6}]]
    lassign [::record::bin_means $times $values 1e-6 8e-6 10e-9] binTimes binValues
    set rough [::stepfit::fit $binTimes $binValues 2e-6 0.2 5.9e-6 0.99e-6]
    list [near [dict get $fit f3db] 250e3 1.5e3] [near [dict get $fit q] 0.7071 0.01] \
        [expr {[dict get $fit rms] < 0.5e-3}] [expr {[dict get $rough rms] > 2e-3}]
} -result {1 1 1 1}

test stepfit-9 {whole-period means fail on a record that ends inside the window} -body {
    set record [load_case step_staircase.txt]
    ::stepfit::fit_periods [::record::column $record time] [::record::column $record vdiff] 2e-6 0.2 8e-6 [expr {1 / 32e6}]
} -returnCodes error -match glob -result {bin means: record spans*}

# Clean Butterworth step sampled every 1.953125 ns from 2 us before t0
proc clean_step {t0 f0 stop} {
    set step 1.953125e-9
    set w0 [expr {2 * acos(-1) * $f0}]
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop - $t0 + 2e-6} {incr index} {
        set t [expr {$t0 - 2e-6 + $index * $step}]
        lappend times $t
        lappend values [expr {0.2 * [::stepfit::unit_response [expr {$t - $t0}] $w0 [expr {sqrt(0.5)}]]}]
    }
    return [list $times $values]
}

test stepfit-10 {whole-period fit holds at step times where the window's ends round} -body {
    set misses {}
    foreach t0 {1.0e-6 1.1e-6 1.2e-6 1.37e-6 1.5e-6 2.0e-6 2.3e-6 3.1e-6 4.7e-6 8.5e-6} {
        lassign [clean_step $t0 250e3 [expr {$t0 + 6.2e-6}]] times values
        set fit [::stepfit::fit_periods $times $values $t0 0.2 6e-6 [expr {1 / 32e6}]]
        puts "  step at $t0 s: f3dB [format %.1f [dict get $fit f3db]] Hz, Q [format %.4f [dict get $fit q]]"
        if {![near [dict get $fit f3db] 250e3 250] || [dict get $fit rms] > 1e-4} {
            lappend misses $t0
        }
    }
    set misses
} -result {}

# Switched-capacitor settling
proc settle_case {name {lead 3e-9}} {
    set record [load_case $name]
    set columns [lmap column {time plate target_one target_two phase_one phase_two} {::record::column $record $column}]
    ::settle::residual_pct {*}$columns 0.6 250e-9 750e-9 $lead
}

test settle-1 {a plate that settles in 2 ns reads no residual} -body {
    lassign [settle_case plate_settled.txt] worst ones twos
    list [expr {$worst < 1e-6}] $ones $twos
} -result {1 2 2}

test settle-2 {a plate that settles in 25 ns reads its known residual} -body {
    # Each phase falls through 0.6 V at 122.25 ns of its period, and 3 ns earlier the plate has
    # settled for 117.25 ns from the other target.
    set expected [expr {100 * exp(-117.25 / 25)}]
    lassign [settle_case plate_unsettled.txt] worst
    list [near $worst $expected 0.002] [format %.3f $expected]
} -result {1 0.919}

test settle-3 {a record with no phase edge fails} -body {
    settle_case plate_no_phase.txt
} -returnCodes error -match glob -result {settling: phase one does not fall*}

test settle-4 {a lead longer than the phase fails} -body {
    settle_case plate_settled.txt 130e-9
} -returnCodes error -match glob -result {settling: phase one is not high*}

# Csc packet residuals
proc packet_case {name {start 250e-9} {end 750e-9} {lead 0.5e-9}} {
    set record [load_case $name]
    set columns {}
    foreach key {cscp cscn vmp vmn vgmp vgmn sample dump} {
        dict set columns $key [::record::column $record $key]
    }
    ::packet::residuals [::record::column $record time] $columns 0.6 $lead $start $end
}

proc all_near {values expected tolerance} {
    set result [expr {[llength $values] > 0}]
    foreach value $values {
        set result [expr {$result && [near $value $expected $tolerance]}]
    }
    return $result
}

test packet-1 {each plate reads its own known residual at the end of each phase} -body {
    # Each phase falls through 0.6 V 0.25 ns after it starts to fall, so 0.5 ns earlier the plate
    # has settled for 119.75 ns. The p plate ends the dump phase 0.1% past its target.
    set result [packet_case packet_four.txt]
    list [all_near [dict get $result sample p] [expr {100 * exp(-119.75 / 20)}] 1e-4] \
        [all_near [dict get $result sample n] [expr {100 * exp(-119.75 / 15)}] 1e-4] \
        [all_near [dict get $result dump p] -0.1 1e-4] \
        [all_near [dict get $result dump n] [expr {100 * exp(-119.75 / 24)}] 1e-4] \
        [lmap time [dict get $result sample ends] {format %.2f [expr {$time * 1e9}]}] \
        [lmap time [dict get $result dump ends] {format %.2f [expr {$time * 1e9}]}]
} -result {1 1 1 1 {371.75 621.75} {496.75 746.75}}

test packet-2 {the differential residual takes cscp - cscn against the differential targets} -body {
    # Sample: (0.10 exp(-t / 20 ns) + 0.09 exp(-t / 15 ns)) / 0.19 of the step. Dump: the p plate
    # 0.1 mV past vgmp and the n plate 0.09 exp(-t / 24 ns) V short of vgmn, over the step of
    # -0.19 V. Each plate has settled for t = 119.75 ns.
    set result [packet_case packet_four.txt]
    set sample [expr {100 * (0.10 * exp(-119.75 / 20) + 0.09 * exp(-119.75 / 15)) / 0.19}]
    set dump [expr {100 * (0.0001 - 0.09 * exp(-119.75 / 24)) / -0.19}]
    list [all_near [dict get $result sample diff] $sample 1e-4] [all_near [dict get $result dump diff] $dump 1e-4] \
        [format %.4f $sample] [format %.4f $dump]
} -result {1 1 0.1483 0.2699}

test packet-3 {the worst keeps its sign and does not depend on order} -body {
    list [::packet::worst {0.05 -0.3 0.2}] [::packet::worst {0.2 -0.3 0.05}] \
        [::packet::worst {0.3 -0.05}] [::packet::worst {-0.05 0.3}]
} -result {-0.3 -0.3 0.3 0.3}

test packet-4 {a window with no end of the dump phase fails} -body {
    packet_case packet_four.txt 250e-9 400e-9
} -returnCodes error -match glob -result {packet: the dump phase does not end*}

test packet-5 {a record shorter than the window fails} -body {
    packet_case packet_short.txt
} -returnCodes error -match glob -result {packet: record spans*}

test packet-6 {a missing column fails} -body {
    set record [load_case packet_four.txt]
    set columns {}
    foreach key {cscp cscn vmp vmn vgmp sample dump} {
        dict set columns $key [::record::column $record $key]
    }
    ::packet::residuals [::record::column $record time] $columns 0.6 0.5e-9 250e-9 750e-9
} -returnCodes error -result {packet: no column vgmn}

test packet-7 {a column of the wrong length fails} -body {
    set record [load_case packet_four.txt]
    set columns {}
    foreach key {cscp cscn vmp vmn vgmp vgmn sample dump} {
        dict set columns $key [::record::column $record $key]
    }
    dict set columns cscn [lrange [dict get $columns cscn] 1 end]
    ::packet::residuals [::record::column $record time] $columns 0.6 0.5e-9 250e-9 750e-9
} -returnCodes error -match glob -result {packet: column cscn has*}

test packet-8 {a lead longer than the phase fails} -body {
    packet_case packet_four.txt 250e-9 750e-9 130e-9
} -returnCodes error -match glob -result {packet: the sample phase is not high*}

test packet-9 {no residual to judge fails} -body {
    ::packet::worst {}
} -returnCodes error -result {packet: no residual to judge}

# Operating point
test record-1 {an operating point reads as one row} -body {
    set record [::record::read [file join $cases op_point.txt] 1]
    ::record::column $record v(out1p)
} -result 0.39

test record-2 {a one-row table fails where a waveform is needed} -body {
    load_case op_point.txt
} -returnCodes error -match glob -result {*fewer than 2 samples}

test record-3 {a repeated time keeps the later row} -body {
    set record [load_case repeated_time.txt]
    list [::record::column $record time] [::record::column $record v]
} -result {{0 1e-9 2e-9} {0 2 3}}

test record-4 {a falling time fails} -body {
    load_case falling_time.txt
} -returnCodes error -match glob -result {*time does not increase at 1e-9}

# Logic level rise
test record-5 {a clean rise is placed by interpolation and has no fall} -body {
    lassign [::record::level_rise {0 1e-6 2e-6 3e-6 4e-6} {0 0 0.2 1.2 1.2} 0.6 0.5e-6] rise falls
    list [format %.4g $rise] $falls
} -result {2.4e-06 0}

test record-6 {a level high at the start reads the start, and each later fall is counted} -body {
    lassign [::record::level_rise {0 1e-6 2e-6 3e-6 4e-6 5e-6} {1.2 1.2 0 1.2 0 1.2} 0.6 0.5e-6] rise falls
    list [format %.4g $rise] $falls
} -result {5e-07 2}

test record-7 {a rise before the start is not taken} -body {
    lassign [::record::level_rise {0 1e-6 2e-6 3e-6 4e-6} {0 1.2 0 0 1.2} 0.6 1.5e-6] rise falls
    list [format %.4g $rise] $falls
} -result {3.5e-06 0}

test record-8 {a level that never rises fails} -body {
    ::record::level_rise {0 1e-6 2e-6} {0 0.1 0.2} 0.6 0
} -returnCodes error -match glob -result {level rise: the waveform never reaches 0.6*}

test record-9 {a start outside the record fails} -body {
    ::record::level_rise {0 1e-6 2e-6} {0 1.2 1.2} 0.6 3e-6
} -returnCodes error -match glob -result {level rise: record spans*}

test duty-boundary {a sample on a rounded window boundary does not stall the windows} -body {
    # (1.25e-6 - 1e-6) / 250e-9 rounds just below 1, while 1e-6 + 250e-9 equals 1.25e-6
    set result [::duty::per_window {0 1.25e-6 1.5e-6} {1.0 1.0 1.0} 0.5 1e-6 1.5e-6 250e-9]
    lmap window $result {format %.3f [lindex $window 1]}
} -result {1.000 1.000}

# Bin means
test bins-1 {bin means of a ramp and a step} -body {
    lassign [::record::bin_means {0 1 2 3 4} {0 1 2 3 4} 0 4 2] centres means
    lassign [::record::bin_means {0 0.999 1.001 4} {0 0 5 5} 0 4 1] stepCentres stepMeans
    list $centres $means [near [lindex $stepMeans 0] 0.00125 1e-9] [near [lindex $stepMeans 1] 4.99875 1e-9] [lindex $stepMeans 3]
} -result {{1.0 3.0} {1.0 3.0} 1 1 5.0}

test bins-2 {bins past the record fail} -body {
    ::record::bin_means {0 1 2} {0 1 2} 0 3 1
} -returnCodes error -match glob -result {bin means: record spans*}

# Raw files
test raw-1 {an ASCII raw file with a name holding spaces} -body {
    set raw [::record::read_raw [file join $cases noise_two_points.raw]]
    list [dict get $raw names] [dict get $raw columns]
} -result {{frequency onoise_r.x1.r2 {onoise_n.x1.xr1.nr1_body thermal noise}} {{1.000000e+03 1.000000e+04} {2.000000e-08 2.500000e-08} {3.000000e-08 3.500000e-08}}}

test raw-2 {a raw file cut short fails} -body {
    ::record::read_raw [file join $cases noise_cut.raw]
} -returnCodes error -match glob -result {*point 1 is missing or garbled}

# Duty cycle
proc duty_case {name} {
    set record [load_case $name]
    ::duty::per_window [::record::column $record time] [::record::column $record phi] 0.6 0 500e-9 250e-9
}

test duty-1 {duty cycle in two windows, low then high} -body {
    lassign [duty_case phi_30_60.txt] first second
    list [near [lindex $first 1] 0.30 0.002] [near [lindex $second 1] 0.60 0.002] [near [lindex $first 0] 125e-9 1e-12]
} -result {1 1 1}

test duty-2 {an inverted clock reads as the complement, high then low} -body {
    lassign [duty_case phi_60_30_inverted.txt] first second
    list [near [lindex $first 1] 0.40 0.002] [near [lindex $second 1] 0.70 0.002]
} -result {1 1}

test duty-3 {windows past the end of the record fail} -body {
    set record [load_case phi_30_60.txt]
    ::duty::per_window [::record::column $record time] [::record::column $record phi] 0.6 0 750e-9 250e-9
} -returnCodes error -match glob -result {duty cycle: record spans*}

# Wake-up
test wakeup-1 {settles after the last sample outside the band} -body {
    set samples {{0 0.2} {1e-6 0.4} {2e-6 0.49} {3e-6 0.512} {4e-6 0.504} {5e-6 0.5}}
    list [::wakeup::settle_time $samples 0.5 0.03 0 rel] [::wakeup::settle_time $samples 0.5 0.005 0.5e-6 abs]
} -result {2e-6 3.5e-6}

test wakeup-2 {an undershoot that leaves the band again counts} -body {
    set samples {{0 0.2} {1e-6 0.5} {2e-6 0.45} {3e-6 0.5} {4e-6 0.5}}
    ::wakeup::settle_time $samples 0.5 0.03 0 rel
} -result 3e-6

test wakeup-3 {a record that never settles fails} -body {
    ::wakeup::settle_time {{0 0.2} {1e-6 0.3} {2e-6 0.4}} 0.5 0.03 0 rel
} -returnCodes error -match glob -result {*still outside*}

test wakeup-4 {the worst of two times, in both orders} -body {
    list [::wakeup::worst 3.5e-6 7.25e-6] [::wakeup::worst 7.25e-6 3.5e-6]
} -result {7.25e-6 7.25e-6}

test wakeup-5 {a garbled time fails} -body {
    ::wakeup::worst 3.5e-6 nan?
} -returnCodes error -match glob -result {*is not a time}

# Noise mapping
proc noise_case {} {
    set record [load_case noise_white.txt]
    set frequencies [::record::column $record frequency]
    set classes {}
    foreach class {branch bias amplifier} {
        dict set classes $class [::record::column $record $class]
    }
    return [list $frequencies $classes]
}

test noise-1 {white densities at d = 0.5 give the known rms values} -body {
    lassign [noise_case] frequencies classes
    set result [::noisemap::map $frequencies $classes 0.5 1e3 250e3]
    set band [expr {(250e3 - 1e3) / 0.5}]
    list [near [dict get $result branch] [expr {sqrt(4e-14 * $band)}] 1e-9] \
        [near [dict get $result bias] [expr {sqrt(1e-14 * $band / 0.5)}] 1e-9] \
        [near [dict get $result amplifier] [expr {sqrt(2e-14 * $band * 1.25 / 0.5)}] 1e-9] \
        [near [dict get $result total] [expr {sqrt($band * (4e-14 + 1e-14 / 0.5 + 2.5e-14 / 0.5))}] 1e-9]
} -result {1 1 1 1}

test noise-2 {a lower duty cycle widens the band and raises the unswitched sources} -body {
    lassign [noise_case] frequencies classes
    set high [::noisemap::map $frequencies $classes 0.5 1e3 250e3]
    set low [::noisemap::map $frequencies $classes 0.25 1e3 250e3]
    list [near [expr {[dict get $low branch] / [dict get $high branch]}] [expr {sqrt(2)}] 1e-3] \
        [near [expr {[dict get $low bias] / [dict get $high bias]}] 2.0 1e-3]
} -result {1 1}

test noise-3 {a spectrum that stops short of the mapped band fails} -body {
    lassign [noise_case] frequencies classes
    ::noisemap::map $frequencies $classes 0.1 1e3 250e3
} -returnCodes error -match glob -result {noise integral: spectrum spans*}

test noise-4 {a negative density fails} -body {
    ::noisemap::integrate {1e3 1e4 1e5 1e6} {1e-14 -1e-14 1e-14 1e-14} 1e3 5e5
} -returnCodes error -match glob -result {*not a non-negative number}

test noise-5 {an unknown source class fails} -body {
    ::noisemap::map {1e3 1e7} {switch {1e-14 1e-14}} 0.5 1e3 250e3
} -returnCodes error -match glob -result {*unknown source class switch}

# Loop gain
proc two_pole_loop {gain p1 p2 frequencies} {
    lmap f $frequencies {
        # T = gain / ((1 + j f/p1) (1 + j f/p2))
        set re [expr {1.0 - $f * $f / ($p1 * $p2)}]
        set im [expr {$f / $p1 + $f / $p2}]
        set norm [expr {$re * $re + $im * $im}]
        list [expr {$gain * $re / $norm}] [expr {-$gain * $im / $norm}]
    }
}
set loopFrequencies {}
for {set step 0} {$step <= 120} {incr step} {
    lappend loopFrequencies [expr {10 ** ($step / 15.0)}]
}

test loopgain-1 {phase margin of a two-pole loop} -body {
    # Crossing near 1 MHz with the second pole at 1 MHz gives 45 deg less the first pole's 90
    set values [two_pole_loop 1e4 100.0 1e6 $loopFrequencies]
    lassign [::loopgain::phase_margin $loopFrequencies $values] margin crossing
    list [near $margin 51.8 0.5] [near [expr {$crossing / 1e6}] 0.786 0.01]
} -result {1 1}

test loopgain-2 {a second pole at half the frequency gives a smaller margin} -body {
    set values [two_pole_loop 1e4 100.0 0.5e6 $loopFrequencies]
    lassign [::loopgain::phase_margin $loopFrequencies $values] margin
    near $margin 38.2 0.5
} -result 1

test loopgain-3 {a positive feedback loop fails} -body {
    set values [lmap value [two_pole_loop 1e4 100.0 1e6 $loopFrequencies] {lmap part $value {expr {-$part}}}]
    ::loopgain::phase_margin $loopFrequencies $values
} -returnCodes error -match glob -result {*not negative feedback}

test loopgain-4 {a sweep that stops before the crossing fails} -body {
    set values [two_pole_loop 1e4 100.0 1e6 $loopFrequencies]
    ::loopgain::phase_margin [lrange $loopFrequencies 0 80] [lrange $values 0 80]
} -returnCodes error -match glob -result {*does not fall below 1*}

test loopgain-5 {the two injections combine into the loop gain} -body {
    # Driver gain A = 100, impedance ratio Zs/Zl = 0.25: Tv = A + z, Ti = (1 + A)/z, T = A/(1 + z)
    lassign [::loopgain::combine {100.25 0} {404.0 0}] re im
    list [near $re 80.0 1e-9] [near $im 0.0 1e-9]
} -result {1 1}

test loopgain-6 {a loop that rises from below 1, as one closed only by an inductor does} -body {
    # T = 20 s/(s + z) / (1 + s/p2) with z at 1 kHz and p2 at 1 MHz, crossing near 20 MHz
    set values [lmap f $loopFrequencies {
        set a [expr {$f / 1e3}]
        set b [expr {$f / 1e6}]
        # 20 j a / ((1 + j a) (1 + j b))
        set re [expr {1.0 - $a * $b}]
        set im [expr {$a + $b}]
        set norm [expr {$re * $re + $im * $im}]
        list [expr {20.0 * $a * $im / $norm}] [expr {20.0 * $a * $re / $norm}]
    }]
    lassign [::loopgain::phase_margin $loopFrequencies $values] margin crossing
    list [near $margin 92.9 0.5] [near [expr {$crossing / 1e6}] 19.97 0.1]
} -result {1 1}

test loopgain-8 {a loop near -180 deg at low frequency is read at its last crossing} -body {
    # T = -1e4 (1 - j f/1 kHz) / ((1 + j f/100 Hz) (1 + j f/10 kHz) (1 + j f/10 MHz)), crossing 7.86 MHz
    set values [lmap f $loopFrequencies {
        set value [list -1e4 [expr {1e4 * $f / 1e3}]]
        foreach pole {1e2 1e4 1e7} {
            lassign $value a b
            set c 1.0
            set d [expr {$f / $pole}]
            set norm [expr {$c * $c + $d * $d}]
            set value [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
        }
        set value
    }]
    lassign [::loopgain::phase_margin $loopFrequencies $values] margin crossing
    list [near $margin 51.9 0.5] [near [expr {$crossing / 1e6}] 7.86 0.1]
} -result {1 1}

test loopgain-7 {a garbled value fails} -body {
    ::loopgain::phase_margin {1 2 3} {{1 0} {0.5 x} {0.1 0}}
} -returnCodes error -match glob -result {*is not a complex number}

cleanupTests
