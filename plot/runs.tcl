# Filter run folders

namespace eval ::runs {}

# Whole text of a file
proc ::runs::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# First match of a line pattern in a run's file, or an error naming what is missing
proc ::runs::match {folder file pattern what} {
    if {![regexp -line $pattern [text [file join $folder $file]] -> value]} {
        error "$folder/$file gives no $what"
    }
    return $value
}

# Trim code, corner and supply of a filter run
proc ::runs::code {folder} {
    match $folder command.log {^trim code (\d+),} "trim code"
}
proc ::runs::corner {folder} {
    match $folder header.spice {^\* (\S+)} corner
}
proc ::runs::vdd {folder} {
    match $folder header.spice {^\.param vdd=(\S+)} supply
}

# Model parameters that the run's step fit used, as a dict
proc ::runs::params {folder} {
    set parameters {}
    foreach line [split [text [file join $folder modelfit step.params]] \n] {
        if {[llength $line] == 2} {
            dict set parameters {*}$line
        }
    }
    if {[dict size $parameters] == 0} {
        error "$folder/modelfit/step.params holds no parameter"
    }
    return $parameters
}
