# Kit corners of the IBIS columns: rails, temperature and model lines
namespace eval copadscan::corners {
    variable columns {typ min max}
}

# One IBIS column from its entry in the pad spec's corner map
proc copadscan::corners::column {cellname name entry} {
    variable columns
    if {$name ni $columns} {
        copadscan::fail corners "column $name is not one of [join $columns {, }]"
    }
    if {[catch {dict size $entry}]} {
        copadscan::fail corners "column $name: entry is not a dict: $entry"
    }
    foreach key [dict keys $entry] {
        if {$key ni {process condition}} {
            copadscan::fail corners "column $name: unknown key $key"
        }
    }
    foreach key {process condition} {
        if {![dict exists $entry $key] || [dict get $entry $key] eq ""} {
            copadscan::fail corners "column $name: no $key"
        }
    }
    set process [dict get $entry process]
    set condition [dict get $entry condition]

    set path [copadscan::liberty::path $cellname $condition]
    set library [copadscan::liberty::library [copadscan::liberty::read $path]]
    set temperature [dict get $library nom_temperature]

    # Temperature check
    set conditions [dict get $library operating_conditions]
    if {[dict size $conditions] != 1} {
        copadscan::fail corners "$path: [dict size $conditions] operating_conditions groups, expected one"
    }
    set operating [lindex [dict values $conditions] 0]
    if {[dict get $operating temperature] != $temperature} {
        copadscan::fail corners "$path: nom_temperature $temperature differs from operating_conditions [lindex [dict keys $conditions] 0] temperature [dict get $operating temperature]"
    }

    set rails [dict get $library voltage_map]
    foreach rail {VCCD VDDIO} {
        if {![dict exists $rails $rail]} {
            copadscan::fail corners "$path: voltage_map has no $rail"
        }
    }

    return [dict create column $name process $process condition $condition \
        liberty $path temperature $temperature rails $rails \
        vcc [dict get $rails VCCD] vddio [dict get $rails VDDIO]]
}

# Model lines
# The lines are those of the kit's .lib section for the process, with each
# include made absolute. Resistor and capacitor corners stay nominal because
# the section includes them itself.
proc copadscan::corners::model_lines {process} {
    set directory [file join [copadscan::liberty::kit_root] sky130A libs.tech combined]
    set path [file join $directory sky130.lib.spice]
    if {![file isfile $path]} {
        copadscan::fail corners "$path:0: no such file"
    }
    set lines {}
    set inside 0
    set found 0
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]

        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $process} {
                if {$found} {
                    copadscan::fail corners "$path:$number: section $process given twice"
                }
                set inside 1
                set found 1
                set opened $number
            }
            continue
        }

        switch -- $keyword {
            "" {
            }
            .endl {
                if {[llength $words] > 1 && [lindex $words 1] ne $process} {
                    copadscan::fail corners "$path:$number: .endl [lindex $words 1] closes section $process"
                }
                set inside 0
            }
            .param {
                lappend lines [join $words " "]
            }
            .include - .inc {
                if {[llength $words] != 2} {
                    copadscan::fail corners "$path:$number: .include takes one file"
                }
                set include [file join $directory [string trim [lindex $words 1] {"'}]]
                if {![file isfile $include]} {
                    copadscan::fail corners "$path:$number: included file $include does not exist"
                }
                lappend lines ".include $include"
            }
            default {
                if {[string index $keyword 0] ne "*"} {
                    copadscan::fail corners "$path:$number: unexpected line in section $process: $line"
                }
            }
        }
    }
    if {$inside} {
        copadscan::fail corners "$path:$number: section $process opened at line $opened has no .endl"
    }
    if {!$found} {
        copadscan::fail corners "$path:0: no .lib section $process"
    }
    return $lines
}

# Include paths of a SPICE text, in order
proc copadscan::corners::includes {text} {
    set paths {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ni {.include .inc}} {
            continue
        }
        if {[llength $words] != 2} {
            copadscan::fail corners "line $number: .include takes one file: $line"
        }
        lappend paths [string trim [lindex $words 1] {"'}]
    }
    return $paths
}
