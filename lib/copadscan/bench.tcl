# signoff benches: each reads the netlist signoff hands over and prints figures
namespace eval copadscan::bench {}

proc copadscan::bench::Environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        copadscan::fail bench "$name is not set; run this bench from signoff"
    }
    return $env($name)
}

# The corner's build folder, after checking that signoff's netlist and header
# are the ones the flow simulated
proc copadscan::bench::Corner {spec} {
    set corner [Environment SIGNOFF_CORNER]
    set netlist [Environment SIGNOFF_NETLIST]
    set header [Environment SIGNOFF_HEADER]
    set out [copadscan::pad::build $spec $corner]
    if {![file isdirectory $out]} {
        copadscan::fail bench "no flow results for corner $corner in $out"
    }

    set parsed [copadscan::netlist::parse $netlist]
    set flat [copadscan::netlist::flatten $parsed [dict get $spec cell] [dict get $spec substitute]]
    set hash [copadscan::netlist::hash $flat]
    set recorded [string trim [copadscan::read_file [file join $out netlist.sha256]]]
    if {$hash ne $recorded} {
        copadscan::fail bench "the flattened $netlist ($hash) is not the circuit the flow simulated at $corner ($recorded)"
    }

    set theirs [copadscan::corners::includes [copadscan::read_file $header]]
    set ours [copadscan::corners::includes [copadscan::read_file [file join $out models.spice]]]
    if {$theirs ne $ours} {
        copadscan::fail bench "the model includes of $header differ from the flow's at $corner"
    }
    return $out
}

proc copadscan::bench::Figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 2} {
            copadscan::fail bench "$path:$number: not a name and a value"
        }
        lassign $fields name value
        if {[string match *_note $name]} {
            continue
        }
        if {![string is double -strict $value]} {
            copadscan::fail bench "$path:$number: $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc copadscan::bench::sensitise {spec} {
    set out [Corner $spec]
    set figures [Figures [file join $out figures.tsv]]
    foreach name {polarity_mismatches mode_mismatches} {
        if {![dict exists $figures $name]} {
            copadscan::fail bench "[file join $out figures.tsv] has no $name"
        }
        puts "$name = [dict get $figures $name]"
    }
}
