# Flow steps: each reads the previous step's files under build/PAD and writes its own
namespace eval copadscan::steps {}

# Step times, kept so that budgets rest on measured figures
proc copadscan::steps::log_time {spec step corner seconds} {
    set path [copadscan::pad::build $spec times.tsv]
    file mkdir [file dirname $path]
    set channel [open $path a]
    puts $channel [join [list $step $corner [format %.1f $seconds] [clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ]] \t]
    close $channel
}

proc copadscan::steps::columns {spec only} {
    set columns {}
    dict for {column entry} [dict get $spec columns] {
        if {$only eq "" || [dict get $entry process] in $only || $column in $only} {
            lappend columns $column
        }
    }
    if {[llength $columns] == 0} {
        copadscan::fail steps "no column of [dict get $spec file] matches '$only'"
    }
    return $columns
}

# Step 1: netlist reader

proc copadscan::steps::netlist {spec} {
    set started [clock milliseconds]
    set cell [dict get $spec cell]
    set out [copadscan::pad::build $spec netlist]
    set parsed [copadscan::netlist::parse [dict get $spec netlist]]
    set substitutions [dict get $spec substitute]
    set flat [copadscan::netlist::flatten $parsed $cell $substitutions]
    set bins [copadscan::netlist::bins [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]
    copadscan::netlist::check_bins $flat $bins

    # Rails and domains from the typical column's Liberty
    set column [lindex [dict keys [dict get $spec columns]] 0]
    set corner [copadscan::corners::column $cell $column [dict get $spec columns $column]]
    set rails [dict get $corner rails]
    set lib [copadscan::liberty::read [dict get $corner liberty]]
    set related [copadscan::liberty::input_domains $lib $cell]

    set pad_nets [copadscan::netlist::pad_nets $flat [dict get $spec pad] $rails]
    set classes [copadscan::netlist::classify $flat $pad_nets $rails]
    set outputs {}
    foreach entry $classes {
        lassign $entry device class
        if {$class in {pullup pulldown}} {
            lappend outputs $device
        }
    }
    if {[llength $outputs] == 0} {
        copadscan::fail steps "no output FET found on the nets of [dict get $spec pad]"
    }
    set cone [copadscan::netlist::cone $flat $outputs $rails]

    # Cone domains against related_power_pin
    set rows {}
    set mismatches {}
    dict for {pin found} $cone {
        if {![dict exists $related $pin]} {
            copadscan::fail steps "cone pin $pin has no related_power_pin in [dict get $corner liberty]"
        }
        set power [dict get $related $pin]
        set expected [expr {[dict get $rails $power] > 2.5 ? "hv" : "core"}]
        if {$expected ne [dict get $found domain]} {
            lappend mismatches "$pin: first stage on [dict get $found first_rail] ([dict get $found domain]), Liberty $power ($expected)"
        }
        lappend rows [dict create pin $pin domain [dict get $found domain] \
            first_rail [dict get $found first_rail] related_power_pin $power]
    }
    if {[llength $mismatches]} {
        copadscan::fail steps "control domains differ from the Liberty: [join $mismatches {; }]"
    }
    copadscan::write_table [file join $out cone.tsv] {pin domain first_rail related_power_pin} $rows

    # Ports, pad devices, substitutions, prepared netlist and hash
    set ports {}
    foreach {port direction} [Port_directions $flat] {
        lappend ports [dict create port $port direction $direction]
    }
    copadscan::write_table [file join $out ports.tsv] {port direction} $ports
    set devices {}
    foreach entry $classes {
        lassign $entry name class
        set device [Device $flat $name]
        set params [dict get $device params]
        lappend devices [dict create device $name class $class model [dict get $device model] \
            w [expr {[dict exists $params w] ? [dict get $params w] : "-"}] \
            l [expr {[dict exists $params l] ? [dict get $params l] : "-"}]]
    }
    copadscan::write_table [file join $out pad_devices.tsv] {device class model w l} $devices
    set substituted {}
    foreach entry [copadscan::netlist::substituted $flat] {
        lappend substituted $entry
    }
    copadscan::write_table [file join $out substitutions.tsv] {name from to w l} $substituted
    copadscan::write_file [file join $out $cell.sp] [copadscan::netlist::write $parsed $cell $substitutions]
    copadscan::write_file [file join $out flat.sha256] [copadscan::netlist::hash $flat]\n
    log_time $spec netlist - [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "netlist: [llength [dict get $flat devices]] devices, [llength $outputs] output FETs, cone [join [dict keys $cone]]"
    foreach entry $substituted {
        puts "netlist: substituted [dict get $entry name]: [dict get $entry from] -> [dict get $entry to] (w=[dict get $entry w] l=[dict get $entry l])"
    }
}

proc copadscan::steps::Port_directions {flat} {
    set result {}
    foreach port [dict get $flat ports] {
        set name [dict get $port name]
        set direction [dict get $port direction]
        if {$direction eq ""} {
            copadscan::fail steps "port $name of [dict get $flat top] has no *.PININFO direction"
        }
        lappend result $name $direction
    }
    return $result
}

proc copadscan::steps::Device {flat name} {
    foreach device [dict get $flat devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    copadscan::fail steps "no device $name"
}

# Step 2: sensitiser

proc copadscan::steps::sensitise {spec only emit} {
    set started [clock milliseconds]
    set columns [columns $spec $only]
    set contexts [dict create]
    foreach column [lsort -unique [concat [lindex [dict keys [dict get $spec columns]] 0] $columns]] {
        dict set contexts $column [copadscan::sensitise::context $spec $column]
    }

    # Holds and enables, one transient session per corner
    # The written states come from the first column's arcs, so that every
    # corner runs the same stimulus. The ss Liberty names more settings.
    set written [copadscan::sensitise::hold_states [dict get $contexts [lindex [dict keys [dict get $spec columns]] 0]]]
    set controls [dict create]
    foreach column $columns {
        dict set controls $column [copadscan::sensitise::hold_control [dict get $contexts $column] $written]
    }
    set folders [Sessions $spec $contexts $controls tran holds $emit]
    set classes [dict create]
    set domains [Domains $spec]
    set enable {}
    foreach column $columns folder $folders {
        set found [copadscan::sensitise::hold_classes $written [Results $folder]]
        dict set classes $column $found
        copadscan::sensitise::margin_check [concat {*}[lmap {pin class} $found {
            list [dict get $class current_a] [dict get $class current_b]
        }]]
        set this [copadscan::sensitise::ibis_enable $found $domains]
        if {$enable ne "" && $this ne $enable} {
            copadscan::fail sensitise "the IBIS enable differs between corners: $enable and $this"
        }
        set enable $this
    }
    set reference [Holds [dict get $classes [lindex $columns 0]]]
    foreach column $columns {
        set held [Holds [dict get $classes $column]]
        if {$held ne $reference} {
            copadscan::fail sensitise "holds and enables differ between corners: $reference at [lindex $columns 0], $held at $column"
        }
    }

    # Drive vectors, input states and single-pin flips, one .op session per corner
    set plans [dict create]
    set controls [dict create]
    foreach column $columns {
        set context [dict get $contexts $column]
        set plan [copadscan::sensitise::vector_plan $context $enable [dict get $classes $column]]
        dict set plans $column $plan
        dict set controls $column [copadscan::sensitise::vector_control $context $plan]
    }
    set folders [Sessions $spec $contexts $controls op vectors $emit]

    # Per-corner results and figures
    set corner_results {}
    set corner_modes {}
    foreach column $columns folder $folders {
        set context [dict get $contexts $column]
        set plan [dict get $plans $column]
        set result [copadscan::sensitise::corner_rows $context $plan [Results $folder]]
        lappend corner_results $result
        set modes_here [copadscan::sensitise::corner_modes $context $plan $result]
        lappend corner_modes $modes_here
        set found [copadscan::sensitise::drive_modes $context $plan [list $modes_here]]
        set polarity [copadscan::sensitise::polarity_mismatches [dict get $context reference] $enable [dict get $found modes]]
        set flips [copadscan::sensitise::flip_changes $plan $result]
        set mode [copadscan::sensitise::mode_mismatches [dict get $context arcs all] $enable \
            [dict get $found modes] [dict get $found unsteady]]
        Write_corner $context $plan [dict get $classes $column] $result $found $polarity $mode $flips
        puts "sensitise [dict get $context corner]: polarity_mismatches [dict get $polarity count], mode_mismatches [dict get $mode count], [llength [dict get $found modes]] drive modes"
    }

    set corner_names {}
    foreach column $columns {
        lappend corner_names [dict get $contexts $column corner]
    }
    log_time $spec sensitise [join $corner_names ,] [expr {([clock milliseconds] - $started) / 1000.0}]

    # Table and modes over every column. A run of some corners only, such as
    # the fault build at tt, must not overwrite the whole pad's table.
    if {![complete $spec $columns]} {
        puts "sensitise: [join $corner_names ,] only; sensitisation.tsv and modes.tsv need every column and are left as they were"
        return
    }
    set context [dict get $contexts [lindex $columns 0]]
    set plan [dict get $plans [lindex $columns 0]]
    set table_columns [concat [dict get $context drive] [dict get $plan remaining]]
    set rows [copadscan::sensitise::table_rows $table_columns [dict get $context start] $corner_results]
    set merged [copadscan::sensitise::merge $rows]
    set found [copadscan::sensitise::drive_modes $context $plan $corner_modes]
    Write_sensitisation $spec $corner_names $table_columns $merged
    Write_modes $spec $corner_names $plan $found
}

# True when the columns run are all the columns of the pad spec
proc copadscan::steps::complete {spec columns} {
    return [expr {[lsort -unique $columns] eq [lsort -unique [dict keys [dict get $spec columns]]]}]
}

proc copadscan::steps::Domains {spec} {
    set domains [dict create]
    foreach row [copadscan::read_table [copadscan::pad::build $spec netlist cone.tsv]] {
        dict set domains [dict get $row pin] [dict get $row domain]
    }
    return $domains
}

# One ngspice session per corner, run in the pool; returns the cache folders
proc copadscan::steps::Sessions {spec contexts controls kind name emit} {
    set jobs {}
    dict for {column control} $controls {
        set context [dict get $contexts $column]
        lappend jobs [copadscan::spice::job [copadscan::sensitise::deck $context $kind [dict get $control text]] \
            -tags [dict get $control tags] -label "sensitise $name [dict get $context corner]"]
    }
    set folders [copadscan::spice::run $jobs -emit $emit -progress "sensitise $name"]
    Deck_times $spec $folders
    return $folders
}

# Hold and enable classes of every flipped pin, for comparing corners
proc copadscan::steps::Holds {classes} {
    set result {}
    dict for {pin class} $classes {
        lappend result $pin [dict get $class hold] [dict get $class enable]
    }
    return $result
}

# ngspice time of each deck of a step, as measured when it ran
proc copadscan::steps::Deck_times {spec folders} {
    set path [copadscan::pad::build $spec deck_times.tsv]
    set times [dict create]
    if {[file exists $path]} {
        foreach line [split [string trim [copadscan::read_file $path]] \n] {
            lassign [split $line \t] label seconds
            dict set times $label $seconds
        }
    }
    foreach folder $folders {
        set expect [copadscan::read_file [file join $folder expect.txt]]
        set seconds [string trim [copadscan::read_file [file join $folder seconds]]]
        dict set times [dict get $expect label] $seconds
    }
    set text ""
    foreach label [lsort [dict keys $times]] {
        append text "$label\t[dict get $times $label]\n"
    }
    copadscan::write_file $path $text
}

# Tagged results as a dict tag -> name -> value
proc copadscan::steps::Results {folder} {
    set results [dict create]
    foreach entry [copadscan::spice::results $folder] {
        lassign $entry tag values
        dict set results $tag $values
    }
    return $results
}

proc copadscan::steps::Write_corner {context plan classes result found polarity mode flips} {
    set spec [dict get $context spec]
    set corner [dict get $context corner]
    set out [copadscan::pad::build $spec $corner]
    copadscan::write_file [file join $out netlist.sha256] [dict get $context hash]\n
    copadscan::write_file [file join $out models.spice] [join [dict get $context models] \n]\n

    set rows {}
    foreach row [dict get $result rows] {
        lappend rows [dict create tag [dict get $row tag] kind [dict get $row kind] \
            setting [copadscan::sensitise::setting_text [dict get $row setting]] \
            current [dict get $row current] state [dict get $row state] \
            strength [Ohms [dict get $row strength]] input [dict get $row input]]
    }
    copadscan::write_table [file join $out vectors.tsv] {tag kind setting current state strength input} $rows

    set rows {}
    dict for {pin class} $classes {
        lappend rows [dict create pin $pin a [dict get $class a] b [dict get $class b] \
            hold [dict get $class hold] enable [dict get $class enable]]
    }
    copadscan::write_table [file join $out holds.tsv] {pin a b hold enable} $rows

    set margin [dict get $result margin]
    set text ""
    append text "polarity_mismatches\t[dict get $polarity count]\n"
    append text "mode_mismatches\t[dict get $mode count]\n"
    append text "weakest_drive_a\t[dict get $margin weakest]\n"
    append text "largest_released_a\t[dict get $margin leakiest]\n"
    append text "flip_changes\t[llength $flips]\n"
    append text "enable_note\t[dict get $plan enable] is the IBIS enable, [copadscan::sensitise::enable_polarity [dict get $plan on]]\n"
    foreach note [dict get $polarity notes] {
        append text "polarity_note\t$note\n"
    }
    foreach note [dict get $mode notes] {
        append text "mode_note\t$note\n"
    }
    foreach note $flips {
        append text "flip_note\t$note\n"
    }
    copadscan::write_file [file join $out figures.tsv] $text
}

proc copadscan::steps::Ohms {value} {
    if {$value eq "-"} {
        return -
    }
    return [format %.4g $value]
}

proc copadscan::steps::Write_sensitisation {spec corners columns rows} {
    set header $columns
    foreach corner $corners {
        lappend header $corner.state $corner.input $corner.strength_ohm
    }
    set text "# Generated by `bin/copadscan sensitise`; do not edit.\n"
    append text [join $header \t]\n
    foreach row $rows {
        set fields [dict get $row pins]
        foreach corner [dict get $row corners] {
            set strength -
            if {[dict get $corner state] ne "high-Z"} {
                set least [dict get $corner least]
                set greatest [dict get $corner greatest]
                set strength [Ohms $least]
                if {[Ohms $greatest] ne $strength} {
                    set strength "$strength..[Ohms $greatest]"
                }
            }
            lappend fields [dict get $corner state] [dict get $corner input] $strength
        }
        append text [join $fields \t]\n
    }
    copadscan::write_file [copadscan::pad::build $spec sensitisation.tsv] $text
}

proc copadscan::steps::Write_modes {spec corners plan found} {
    set header [concat [dict get $plan modes] {model_type polarity enable out_1 out_0}]
    foreach corner $corners {
        lappend header $corner.r_up_ohm $corner.r_down_ohm
    }
    set text "# Generated by `bin/copadscan sensitise`; do not edit.\n"
    append text [join $header \t]\n
    foreach mode [dict get $found modes] {
        set fields [dict values [dict get $mode setting]]
        lappend fields [join [dict get $mode model_type] /] [join [dict get $mode polarity] /] \
            [dict get $mode enable_polarity] [dict get $mode high] [dict get $mode low]
        foreach up [Pad [dict get $mode r_up] [llength $corners]] down [Pad [dict get $mode r_down] [llength $corners]] {
            lappend fields [Ohms $up] [Ohms $down]
        }
        append text [join $fields \t]\n
    }
    copadscan::write_file [copadscan::pad::build $spec modes.tsv] $text
}

proc copadscan::steps::Pad {values count} {
    while {[llength $values] < $count} {
        lappend values -
    }
    return $values
}
