#!/usr/bin/env tclsh
# Extracted core for the whole circuit
#
# Usage: tclsh layout/reduce.tcl MAGIC_NETLIST REDUCED_NETLIST
#
# Each coupling capacitor under 1 fF between two nets that are not vss is moved to vss at both of
# its nets, and the moved values are summed into one capacitor a net. Every net keeps at least the
# load it had. Magic's thousands of femtofarad couplings made a whole-circuit run take about 65
# times as long per time point. Couplings of 1 fF and more and every coupling of a Csc top plate or of
# a trim cell's bottom plate stay: a deselected cell's bottom plate is shorted to its top plate, so
# its couplings, moved to vss, would count as Csc and shrink the trim span. Devices are then joined
# where they are parallel between the same nets (fingers, capacitors) and dropped where every
# terminal is on one net, because each kit device adds inner nodes and model evaluations to every
# time point of the whole-circuit runs. Distinct nets are never merged, so the sign-off still reads
# the result as an extraction of the schematic.

set threshold 1e-15
set ground vss
set keptNets {cscp cscn}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/reduce.tcl MAGIC_NETLIST REDUCED_NETLIST"
    exit 2
}
lassign $argv source target

# Value of a number with an optional suffix of the given scales, such as {f 1e-15 p 1e-12}
proc scaled {text scales what} {
    set suffixes [join [dict keys $scales] |]
    if {![regexp -nocase "^(\[-+\]?\[0-9.\]+(?:e\[-+\]?\[0-9\]+)?)($suffixes)?\$" $text -> number suffix]
        || ![string is double -strict $number]} {
        error "unreadable $what $text"
    }
    return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]])}]
}

# Value of a capacitor: a plain number or one with an f or p suffix
proc capacitance {text} {
    scaled $text {f 1e-15 p 1e-12} "capacitor value"
}

# Value of a length or area with an optional m, u or p suffix, in metres or square metres
proc dimension {text} {
    scaled $text {m 1e-3 u 1e-6 p 1e-12} "dimension"
}

set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

# Bottom plates of the Csc cells, by the devices on the top plates
set plates $keptNets
foreach line $lines {
    set fields [regexp -inline -all {\S+} $line]
    if {[string match -nocase x* [lindex $fields 0]] && [lindex $fields 3] eq "cap_cmim"} {
        lassign $fields name a b
        if {$a in $plates && $b ne $ground && $b ni $keptNets} {
            lappend keptNets $b
        }
    }
}

set body {}
set moved [dict create]
set count 0
set kept 0
set ends 0
foreach line $lines {
    set fields [regexp -inline -all {\S+} $line]
    if {[string match -nocase c* [lindex $fields 0]]} {
        if {[llength $fields] != 4} {
            error "unparsed capacitor line: $line"
        }
        lassign $fields name a b text
        set value [capacitance $text]
        if {$a ne $ground && $b ne $ground && $a ne $b && $value < $threshold
            && $a ni $keptNets && $b ni $keptNets} {
            foreach net [list $a $b] {
                if {![dict exists $moved $net]} {
                    dict set moved $net 0.0
                }
                dict set moved $net [expr {[dict get $moved $net] + $value}]
            }
            incr count
            continue
        }
        incr kept
    }
    if {[regexp -nocase {^\s*\.ends} $line]} {
        incr ends
        dict for {net value} $moved {
            lappend body [format "Cmoved_%s %s %s %.5e" $net $net $ground $value]
        }
    }
    lappend body $line
}
if {$ends != 1} {
    error "$source holds $ends subcircuits, not one"
}
if {$count + $kept == 0} {
    error "no capacitors found in $source"
}

# Fingers joined
# Magic lists each finger of a multi-finger switch as its own MOS. Fingers with the same gate, bulk,
# model, width and length between the same two nets, in either orientation, become one device of ng
# fingers, whose drain and source areas and perimeters are the sums on each net. The kit's MOS takes
# given areas as they are and w as the width of all fingers.
set groups [dict create]
set joined {}
foreach line $body {
    set fields [regexp -inline -all {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]] || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $fields 5]]} {
        lappend joined $line
        continue
    }
    lassign $fields name d g s b model
    set params [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {
            error "unparsed MOS parameter $field: $line"
        }
        dict set params $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "MOS without $key: $line"
        }
    }
    if {[dict exists $params ng] || [dict exists $params m]} {
        error "MOS with ng or m given: $line"
    }
    set pair [lsort [list $d $s]]
    set key [list $model $g $b [dict get $params l] [dict get $params w] {*}$pair]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name $name count 0 params $params line $line]
        lappend joined [list JOIN $key]
    }
    dict set groups $key count [expr {[dict get $groups $key count] + 1}]
    foreach {net area perimeter} [list $d ad pd $s as ps] {
        foreach {field value} [list area [dimension [dict get $params $area]] perimeter [dimension [dict get $params $perimeter]]] {
            dict set groups $key sum $net $field [expr {[dict exists $groups $key sum $net $field] ? [dict get $groups $key sum $net $field] + $value : $value}]
        }
    }
}
set body {}
foreach line $joined {
    if {[lindex $line 0] ne "JOIN"} {
        lappend body $line
        continue
    }
    set key [lindex $line 1]
    lassign $key model g b l w a c
    set group [dict get $groups $key]
    set fingerCount [dict get $group count]
    if {$fingerCount == 1} {
        lappend body [dict get $group line]
        continue
    }
    set extra {}
    dict for {field value} [dict get $group params] {
        if {$field ni {w l ad as pd ps}} {
            lappend extra $field=$value
        }
    }
    # Drain on the first net of the pair, source on the second; one net for both when they are shorted
    set sums [dict get $group sum]
    set ad [dict get $sums $a area]
    set pd [dict get $sums $a perimeter]
    if {$a eq $c} {
        set ad [expr {$ad / 2.0}]
        set pd [expr {$pd / 2.0}]
        set as $ad
        set ps $pd
    } else {
        set as [dict get $sums $c area]
        set ps [dict get $sums $c perimeter]
    }
    lappend body [format "%s %s %s %s %s %s ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu w=%.6gu l=%s ng=%d %s" \
        [dict get $group name] $a $g $c $b $model [expr {$ad * 1e12}] [expr {$pd * 1e6}] [expr {$as * 1e12}] \
        [expr {$ps * 1e6}] [expr {[dimension $w] * $fingerCount * 1e6}] $l $fingerCount [join $extra " "]]
}

# Devices shorted on one net dropped
# A cap_cmim, rppd or MOS whose every terminal lies on one net, such as a dummy tied to vss, carries
# no current, but each kit device adds inner nodes to the matrix.
set terminals {cap_cmim 2 rppd 3 sg13_lv_nmos 4 sg13_lv_pmos 4 sg13_hv_nmos 4 sg13_hv_pmos 4}
set shorted 0
set remaining {}
foreach line $body {
    set fields [regexp -inline -all {\S+} $line]
    if {[string match -nocase x* [lindex $fields 0]]} {
        set modelTerminals 0
        foreach {candidate terminalCount} $terminals {
            if {[lindex $fields [expr {$terminalCount + 1}]] eq $candidate} {
                set modelTerminals $terminalCount
                break
            }
        }
        if {$modelTerminals > 0 && [llength [lsort -unique [lrange $fields 1 $modelTerminals]]] == 1} {
            incr shorted
            continue
        }
    }
    lappend remaining $line
}
set body $remaining

# Parallel capacitors joined
# cap_cmim devices between the same top and bottom nets become one whose area and perimeter are the
# sums of theirs, a rectangle of sides l and w with l*w and l+w summed. The kit's cap_cmim takes
# its value from area and perimeter alone and draws its mismatch once per device with a sigma that
# falls as one over the root of the area, so the joined device keeps both the value and its spread.
set capGroups [dict create]
set joined {}
foreach line $body {
    set fields [regexp -inline -all {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]] || [lindex $fields 3] ne "cap_cmim"} {
        lappend joined $line
        continue
    }
    if {[llength $fields] != 6 || ![regexp {^l=(\S+)$} [lindex $fields 4] -> l] || ![regexp {^w=(\S+)$} [lindex $fields 5] -> w]} {
        error "unparsed cap_cmim line: $line"
    }
    set key [lrange $fields 1 2]
    if {![dict exists $capGroups $key]} {
        dict set capGroups $key [dict create name [lindex $fields 0] count 0 area 0.0 half 0.0 line $line]
        lappend joined [list CAPJOIN $key]
    }
    set l [dimension $l]
    set w [dimension $w]
    dict set capGroups $key count [expr {[dict get $capGroups $key count] + 1}]
    dict set capGroups $key area [expr {[dict get $capGroups $key area] + $l * $w}]
    dict set capGroups $key half [expr {[dict get $capGroups $key half] + $l + $w}]
}
set body {}
set capsJoined 0
foreach line $joined {
    if {[lindex $line 0] ne "CAPJOIN"} {
        lappend body $line
        continue
    }
    set key [lindex $line 1]
    set group [dict get $capGroups $key]
    if {[dict get $group count] == 1} {
        lappend body [dict get $group line]
        continue
    }
    incr capsJoined [dict get $group count]
    set area [dict get $group area]
    set half [dict get $group half]
    set root [expr {sqrt($half * $half - 4.0 * $area)}]
    set long [expr {($half + $root) / 2.0}]
    set short [expr {$area / $long}]
    lappend body [format "%s %s %s cap_cmim l=%.6gu w=%.6gu" [dict get $group name] {*}$key [expr {$long * 1e6}] [expr {$short * 1e6}]]
}

# Nets that hold only capacitors to vss and the extraction's 1e15 Ohm tie are dropped with them
set ports {}
set uses [dict create]
foreach line $body {
    set fields [regexp -inline -all {\S+} $line]
    if {[string equal -nocase [lindex $fields 0] .subckt]} {
        set ports [lrange $fields 2 end]
        continue
    }
    set first [string index [lindex $fields 0] 0]
    if {[string first $first "CcRrXx"] < 0} {
        continue
    }
    set nets [expr {[string match -nocase x* [lindex $fields 0]] ? [lrange $fields 1 4] : [lrange $fields 1 2]}]
    set tie [expr {[string match -nocase c* [lindex $fields 0]] && $ground in $nets
        || [string match -nocase rfloat* [lindex $fields 0]] && [lindex $fields 2] in [list 0 $ground]}]
    foreach net $nets {
        if {$net in [list 0 $ground]} {
            continue
        }
        dict lappend uses $net [expr {$tie ? "tie" : "device"}]
    }
}
set isolated {}
dict for {net kinds} $uses {
    if {$net ni $ports && "device" ni $kinds} {
        lappend isolated $net
    }
}
set dropped 0
set remaining {}
foreach line $body {
    set fields [regexp -inline -all {\S+} $line]
    if {[regexp {^[CcRr]} [lindex $fields 0]] && ([lindex $fields 1] in $isolated || [lindex $fields 2] in $isolated)} {
        incr dropped
        continue
    }
    lappend remaining $line
}
set body $remaining

set out [open $target w]
puts $out "* ellwake_core extracted, couplings under 1 fF off the Csc cells moved to vss, fingers and parallel capacitors joined, shorted devices and isolated nets dropped; generated by layout/reduce.tcl from [file tail $source]"
puts $out [join $body \n]
close $out
puts "layout/reduce.tcl: $capsJoined capacitors joined into [dict size [dict filter $capGroups script {k v} {expr {[dict get $v count] > 1}}]], $count couplings moved to $ground over [dict size $moved] nets, $kept capacitors kept, [tcl::mathop::+ 0 {*}[lmap {key group} $groups {dict get $group count}]] MOS joined into [dict size $groups], $shorted shorted devices dropped, [llength $isolated] isolated nets dropped with $dropped elements"
