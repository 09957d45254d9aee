# Layout rule check of the drawn core
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Draw the core from a copy of the layout writer, with a planted patch if given, and check it.
# Returns the check's lines that failed, or its last line when none did.
proc drawn_rules {name {patch {}}} {
    global root env
    set dir [makeDirectory layout_$name]
    file mkdir [file join $dir layout]
    file copy -force [file join $root layout core.py] [file join $dir layout core.py]
    if {$patch ne {}} {
        exec patch -p1 --quiet -d $dir < [file join $root tests faults $patch]
    }
    set gds [file join $dir core.gds]
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    exec env KLAYOUT_PATH=$kit PYTHONDONTWRITEBYTECODE=1 $env(PYTHON_EXE) [file join $dir layout core.py] $gds
    set code [catch {exec $env(PYTHON_EXE) [file join $root layout rules.py] $gds} output]
    removeDirectory layout_$name
    set failed [lsearch -all -inline [split $output \n] FAIL*]
    if {$code && $failed eq {}} {
        error "rule check stopped: $output"
    }
    return [expr {$failed eq {} ? [lindex [split $output \n] end] : $failed}]
}

test layout-1 {the drawn core keeps each wide-line space and has every via inside its metals} -body {
    drawn_rules core
} -result {rules: 11 of 11 rules passed on ellwake_core}

test layout-2 {capacitor rows 0.3 um apart fail M5.f at each of the 70 row gaps} -body {
    drawn_rules rows capacitor_rows_close.patch
} -match glob -result {{FAIL ellwake_core/M5.f: 70 of *}}

test layout-3 {a dummy's top via with no Metal5 under it fails TV1.c on both halves} -body {
    drawn_rules via dummy_via_off_metal5.patch
} -match glob -result {{FAIL ellwake_core/TV1.c: 2 of * at (-22.6, 119.9), (22.6, 119.9)}}

cleanupTests
