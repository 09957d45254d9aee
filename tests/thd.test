# Harmonic distortion

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure record.tcl]
source [file join $root measure thd.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a uniform sine record, harmonics as {number amplitude phase}
proc sine_record {frequency harmonics offset periods {perPeriod 400}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index <= $periods * $perPeriod} {incr index} {
        set t [expr {$index / ($frequency * $perPeriod)}]
        set v $offset
        foreach harmonic $harmonics {
            lassign $harmonic number amplitude phase
            set v [expr {$v + $amplitude * sin(2 * $pi * $number * $frequency * $t + $phase)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# Known THD
test thd-1 {a 3rd harmonic of 1e-3 reads -60 dBc} -body {
    lassign [sine_record 10e3 {{1 1.0 0.3} {3 1e-3 1.2}} 0.0 5.37] times values
    set thd [::thd::thd_dbc $times $values 10e3 9 5]
    puts "  THD [format %.3f $thd] dBc"
    list [near $thd -60.0 0.01] [rounded [::thd::harmonics $times $values 10e3 4 5]]
} -result {1 {1.0000 0.0000 0.0010 0.0000}}

test thd-2 {unequal 2nd and 3rd harmonics in both orders read -40 dBc, each in its place} -body {
    set result {}
    foreach pair {{0.8e-2 0.6e-2} {0.6e-2 0.8e-2}} {
        lassign $pair second third
        lassign [sine_record 10e3 [list {1 0.5 0.0} [list 2 [expr {0.5 * $second}] 0.4] [list 3 [expr {0.5 * $third}] 2.0]] 0.0 4.5] times values
        set thd [::thd::thd_dbc $times $values 10e3 9 4]
        puts "  2nd $second, 3rd $third: THD [format %.3f $thd] dBc"
        lappend result [near $thd -40.0 0.01] [rounded [::thd::harmonics $times $values 10e3 3 4]]
    }
    set result
} -result {1 {0.5000 0.0040 0.0030} 1 {0.5000 0.0030 0.0040}}

test thd-3 {a DC offset changes neither the fundamental nor the THD} -body {
    lassign [sine_record 10e3 {{1 0.3 0.0} {2 0.3e-3 0.5}} 0.4 3.25] times values
    set thd [::thd::thd_dbc $times $values 10e3 9 3]
    list [near $thd -60.0 0.01] [rounded [::thd::harmonics $times $values 10e3 2 3]]
} -result {1 {0.3000 0.0003}}

test thd-4 {varying steps and 4.6 periods: the last 4 periods read -46.02 dBc} -body {
    set record [::record::read [file join $root tests cases sine_nonuniform.txt]]
    set times [::record::column $record time]
    set values [::record::column $record v]
    set thd [::thd::thd_dbc $times $values 100e3 9 4]
    puts "  THD [format %.3f $thd] dBc over [llength $times] samples"
    list [near $thd [expr {20 * log10(0.005)}] 0.02] [rounded [::thd::harmonics $times $values 100e3 5 4]]
} -result {1 {0.3000 0.0009 0.0000 0.0000 0.0012}}

test thd-5 {the default count takes the 9th harmonic and not the 10th} -body {
    lassign [sine_record 10e3 {{1 1.0 0.0} {9 1e-3 0.0} {10 1e-2 0.0}} 0.0 2] times values
    set thd [::thd::thd_dbc $times $values 10e3]
    puts "  THD [format %.3f $thd] dBc"
    near $thd -60.0 0.03
} -result 1

# Tone amplitude and gain
test thd-6 {amplitude and gain of two tones, in both orders} -body {
    # Sample at 128 points a period, as the model does at 250 kHz, which reads the tone 2e-4 low
    lassign [sine_record 250e3 {{1 0.3 0.7}} 0.4 10.5 128] toneTimes toneValues
    lassign [sine_record 10e3 {{1 0.6 0.0}} 0.4 1.2 128] referenceTimes referenceValues
    set tone [list $toneTimes $toneValues 250e3 10]
    set reference [list $referenceTimes $referenceValues 10e3 1]
    list [near [::thd::amplitude $toneTimes $toneValues 250e3 10] 0.3 1e-4] \
        [format %.3f [::thd::gain_db $tone $reference]] [format %.3f [::thd::gain_db $reference $tone]]
} -result {1 -6.021 6.021}

test thd-7 {a gain record without its period count fails} -body {
    lassign [sine_record 10e3 {{1 0.6 0.0}} 0.0 1.2] times values
    ::thd::gain_db [list $times $values 10e3] [list $times $values 10e3 1]
} -returnCodes error -match glob -result {thd: a gain record is*got 3 elements}

# Records that must fail
test thd-8 {a record shorter than the periods asked for fails} -body {
    lassign [sine_record 10e3 {{1 1.0 0.0} {3 1e-3 0.0}} 0.0 2.6] times values
    ::thd::thd_dbc $times $values 10e3 9 3
} -returnCodes error -match glob -result {thd: record spans 0.0 to 0.00026 s, 3 periods of 10e3 Hz need 0.0003 s}

test thd-9 {a garbled value fails} -body {
    lassign [sine_record 10e3 {{1 1.0 0.0}} 0.0 2] times values
    lset values 300 1.2e-0x
    ::thd::thd_dbc $times $values 10e3
} -returnCodes error -match glob -result {*'* 1.2e-0x' is not a number}

test thd-10 {a time that does not increase fails} -body {
    lassign [sine_record 10e3 {{1 1.0 0.0}} 0.0 2] times values
    lset times 300 [lindex $times 299]
    ::thd::thd_dbc $times $values 10e3
} -returnCodes error -match glob -result {thd: time does not increase at*}

test thd-11 {more times than values fails} -body {
    lassign [sine_record 10e3 {{1 1.0 0.0}} 0.0 2] times values
    ::thd::thd_dbc $times [lrange $values 1 end] 10e3
} -returnCodes error -result {thd: 801 times against 800 values}

test thd-12 {a record with no fundamental fails} -body {
    set result {}
    lassign [sine_record 10e3 {} 0.4 2] times values
    lappend result [catch {::thd::thd_dbc $times $values 10e3} message] $message
    lassign [sine_record 10e3 {{3 0.1 0.0}} 0.0 2] times values
    lappend result [catch {::thd::thd_dbc $times $values 10e3} message] $message
} -result {1 {thd: no fundamental at 10e3 Hz} 1 {thd: no fundamental at 10e3 Hz}}

test thd-13 {a record too coarse for the 9th harmonic fails} -body {
    lassign [sine_record 10e3 {{1 1.0 0.0}} 0.0 2 100] times values
    ::thd::thd_dbc $times $values 10e3
} -returnCodes error -result {thd: 100 samples in 1 periods, fewer than 16 per period of harmonic 9}

test thd-14 {a harmonic count below 2 fails} -body {
    lassign [sine_record 10e3 {{1 1.0 0.0}} 0.0 2] times values
    ::thd::thd_dbc $times $values 10e3 1
} -returnCodes error -result {thd: harmonic count '1' is below 2}

cleanupTests
