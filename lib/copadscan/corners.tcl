# Kit corners of the IBIS columns: rails, temperature and model lines
namespace eval copadscan::corners {
    variable columns {typ min max}

    # Liberty values against the condition name, in V and degrees C
    variable tolerance 1e-6
}

# Temperature and rails written in a condition name. In ff_ff_n40C_1v95_5v50
# n40C is -40 C, 1v95 is VCCD and 5v50 is VDDIO.
proc copadscan::corners::Condition {path condition} {
    set form {^[a-z]+_[a-z]+_(n?)([0-9]+)C_([0-9])v([0-9]{2})_([0-9])v([0-9]{2})$}
    if {![regexp $form $condition -> sign degrees core coreFraction io ioFraction]} {
        copadscan::fail corners "$path: condition $condition is not of the form PROCESS_PROCESS_TEMPC_VvVV_VvVV, as tt_tt_025C_1v80_3v30"
    }

    # Degrees are read with scan because expr takes 025 as octal.
    set temperature [scan $degrees %d]
    if {$sign eq "n"} {
        set temperature [expr {-$temperature}]
    }
    return [dict create temperature [expr {double($temperature)}] \
        VCCD [scan $core.$coreFraction %f] VDDIO [scan $io.$ioFraction %f]]
}

# Lines of the checked values
proc copadscan::corners::Lines {lib} {
    set path [dict get $lib path]
    set tree [dict get $lib tree]
    set attributes [copadscan::liberty::simple_attributes $path $tree]
    set lines [dict create nom_temperature [lindex [dict get $attributes nom_temperature] 1]]
    foreach child [lindex $tree 4] {
        lassign $child kind name arguments line
        if {$kind eq "complex" && $name eq "voltage_map"} {
            dict set lines [lindex $arguments 0] $line
        }
    }
    set group [lindex [copadscan::liberty::groups $tree operating_conditions] 0]
    set attributes [copadscan::liberty::simple_attributes $path $group]
    foreach name {temperature voltage} {
        dict set lines $name [lindex [dict get $attributes $name] 1]
    }
    return $lines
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
    set written [Condition $path $condition]
    set lib [copadscan::liberty::read $path]
    set library [copadscan::liberty::library $lib]
    set temperature [dict get $library nom_temperature]

    set conditions [dict get $library operating_conditions]
    if {[dict size $conditions] != 1} {
        copadscan::fail corners "$path: [dict size $conditions] operating_conditions groups, expected one"
    }
    set operating [lindex [dict values $conditions] 0]
    set operatingName [lindex [dict keys $conditions] 0]

    set rails [dict get $library voltage_map]
    foreach rail {VCCD VDDIO} {
        if {![dict exists $rails $rail]} {
            copadscan::fail corners "$path: voltage_map has no $rail"
        }
    }

    # Temperatures against each other
    variable tolerance
    set lines [Lines $lib]
    if {abs([dict get $operating temperature] - $temperature) > $tolerance} {
        copadscan::fail corners "$path:[dict get $lines temperature]: nom_temperature $temperature differs from operating_conditions $operatingName temperature [dict get $operating temperature]"
    }

    # Values against the condition name
    # The kit's operating_conditions voltage is the core rail VCCD.
    set checks [list \
        nom_temperature $temperature nom_temperature temperature C \
        "operating_conditions $operatingName temperature" [dict get $operating temperature] temperature temperature C \
        "voltage_map VCCD" [dict get $rails VCCD] VCCD VCCD V \
        "voltage_map VDDIO" [dict get $rails VDDIO] VDDIO VDDIO V \
        "operating_conditions $operatingName voltage" [dict get $operating voltage] voltage VCCD V]
    foreach {label value line quantity unit} $checks {
        set expected [dict get $written $quantity]
        if {abs($value - $expected) > $tolerance} {
            copadscan::fail corners "$path:[dict get $lines $line]: $label is $value, but condition $condition gives $quantity $expected $unit"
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
