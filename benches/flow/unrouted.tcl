# Unrouted net count

# Count signal nets of two or more pins that have no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}

# Record it beside the router's own figures
puts "unrouted nets: $unrouted"
utl::metric_int "route__net__unrouted" $unrouted
