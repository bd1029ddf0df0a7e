# Command line
namespace eval copadscan::cli {
    variable usage {usage: copadscan STEP PADSPEC [--corner C[,C]] [--modes sample|all] [--jobs N] [--emit-jobs FILE]
       copadscan run-deck build/runs/KEY
       copadscan bench sensitise|iv|vt PADSPEC
       copadscan benchmark PADSPEC [--jobs N]
       copadscan check-pending signoff/pending
       copadscan reports PADSPEC
steps: run netlist sensitise iv vt report}
}

proc copadscan::cli::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        puts stderr $usage
        exit 2
    }
    set arguments [lassign $arguments command]
    if {[catch {Dispatch $command $arguments} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "COPADSCAN"} {
            puts stderr "copadscan $command: $message"
        } else {
            puts stderr "copadscan $command: [dict get $options -errorinfo]"
        }
        exit 1
    }
    exit 0
}

proc copadscan::cli::Options {arguments} {
    variable usage
    set options [dict create corner {} jobs {} emit {} modes all]
    set rest {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --corner {
                set value [Value $word arguments]
                set names [split $value ,]
                if {[llength $names] == 0 || "" in $names} {
                    copadscan::fail cli "--corner '$value' has an empty corner name\n$usage"
                }
                dict set options corner $names
            }
            --jobs {
                dict set options jobs [Value $word arguments]
            }
            --emit-jobs {
                dict set options emit [Value $word arguments]
            }
            --modes {
                set value [Value $word arguments]
                if {$value ni {sample all}} {
                    copadscan::fail cli "--modes takes sample or all\n$usage"
                }
                dict set options modes $value
            }
            default {
                if {[string match -* $word]} {
                    copadscan::fail cli "unknown option $word\n$usage"
                }
                lappend rest $word
            }
        }
    }
    if {[dict get $options jobs] ne ""} {
        if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
            copadscan::fail cli "--jobs takes a whole number of at least 1"
        }
        copadscan::spice::configure -jobs [dict get $options jobs]
    }
    return [list $options $rest]
}

# Takes the option's value off the arguments. Another --option in its place
# counts as a missing value, so that it is not swallowed as one.
proc copadscan::cli::Value {option argumentsName} {
    variable usage
    upvar 1 $argumentsName arguments
    if {[llength $arguments] == 0 || [string match --* [lindex $arguments 0]]} {
        copadscan::fail cli "$option needs a value\n$usage"
    }
    set arguments [lassign $arguments value]
    return $value
}

# Corner names against the pad spec
proc copadscan::cli::CheckCorners {spec names} {
    set file [dict get $spec file]
    set columns [dict get $spec columns]
    if {[catch {dict size $columns}]} {
        copadscan::fail cli "$file: columns is not a list of column names and their settings"
    }
    set processes {}
    dict for {column entry} $columns {
        if {[catch {dict get $entry process} process]} {
            copadscan::fail cli "$file: column $column has no process"
        }
        lappend processes $process
    }
    foreach name $names {
        if {$name ni [dict keys $columns] && $name ni $processes} {
            copadscan::fail cli "--corner $name matches no column or process of $file, which has the columns [join [dict keys $columns] {, }] and the processes [join $processes {, }]"
        }
    }
}

proc copadscan::cli::Dispatch {command arguments} {
    variable usage
    switch -- $command {
        run-deck {
            if {[llength $arguments] != 1} {
                copadscan::fail cli $usage
            }
            puts [copadscan::spice::run_deck [lindex $arguments 0]]
            return
        }
        check-pending {
            if {[llength $arguments] != 1} {
                copadscan::fail cli $usage
            }
            copadscan::pending::check [lindex $arguments 0]
            return
        }
        benchmark {
            lassign [Options $arguments] options rest
            if {[llength $rest] != 1 || [dict get $options corner] ne {} || [dict get $options emit] ne {}} {
                copadscan::fail cli $usage
            }
            copadscan::benchmark::sensitiser [copadscan::pad::read [lindex $rest 0]]
            return
        }
        bench {
            lassign [Options $arguments] options rest
            if {[llength $rest] != 2 || [lindex $rest 0] ni {sensitise iv vt}} {
                copadscan::fail cli $usage
            }
            copadscan::bench::[lindex $rest 0] [copadscan::pad::read [lindex $rest 1]]
            return
        }
    }
    lassign [Options $arguments] options rest
    if {[llength $rest] != 1} {
        copadscan::fail cli $usage
    }
    set spec [copadscan::pad::read [lindex $rest 0]]
    set corner [dict get $options corner]
    CheckCorners $spec $corner
    set emit [dict get $options emit]
    switch -- $command {
        netlist { copadscan::steps::netlist $spec }
        sensitise { copadscan::steps::sensitise $spec $corner $emit }
        iv { copadscan::steps::iv $spec $corner [dict get $options modes] $emit }
        vt { copadscan::steps::vt $spec $corner [dict get $options modes] $emit }
        report { copadscan::report::write $spec }
        reports { copadscan::report::publish $spec }
        run {
            copadscan::steps::netlist $spec
            copadscan::steps::sensitise $spec $corner $emit
            copadscan::steps::iv $spec $corner [dict get $options modes] $emit
            copadscan::steps::vt $spec $corner [dict get $options modes] $emit
            copadscan::report::write $spec
        }
        default { copadscan::fail cli "unknown step $command\n$usage" }
    }
}
