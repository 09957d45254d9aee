#!/usr/bin/env tclsh
# Device area of the undrawn blocks

set root [file dirname [file dirname [file normalize [info script]]]]

# Value of a SPICE number with a scale suffix
proc spice_value {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number suffix]} {
        error "device area: '$text' is not a number"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set suffix [string tolower [string index $suffix 0]]
    if {![dict exists $scales $suffix]} {
        error "device area: unknown scale in '$text'"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Read every subcircuit of the design folder: its devices' areas by kind and its instances
set blocks {}
foreach path [glob [file join $root design *.sp]] {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [regsub -all {\n\+} $text " "] \n]
    set name ""
    foreach line $lines {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            dict set blocks $name {mos 0.0 cap 0.0 res 0.0 instances {}}
            continue
        }
        if {$name eq "" || ![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        switch -glob -- $model {
            sg13_lv_nmos - sg13_lv_pmos {set kind mos}
            cap_cmim {set kind cap}
            rppd {set kind res}
            default {set kind ""}
        }
        if {$kind eq ""} {
            dict with blocks $name {lappend instances $model}
            continue
        }
        set area [expr {[spice_value [dict get $parameters w]] * [spice_value [dict get $parameters l]] * 1e12}]
        dict with blocks $name {set $kind [expr {[set $kind] + $area}]}
    }
}

# Sum a block with its instances; kit cells and the drawn core are left out and counted by name
proc block_area {name} {
    global blocks skipped
    if {![dict exists $blocks $name] || $name eq "ellwake_core"} {
        dict incr skipped $name
        return {0.0 0.0 0.0}
    }
    lassign [list [dict get $blocks $name mos] [dict get $blocks $name cap] [dict get $blocks $name res]] mos cap res
    foreach instance [dict get $blocks $name instances] {
        lassign [block_area $instance] m c r
        set mos [expr {$mos + $m}]
        set cap [expr {$cap + $c}]
        set res [expr {$res + $r}]
    }
    return [list $mos $cap $res]
}

set skipped {}
lassign [block_area ellwakefilter] mos cap res
puts [format "gate area %.0f um2, cap_cmim %.0f um2, rppd %.0f um2, total %.0f um2" $mos $cap $res [expr {$mos + $cap + $res}]]
dict for {name count} $skipped {
    puts "left out: $count of $name"
}
