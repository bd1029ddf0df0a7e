# Sensitiser benchmark
#
# Runs the netlist step and the sensitiser from an empty cache in a scratch
# build folder, then reads the start, end and CPU time that run-deck kept for
# each ngspice run and prints them per phase. It reports times and never fails
# on one.
namespace eval copadscan::benchmark {}

proc copadscan::benchmark::sensitiser {spec} {
    set saved [copadscan::spice::build_folder]
    set scratch [file join $copadscan::root build bench]
    if {[file normalize $scratch] eq [file normalize $saved]} {
        copadscan::fail benchmark "the scratch folder $scratch is the build folder"
    }
    file delete -force $scratch
    file mkdir $scratch
    set saved_pads $copadscan::pad::build
    copadscan::spice::configure -build $scratch
    set copadscan::pad::build $scratch
    try {
        copadscan::steps::netlist $spec
        set started [clock milliseconds]
        copadscan::steps::sensitise $spec {} {}
        set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    } finally {
        copadscan::spice::configure -build $saved
        set copadscan::pad::build $saved_pads
    }

    set cores [copadscan::spice::pool_size]
    set phases [phases [runs [file join $scratch cache]] $cores]
    set commit [copadscan::report::Git rev-parse --short HEAD]
    set changes [copadscan::report::Git status --porcelain]
    puts "sensitiser benchmark of [dict get $spec cell] from an empty cache in $scratch"
    puts "commit $commit[expr {$changes eq {} ? {, clean tree} : {, with uncommitted changes}}], [copadscan::spice::version], $cores cores"
    puts [Text $phases $wall $cores]
}

# Label, start, end and CPU time of every run in a cache
proc copadscan::benchmark::runs {cache} {
    set runs {}
    foreach folder [lsort [glob -nocomplain -type d -directory $cache *]] {
        set expect [copadscan::spice::read_expect [file join $folder expect.txt]]
        set path [file join $folder usage]
        if {![file isfile $path]} {
            copadscan::fail benchmark "$path: no such file, so the run's times are unknown"
        }
        set usage [string trim [copadscan::read_file $path]]
        if {[catch {dict size $usage}] || [lsort [dict keys $usage]] ne {cpu_seconds ended_ms started_ms}} {
            copadscan::fail benchmark "$path: expected started_ms, ended_ms and cpu_seconds, not '$usage'"
        }
        foreach name {started_ms ended_ms cpu_seconds} {
            set value [dict get $usage $name]
            if {![string is double -strict $value] || $value < 0} {
                copadscan::fail benchmark "$path: $name is not a number of at least 0: '$value'"
            }
        }
        if {[dict get $usage ended_ms] < [dict get $usage started_ms]} {
            copadscan::fail benchmark "$path: the run ends before it starts"
        }
        lappend runs [dict merge $usage [dict create label [dict get $expect label]]]
    }
    if {[llength $runs] == 0} {
        copadscan::fail benchmark "$cache holds no runs"
    }
    return $runs
}

# Figures of each phase, in the order the phases started. A phase is the
# second word of the label (holds or vectors for "sensitise holds tt OE_N"),
# and its wall time runs from its first ngspice start to its last end.
proc copadscan::benchmark::phases {runs cores} {
    if {![string is integer -strict $cores] || $cores < 1} {
        copadscan::fail benchmark "cores must be a whole number of at least 1, not '$cores'"
    }
    set found [dict create]
    foreach run $runs {
        set phase [lindex [dict get $run label] 1]
        if {$phase eq ""} {
            copadscan::fail benchmark "run label '[dict get $run label]' names no phase"
        }
        set started [dict get $run started_ms]
        set ended [dict get $run ended_ms]
        set cpu [dict get $run cpu_seconds]
        if {![dict exists $found $phase]} {
            dict set found $phase [dict create phase $phase runs 0 started $started ended $ended cpu 0.0]
        }
        set entry [dict get $found $phase]
        dict incr entry runs
        dict set entry started [expr {min([dict get $entry started], $started)}]
        dict set entry ended [expr {max([dict get $entry ended], $ended)}]
        dict set entry cpu [expr {[dict get $entry cpu] + $cpu}]
        dict set found $phase $entry
    }

    set order [lsort -real -index 0 [lmap entry [dict values $found] {
        list [dict get $entry started] $entry
    }]]
    set phases {}
    foreach item $order {
        set entry [lindex $item 1]
        set wall [expr {([dict get $entry ended] - [dict get $entry started]) / 1000.0}]
        set cpu [dict get $entry cpu]
        dict set entry wall $wall
        dict set entry ratio [Ratio $wall $cores $cpu]
        lappend phases $entry
    }
    return $phases
}

proc copadscan::benchmark::Text {phases wall cores} {
    set rows [list [list phase runs {ngspice CPU s} {wall s} cores {wall x cores / CPU}]]
    set runs 0
    set cpu 0.0
    foreach phase $phases {
        lappend rows [list [dict get $phase phase] [dict get $phase runs] \
            [format %.1f [dict get $phase cpu]] [format %.1f [dict get $phase wall]] \
            $cores [Ratio_text [dict get $phase ratio]]]
        incr runs [dict get $phase runs]
        set cpu [expr {$cpu + [dict get $phase cpu]}]
    }
    lappend rows [list "whole step" $runs [format %.1f $cpu] [format %.1f $wall] $cores \
        [Ratio_text [Ratio $wall $cores $cpu]]]
    set text ""
    foreach row $rows {
        append text [format "%-12s %5s %14s %8s %6s %19s" {*}$row] \n
    }
    append text "A phase's wall time runs from its first ngspice start to its last end, and the whole step's from the sensitiser's start to its end. A ratio of 1.0 keeps every core busy."
    return $text
}

# Wall time times cores over CPU time, 1.0 when every core was busy
proc copadscan::benchmark::Ratio {wall cores cpu} {
    if {$cpu <= 0} {
        return inf
    }
    return [expr {$wall * $cores / $cpu}]
}

proc copadscan::benchmark::Ratio_text {value} {
    if {$value eq "inf"} {
        return inf
    }
    return [format %.2f $value]
}
