# Pad spec reader: a Tcl file of data, read in a safe interpreter
namespace eval copadscan::pad {
    variable keys {
        cell pad receiver netlist columns substitute observe tie start sample
        receiver_off layout mag_path simulate differences
    }
    variable required {cell pad receiver netlist columns observe tie}

    # Folder that holds each pad's build folder, build/ in the project when empty
    variable build ""
}

# Each key is a command in the spec, for example `cell sky130_fd_io__top_gpiov2`.
proc copadscan::pad::read {path} {
    variable keys
    variable required
    set text [copadscan::read_file $path]
    set interp [interp create -safe]
    set spec [dict create file $path]
    foreach key $keys {
        interp alias $interp $key {} copadscan::pad::Set $interp $key
    }
    $interp eval {set ::copadscan_spec {}}
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        copadscan::fail pad "$path: $message"
    }
    set values [$interp eval {set ::copadscan_spec}]
    interp delete $interp
    foreach key $required {
        if {![dict exists $values $key]} {
            copadscan::fail pad "$path: no '$key' given"
        }
    }
    set spec [dict merge $spec $values]
    dict set spec netlist [Expand [dict get $spec netlist] $path]
    foreach key {substitute start sample receiver_off mag_path differences} {
        if {![dict exists $spec $key]} {
            dict set spec $key {}
        }
    }

    # Simulated netlist, the layout's extraction or the kit's netlist itself
    if {![dict exists $spec simulate]} {
        dict set spec simulate [expr {[dict exists $spec layout] ? "layout" : "netlist"}]
    }
    switch -- [dict get $spec simulate] {
        layout {
            if {![dict exists $spec layout]} {
                copadscan::fail pad "$path: simulate layout needs a 'layout' (.mag) to extract"
            }
        }
        netlist {}
        default {
            copadscan::fail pad "$path: simulate is layout or netlist, not '[dict get $spec simulate]'"
        }
    }
    if {[dict exists $spec layout]} {
        dict set spec layout [Expand [dict get $spec layout] $path layout]
        dict set spec mag_path [lmap folder [dict get $spec mag_path] {Expand $folder $path mag_path}]
    }
    return $spec
}

proc copadscan::pad::Set {interp key args} {
    if {[llength $args] != 1} {
        return -code error "$key takes one value"
    }
    set values [$interp eval {set ::copadscan_spec}]
    if {[dict exists $values $key]} {
        return -code error "$key given twice"
    }
    dict set values $key [lindex $args 0]
    $interp eval [list set ::copadscan_spec $values]
    return
}

# $PDK_ROOT in the netlist path. A relative path is taken from the project
# root, so that a copy of the project reads its own files.
proc copadscan::pad::Expand {value path {key netlist}} {
    global env
    if {[string match {*$PDK_ROOT*} $value]} {
        if {![info exists env(PDK_ROOT)]} {
            copadscan::fail pad "$path: $key $value needs PDK_ROOT, which is not set"
        }
        if {$env(PDK_ROOT) eq ""} {
            copadscan::fail pad "$path: $key $value needs PDK_ROOT, which is empty"
        }
        set value [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $value]
    }
    if {[file pathtype $value] eq "relative"} {
        set value [file join $copadscan::root $value]
    }
    return $value
}

# What the decks simulate, layout or netlist. A spec made in memory without
# the key simulates its netlist.
proc copadscan::pad::simulates {spec} {
    return [expr {[dict exists $spec simulate] ? [dict get $spec simulate] : "netlist"}]
}

# Build folder of a pad, and of one corner below it
proc copadscan::pad::build {spec args} {
    variable build
    set folder [expr {$build eq "" ? [file join $copadscan::root build] : $build}]
    return [file join $folder [dict get $spec cell] {*}$args]
}
