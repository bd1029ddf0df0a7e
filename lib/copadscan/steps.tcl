# Flow steps: each reads the previous step's files under build/PAD and writes its own
namespace eval copadscan::steps {}

# Step times, kept so that budgets rest on measured figures, with the commit
# and tree state each step ran from, so that a report names the code of its
# results and not only of its own run
proc copadscan::steps::log_time {spec step corner seconds} {
    lassign [copadscan::report::source_state] commit tree
    set path [copadscan::pad::build $spec times.tsv]
    file mkdir [file dirname $path]
    set channel [open $path a]
    puts $channel [join [list $step $corner [format %.1f $seconds] \
        [clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ] $commit $tree] \t]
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
    set folder [copadscan::pad::build $spec netlist]
    file delete -force $folder
    set out $folder.partial[pid]
    file delete -force $out
    try {
        set counts [Prepare $spec $out]
        Write_sources $spec [file join $out sources.tsv]
        file rename $out $folder
    } on error {message options} {
        file delete -force $out
        return -options $options $message
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    log_time $spec netlist - $seconds
    lassign $counts devices outputs cone substituted
    puts "netlist: $devices devices, $outputs output FETs, cone [join $cone]"
    foreach entry $substituted {
        puts "netlist: substituted [dict get $entry name]: [dict get $entry from] -> [dict get $entry to] (w=[dict get $entry w] l=[dict get $entry l])"
    }
    if {[dict exists $spec layout]} {
        set figures [dict create]
        foreach row [copadscan::read_table [file join $folder extraction.tsv]] {
            dict set figures [dict get $row item] [dict get $row value]
        }
        puts [format "netlist: layout extracted by magic %s%s, %d devices and %d capacitors kept, %d capacitors on nodes without a device dropped; netgen matched %d devices and %d nets with %d declared property differences; the decks simulate the %s" \
            [dict get $figures magic] [expr {[dict get $figures cached] ? " (cached)" : ""}] \
            [dict get $figures devices] [dict get $figures capacitors] [dict get $figures floating_capacitors] \
            [dict get $figures compared_devices] [dict get $figures compared_nets] [dict get $figures property_differences] \
            [expr {[copadscan::pad::simulates $spec] eq "layout" ? "extraction" : "netlist"}]]
    }
    puts [format "netlist: took %.1f s" $seconds]
}

# Tables, prepared netlist and hash of the netlist step, written into out
proc copadscan::steps::Prepare {spec out} {
    set cell [dict get $spec cell]
    set parsed [copadscan::netlist::parse [dict get $spec netlist]]
    set substitutions [dict get $spec substitute]
    set flat [copadscan::netlist::flatten $parsed $cell $substitutions]
    set bins [copadscan::netlist::bins [file join [copadscan::liberty::kit_root] sky130A libs.tech combined continuous models_fet.spice]]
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

    # Simulated netlist, the schematic's own or the layout's extraction
    if {[dict exists $spec layout]} {
        set extracted [Extraction $spec $parsed $out]
    }
    if {[copadscan::pad::simulates $spec] eq "layout"} {
        set simulated [copadscan::netlist::parse $extracted]
        set simulated_flat [copadscan::netlist::flatten $simulated $cell {}]
        copadscan::netlist::check_bins $simulated_flat $bins
        copadscan::write_file [file join $out $cell.sp] [copadscan::netlist::write $simulated $cell {}]
        copadscan::write_file [file join $out flat.sha256] [copadscan::netlist::hash $simulated_flat]\n
    } else {
        copadscan::write_file [file join $out $cell.sp] [copadscan::netlist::write $parsed $cell $substitutions]
        copadscan::write_file [file join $out flat.sha256] [copadscan::netlist::hash $flat]\n
    }
    return [list [llength [dict get $flat devices]] [llength $outputs] [dict keys $cone] $substituted]
}

# Extraction of the pad's layout, its comparison with the schematic and the
# merged netlist for simulation, out/extracted.sp, whose path it returns. The
# figures go to out/extraction.tsv, the declared differences with their
# counts to out/differences.tsv and the matched substitutions to
# out/layout_substitutions.tsv.
proc copadscan::steps::Extraction {spec parsed out} {
    set cell [dict get $spec cell]
    set folder [file join $out extract]
    file mkdir $folder
    set files [copadscan::extract::netlists [dict get $spec layout] [dict get $spec mag_path] $folder]
    set written [file join $out extracted.sp]
    set groups [copadscan::extract::check_merge [dict get $files unmerged] [dict get $files merged]]

    # Comparison on every finger
    set schematic [file join $folder schematic.sp]
    copadscan::write_file $schematic [copadscan::netlist::write $parsed $cell {}]
    set declared {}
    foreach difference [dict get $spec differences] {
        # A malformed entry goes as it is, for the comparison to name
        if {![catch {dict size $difference}]} {
            dict set difference where "[dict get $spec file]: differences"
        }
        lappend declared $difference
    }
    set comparison [copadscan::compare::run [dict get $files unmerged] $schematic $cell $declared [file join $folder compare]]

    # Simulated netlist
    set substitutions {}
    foreach entry [dict get $spec substitute] {
        if {[dict exists $entry layout]} {
            lappend substitutions $entry
        }
    }
    set ports [dict get [copadscan::netlist::Lookup $parsed $cell] ports]
    set simulated [copadscan::extract::simulated [dict get $files merged] $cell $ports $substitutions [dict get $files version]]
    copadscan::write_file $written [dict get $simulated text]
    copadscan::write_table [file join $out layout_substitutions.tsv] {merged finger model to schematic} \
        [Layout_matches $substitutions [dict get $simulated replaced] $files $comparison]

    set rows {}
    foreach {item value} [list \
            magic [dict get $files version] \
            key [dict get $files key] \
            cached [dict get $files cached] \
            layout_cells [dict get $files cells] \
            feedback_errors [dict get $files feedback_errors] \
            no_such_node [dict get $files no_such_node] \
            merged_groups $groups \
            devices [dict get $simulated devices] \
            capacitors [dict get $simulated capacitors] \
            floating_capacitors [dict get $simulated floating] \
            zero_capacitors [dict get $simulated zero] \
            compared_devices [dict get $comparison devices] \
            compared_nets [dict get $comparison nets] \
            property_differences [llength [dict get $comparison differences]]] {
        lappend rows [dict create item $item value $value]
    }
    copadscan::write_table [file join $out extraction.tsv] {item value} $rows

    # Declared differences with the count that netgen reported under each
    set counts [lrepeat [llength [dict get $spec differences]] 0]
    foreach difference [dict get $comparison differences] {
        set index [dict get $difference declaration]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    set rows {}
    foreach declared [dict get $spec differences] count $counts {
        lappend rows [dict create model [dict get $declared model] property [dict get $declared property] \
            schematic [dict get $declared schematic] layout [join [dict get $declared layout] " to "] \
            found $count reason [dict get $declared reason]]
    }
    copadscan::write_table [file join $out differences.tsv] {model property schematic layout found reason} $rows
    return $written
}

# Each substituted merged line, the finger of the unmerged extraction with
# its model and nodes, and the schematic device that the comparison matched
# to that finger.
proc copadscan::steps::Layout_matches {substitutions replaced files comparison} {
    set merged [copadscan::extract::read_subckt [dict get $files merged]]
    set unmerged [copadscan::extract::read_subckt [dict get $files unmerged]]
    set fingers [dict create]
    foreach element [dict get $unmerged elements] {
        lassign $element number fields
        set device [copadscan::extract::device $fields [dict get $files unmerged]:$number]
        if {[dict get $device kind] eq "device"} {
            dict lappend fingers [list [string tolower [dict get $device model]] [dict get $device nodes]] [lindex $fields 0]
        }
    }
    set schematic [dict create]
    foreach difference [dict get $comparison differences] {
        dict set schematic [dict get $difference layout] [dict get $difference schematic]
    }
    set rows {}
    dict for {index names} $replaced {
        set substitution [lindex $substitutions $index]
        foreach element [dict get $merged elements] {
            lassign $element number fields
            if {[lindex $fields 0] ni $names} {
                continue
            }
            set device [copadscan::extract::device $fields [dict get $files merged]:$number]
            set group [list [string tolower [dict get $substitution from]] [dict get $device nodes]]
            set matched [expr {[dict exists $fingers $group] ? [dict get $fingers $group] : {}}]
            if {[llength $matched] != 1} {
                copadscan::fail steps "[dict get $files merged]: substituted line [lindex $fields 0] stands for [llength $matched] fingers of [dict get $substitution from] in [dict get $files unmerged], where one was expected"
            }
            set finger [lindex $matched 0]
            # netgen names the pair only where a property differs
            set label "[dict get $substitution from]:[string range $finger 1 end]"
            set match [expr {[dict exists $schematic $label] ? [dict get $schematic $label] : "-"}]
            lappend rows [dict create merged [lindex $fields 0] finger $finger model [dict get $substitution from] \
                to [dict get $substitution to] schematic $match]
        }
    }
    return $rows
}

# Inputs of the netlist step

# The netlist step records the SHA-256 of the netlist, the layout's top cell
# and the pad spec it read, and every later step compares them with the
# files as they are now.
proc copadscan::steps::Source_files {spec} {
    set files [list netlist [file normalize [dict get $spec netlist]] pad_spec [file normalize [dict get $spec file]]]
    if {[dict exists $spec layout]} {
        lappend files layout [file normalize [dict get $spec layout]]
    }
    return $files
}

proc copadscan::steps::Source_digests {files} {
    dict for {role path} $files {
        if {![file isfile $path]} {
            copadscan::fail steps "$path: no such file"
        }
    }
    set digests [copadscan::spice::digest_files [lsort -unique [dict values $files]]]
    return [dict map {role path} $files {dict get $digests $path}]
}

proc copadscan::steps::Write_sources {spec path} {
    set files [Source_files $spec]
    set digests [Source_digests $files]
    set rows {}
    dict for {role file} $files {
        lappend rows [dict create role $role path $file sha256 [dict get $digests $role]]
    }
    copadscan::write_table $path {role path sha256} $rows
}

proc copadscan::steps::check_sources {spec} {
    set path [copadscan::pad::build $spec netlist sources.tsv]
    set command "bin/copadscan netlist [dict get $spec file]"
    if {![file exists $path]} {
        copadscan::fail steps "$path: no such file, so the netlist step has not run on this build; run $command"
    }
    set recorded [dict create]
    foreach row [copadscan::read_table $path] {
        foreach name {role path sha256} {
            if {![dict exists $row $name]} {
                copadscan::fail steps "$path: no column $name; run $command"
            }
        }
        dict set recorded [dict get $row role] $row
    }
    set files [Source_files $spec]
    set digests [Source_digests $files]
    set changed {}
    dict for {role file} $files {
        if {![dict exists $recorded $role]} {
            copadscan::fail steps "$path: no row $role; run $command"
        }
        set was [dict get $recorded $role sha256]
        if {[dict get $digests $role] ne $was} {
            lappend changed "$file has sha256 [dict get $digests $role], and the netlist step read [dict get $recorded $role path] with sha256 $was"
        }
    }
    if {[llength $changed]} {
        copadscan::fail steps "the prepared netlist in [file dirname $path] was made from other inputs than the pad spec names now:\n  [join $changed "\n  "]\nrun $command"
    }
}

# The pad-wide sensitisation table and drive modes, which only a run of
# every column writes. A missing one names the corners still to run.
proc copadscan::steps::require_tables {spec} {
    set build [copadscan::pad::build $spec]
    set done {}
    dict for {column entry} [dict get $spec columns] {
        if {[file exists [file join $build [dict get $entry process] figures.tsv]]} {
            lappend done [dict get $entry process]
        }
    }
    set command "bin/copadscan sensitise [dict get $spec file]"
    foreach name {sensitisation.tsv modes.tsv} {
        set path [file join $build $name]
        if {[file exists $path]} {
            continue
        }
        if {[llength $done] == 0} {
            copadscan::fail steps "$path: no such file, because the sensitiser has not run on this build; run $command"
        }
        copadscan::fail steps "$path: no such file; the sensitiser has results at [join $done {, }], but only a run of every corner writes this file, and the corners already run come from the cache: run $command"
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
    Remove_sensitiser_outputs $spec $columns
    set run [sensitiser_runs $spec $columns $emit {} 1]

    foreach column $columns {
        set context [dict get $run contexts $column]
        set figures [dict get $run figures $column]
        Write_corner $context [dict get $run plans $column] [dict get $run classes $column] \
            [dict get $run results $column] $figures
        puts "sensitise [dict get $context corner]: polarity_mismatches [dict get $figures polarity count], mode_mismatches [dict get $figures mode count], input_mismatches [dict get $figures input count], [llength [dict get $figures modes]] drive modes"
    }
    set corner_names [lmap column $columns {dict get $run contexts $column corner}]
    log_time $spec sensitise [join $corner_names ,] [expr {([clock milliseconds] - $started) / 1000.0}]

    # Table and modes over every column. A run of some corners only, such as
    # the fault build at tt, must not overwrite the whole pad's table.
    if {![complete $spec $columns]} {
        puts "sensitise: [join $corner_names ,] only; sensitisation.tsv and modes.tsv need every column and are left as they were"
        return
    }
    set first [lindex $columns 0]
    set table_columns [dict get $run table_columns]
    set rows [copadscan::sensitise::table_rows $table_columns \
        [dict get $run contexts $first start] [lmap column $columns {dict get $run results $column}]]
    Write_sensitisation $spec $corner_names $table_columns [copadscan::sensitise::merge $rows]
    Write_modes $spec $corner_names [dict get $run plans $first] [dict get $run found]
}

# A step that fails must leave no earlier figures that a later step would
# take for its own, so the outputs of the corners run go first.
proc copadscan::steps::Remove_sensitiser_outputs {spec columns} {
    foreach column $columns {
        set folder [copadscan::pad::build $spec [dict get $spec columns $column process]]
        foreach name {netlist.sha256 models.spice vectors.tsv holds.tsv figures.tsv} {
            file delete -force [file join $folder $name]
        }
    }
    if {[complete $spec $columns]} {
        file delete -force [copadscan::pad::build $spec sensitisation.tsv] [copadscan::pad::build $spec modes.tsv]
    }
}

# The sensitiser's runs and figures for the columns given, through the cache.
# The bench passes signoff's netlist and ports in override, and record 0 so
# that nothing under build/PAD is written.
proc copadscan::steps::sensitiser_runs {spec columns emit override record} {
    set typical [lindex [dict keys [dict get $spec columns]] 0]
    set contexts [dict create]
    foreach column [lsort -unique [concat $typical $columns]] {
        dict set contexts $column [dict merge [copadscan::sensitise::context $spec $column] $override]
    }

    # Holds and enables, one transient session per flipped pin and corner
    # The written states come from the first column's arcs, so that every
    # corner runs the same stimulus. The ss Liberty names more settings.
    set written [copadscan::sensitise::hold_states [dict get $contexts $typical]]
    set controls [dict create]
    foreach column $columns {
        dict set controls $column [copadscan::sensitise::hold_controls [dict get $contexts $column] $written]
    }
    set folders [Sessions $spec $contexts $controls tran holds $emit $record]
    set classes [dict create]
    set enables [dict create]
    set domains [Domains $spec]
    foreach column $columns {
        set found [copadscan::sensitise::hold_classes $written [Merged_results [dict get $folders $column]]]
        dict set classes $column $found
        copadscan::sensitise::margin_check [concat {*}[lmap {pin class} $found {
            list [dict get $class current_a] [dict get $class current_b]
        }]]
        dict set enables $column [copadscan::sensitise::ibis_enable $found $domains]
    }
    set enable [copadscan::sensitise::same_over_corners $classes $enables]

    # Drive vectors, single-pin flips and receivers, in sweep sessions of a
    # fixed number of vectors each
    set plans [dict create]
    set controls [dict create]
    foreach column $columns {
        set context [dict get $contexts $column]
        set plan [copadscan::sensitise::vector_plan $context $enable [dict get $classes $column]]
        dict set plans $column $plan
        dict set controls $column [copadscan::sensitise::vector_controls $context $plan]
    }
    set folders [Sessions $spec $contexts $controls sweep vectors $emit $record]

    # Rows and modes of each corner, then the modes over all corners run
    set results [dict create]
    set corner_modes [dict create]
    foreach column $columns {
        set context [dict get $contexts $column]
        set plan [dict get $plans $column]
        set vector_results [Merged_results [dict get $folders $column]]
        copadscan::sensitise::continuation_check [dict get $plan vectors] $vector_results
        set result [copadscan::sensitise::corner_rows $context $plan $vector_results \
            $written [dict get $classes $column]]
        dict set results $column $result
        dict set corner_modes $column [copadscan::sensitise::corner_modes $context $plan $result]
    }
    set context [dict get $contexts [lindex $columns 0]]
    set plan [dict get $plans [lindex $columns 0]]
    set found [copadscan::sensitise::drive_modes $context $plan [dict values $corner_modes]]
    set table_columns [copadscan::sensitise::table_columns $context $plan]

    # Figures of each corner against its own Liberty
    set figures [dict create]
    foreach column $columns {
        set context [dict get $contexts $column]
        set plan [dict get $plans $column]
        set result [dict get $results $column]
        set here [copadscan::sensitise::drive_modes $context $plan [list [dict get $corner_modes $column]]]
        set modes [dict get $here modes]
        set rows [copadscan::sensitise::merge [copadscan::sensitise::table_rows $table_columns \
            [dict get $context start] [list $result]]]
        dict set figures $column [dict create modes $modes \
            polarity [copadscan::sensitise::polarity_mismatches [dict get $context reference] $enable $modes] \
            mode [copadscan::sensitise::mode_mismatches [dict get $context arcs all] $enable \
                $modes [dict get $found unsteady]] \
            input [copadscan::sensitise::input_mismatches $context $table_columns $rows] \
            flips [copadscan::sensitise::flip_changes $plan $result]]
    }
    return [dict create contexts $contexts plans $plans classes $classes results $results \
        found $found figures $figures table_columns $table_columns enable $enable]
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

# ngspice sessions of each corner, run in the pool. controls holds a list of
# session controls per column; the result holds a list of cache folders per
# column, in the same order. A session's label ends in its control's part,
# or in its number when there are several and the control names none.
proc copadscan::steps::Sessions {spec contexts controls kind name emit {record 1}} {
    set times [Known_times $spec]
    set jobs {}
    set owners {}
    dict for {column parts} $controls {
        set context [dict get $contexts $column]
        set part 0
        foreach control $parts {
            incr part
            set label "sensitise $name [dict get $context corner]"
            if {[dict exists $control part]} {
                append label " [dict get $control part]"
            } elseif {[llength $parts] > 1} {
                append label " $part"
            }
            set cost [expr {[dict exists $times $label] ? [dict get $times $label] : 1.0}]
            lappend jobs [copadscan::spice::job [copadscan::sensitise::deck $context $kind $control] \
                -tags [dict get $control tags] -label $label -cost $cost]
            lappend owners $column
        }
    }
    set folders [copadscan::spice::run $jobs -emit $emit -progress "sensitise $name"]
    if {$record} {
        Deck_times $spec $folders
        Record_ngspice $spec
    }
    set result [dict create]
    foreach column $owners folder $folders {
        dict lappend result $column $folder
    }
    return $result
}

# The ngspice version of the build's runs, for the report, which runs none
proc copadscan::steps::Record_ngspice {spec} {
    copadscan::write_file [copadscan::pad::build $spec ngspice.txt] [copadscan::spice::version]\n
}

# Tagged results of several sessions as one dict tag -> name -> value
proc copadscan::steps::Merged_results {folders} {
    set results [dict create]
    foreach folder $folders {
        dict for {tag values} [Results $folder] {
            if {[dict exists $results $tag]} {
                copadscan::fail steps "tag $tag is printed by two sessions"
            }
            dict set results $tag $values
        }
    }
    return $results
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

proc copadscan::steps::Write_corner {context plan classes result figures} {
    set spec [dict get $context spec]
    set corner [dict get $context corner]
    set out [copadscan::pad::build $spec $corner]
    copadscan::write_file [file join $out netlist.sha256] [dict get $context hash]\n
    copadscan::write_file [file join $out models.spice] [join [dict get $context models] \n]\n

    set rows {}
    foreach row [dict get $result rows] {
        set written -
        if {[dict size [dict get $row written]] > 0} {
            set written [copadscan::sensitise::setting_text [dict get $row written]]
        }
        lappend rows [dict create tag [dict get $row tag] kind [dict get $row kind] \
            setting [copadscan::sensitise::setting_text [dict get $row setting]] written $written \
            current [dict get $row current] state [dict get $row state] \
            strength [Ohms [dict get $row strength]] input [dict get $row input]]
    }
    copadscan::write_table [file join $out vectors.tsv] {tag kind setting written current state strength input} $rows

    set rows {}
    dict for {pin class} $classes {
        set row [dict create pin $pin]
        foreach name {a b hold enable inlow_a inhigh_a inlow_b inhigh_b} {
            dict set row $name [dict get $class $name]
        }
        lappend rows $row
    }
    copadscan::write_table [file join $out holds.tsv] {pin a b hold enable inlow_a inhigh_a inlow_b inhigh_b} $rows

    set polarity [dict get $figures polarity]
    set mode [dict get $figures mode]
    set input [dict get $figures input]
    set margin [dict get $result margin]
    set senses [lsort -unique [lmap found [dict get $figures modes] {dict get $found enable_polarity}]]
    set text ""
    append text "polarity_mismatches\t[dict get $polarity count]\n"
    append text "mode_mismatches\t[dict get $mode count]\n"
    append text "input_mismatches\t[dict get $input count]\n"
    append text "weakest_drive_a\t[dict get $margin weakest]\n"
    append text "largest_released_a\t[dict get $margin leakiest]\n"
    append text "flip_changes\t[llength [dict get $figures flips]]\n"
    append text "enable_note\t[dict get $plan enable] is the IBIS enable, [join $senses /] as simulated\n"
    foreach {name notes} [list polarity_note [dict get $polarity notes] mode_note [dict get $mode notes] \
            input_note [dict get $input notes] declared_note [dict get $input declared] \
            held_note [dict get $input held] flip_note [dict get $figures flips]] {
        foreach note $notes {
            append text "$name\t$note\n"
        }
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
    set header [concat $columns written]
    foreach corner $corners {
        lappend header $corner.state $corner.input $corner.strength_ohm
    }
    set text "# Generated by `bin/copadscan sensitise`; do not edit.\n"
    append text [join $header \t]\n
    foreach row $rows {
        set fields [dict get $row pins]
        if {[dict get $row held]} {
            lappend fields [copadscan::sensitise::setting_text [dict get $row written]]
        } else {
            lappend fields -
        }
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
            lappend fields [copadscan::sensitise::table_state [dict get $corner state] [dict get $corner input]] \
                [dict get $corner input] $strength
        }
        append text [join $fields \t]\n
    }
    copadscan::write_file [copadscan::pad::build $spec sensitisation.tsv] $text
}

proc copadscan::steps::Write_modes {spec corners plan found} {
    set header [concat [dict get $plan modes] {model_type polarity enable enable_pin released out_1 out_0}]
    foreach corner $corners {
        lappend header $corner.r_up_ohm $corner.r_down_ohm
    }
    set text "# Generated by `bin/copadscan sensitise`; do not edit.\n"
    append text [join $header \t]\n
    foreach mode [dict get $found modes] {
        set fields [dict values [dict get $mode setting]]
        lappend fields [join [dict get $mode model_type] /] [join [dict get $mode polarity] /] \
            [join [dict get $mode enable_polarity] /] [dict get $plan enable] [dict get $mode released] \
            [dict get $mode high] [dict get $mode low]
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

# Step 3: I-V and clamp extractor

proc copadscan::steps::iv {spec only choice emit} {
    set started [clock milliseconds]
    set build [copadscan::pad::build $spec]
    set columns [columns $spec $only]
    set all_columns [dict keys [dict get $spec columns]]
    set limits [dict create error [copadscan::spec_limit iv_error] window [copadscan::spec_limit iv_window]]

    require_tables $spec
    set modes [copadscan::iv::select [copadscan::iv::read_modes [file join $build modes.tsv]] \
        [dict get $spec sample] $choice [dict get $spec file]]
    set table [copadscan::iv::read_sensitisation [file join $build sensitisation.tsv]]
    Remove_iv_outputs $spec $columns $modes

    # Contexts and ranges over every column of the pad
    set contexts [dict create]
    set vddios [dict create]
    foreach column $all_columns {
        set context [copadscan::sensitise::context $spec $column]
        dict set contexts $column $context
        dict set vddios $column [dict get $context vddio]
    }
    set ranges [copadscan::iv::ranges [dict values $vddios]]
    lassign [dict get $ranges sweep] first last

    # The half-rail check compares with the sensitiser's run of the same
    # netlist at each corner.
    set hash [string trim [copadscan::read_file [file join $build netlist flat.sha256]]]
    foreach column $columns {
        set corner [dict get $contexts $column corner]
        set path [file join $build $corner netlist.sha256]
        if {![file exists $path] || [string trim [copadscan::read_file $path]] ne $hash} {
            copadscan::fail iv "the sensitiser's results at $corner are not of the current netlist; run bin/copadscan sensitise --corner $corner first"
        }
    }

    # Decks: the three sweeps and the off-grid points of every corner and mode
    set times [Known_times $spec]
    set jobs {}
    set work {}
    foreach column $columns {
        set context [dict get $contexts $column]
        set corner [dict get $context corner]
        set points [copadscan::iv::check_points $ranges [dict get $context vddio]]
        set voltages [copadscan::iv::check_voltages $points [dict get $context vddio]]
        foreach mode $modes {
            set controls [copadscan::iv::controls $table [dict get $context start] [dict get $context input] $mode]
            foreach {kind deck} [list \
                sweeps [copadscan::iv::sweep_deck $context $mode $controls [dict get $ranges sweep]] \
                checks [copadscan::iv::check_deck $context $mode $controls $voltages]] {
                # A deck not timed before is costed by the corner's sensitiser
                # vectors, whose time grows with the corner as the sweeps do.
                set label "iv $kind [dict get $mode name] $corner"
                set scale [expr {$kind eq "sweeps" ? 1.0 : 0.25}]
                if {[dict exists $times $label]} {
                    set cost [dict get $times $label]
                } elseif {[dict exists $times "sensitise vectors $corner"]} {
                    set cost [expr {$scale * [dict get $times "sensitise vectors $corner"]}]
                } else {
                    set cost $scale
                }
                lappend jobs [copadscan::spice::job [dict get $deck text] -tags [dict get $deck tags] \
                    -outputs [dict get $deck outputs] -label $label -cost [expr {max($cost, 0.1)}]]
            }
            lappend work [dict create column $column mode $mode controls $controls points $points voltages $voltages]
        }
    }
    set folders [copadscan::spice::run $jobs -emit $emit -progress "iv"]
    Deck_times $spec $folders
    Record_ngspice $spec

    # Sweeps of each corner, checked at VDDIO/2 against the sensitiser, and
    # written only when every check has passed
    set problems {}
    set written {}
    set index 0
    foreach item $work {
        set column [dict get $item column]
        set mode [dict get $item mode]
        set context [dict get $contexts $column]
        set corner [dict get $context corner]
        set sweeps [copadscan::iv::read_sweeps [lindex $folders $index] $first $last]
        set checks [copadscan::iv::read_checks [lindex $folders [expr {$index + 1}]] [dict get $item voltages]]
        incr index 2
        set strengths [copadscan::iv::corner_strengths [file join $build $corner vectors.tsv] [dict get $item controls]]
        lappend problems {*}[copadscan::iv::half_rail [dict get $mode name] $corner $strengths $sweeps $first \
            [dict get $context vddio] $copadscan::iv::half_rail_tolerance]
        lappend written [file join $build $corner iv [dict get $mode name]] $sweeps $checks
    }
    if {[llength $problems]} {
        copadscan::fail iv "the I-V sweeps disagree with the sensitiser at VDDIO/2 by more than [expr {100 * $copadscan::iv::half_rail_tolerance}]%:\n  [join $problems "\n  "]"
    }
    foreach {stem sweeps checks} $written {
        Write_sweeps $stem.sweeps.tsv $first $sweeps
        Write_checks $stem.checks.tsv $checks
    }

    # Tables and off-grid figures of each mode from every column that has
    # sweeps. Every input is read and checked before any table is written,
    # so that a damaged file leaves no mode half rewritten.
    set outcomes {}
    foreach mode $modes {
        set name [dict get $mode name]
        set column_sweeps [dict create]
        foreach column $all_columns {
            set path [file join $build [dict get $contexts $column corner] iv $name.sweeps.tsv]
            if {[file exists $path]} {
                dict set column_sweeps $column [copadscan::iv::read_sweep_table $path $first $last]
            }
        }
        set result [copadscan::iv::mode_tables $mode $column_sweeps $vddios $ranges $limits]
        set figures {}
        set compared_columns [dict create]
        set column_reasons [dict get $result column_reasons]
        foreach column $all_columns {
            set corner [dict get $contexts $column corner]
            set path [file join $build $corner iv $name.checks.tsv]
            if {![file exists $path] || ![dict exists $column_sweeps $column]} {
                continue
            }
            set vddio [dict get $vddios $column]
            set points [copadscan::iv::check_points $ranges $vddio]
            set compared [copadscan::iv::compare $name $column $vddio $points [Read_checks $path] \
                [dict get $result tables]]
            set measured [copadscan::iv::figures $compared]
            dict set compared_columns $corner $compared
            lappend figures [dict create column $column corner $corner \
                error_pct [format %.4g [dict get $measured error_pct]] \
                window_error_pct [format %.4g [dict get $measured window_error_pct]]]
            foreach {figure limit worst} [list error_pct [dict get $limits error] worst \
                window_error_pct [dict get $limits window] worst_window] {
                if {[dict get $measured $figure] > $limit} {
                    dict lappend column_reasons $column [format "%s %.3g%% at %s (%s)" $figure \
                        [dict get $measured $figure] $corner [copadscan::iv::describe [dict get $measured $worst]]]
                }
            }
        }
        lappend outcomes [dict create mode $mode result $result figures $figures compared $compared_columns \
            decision [copadscan::iv::decision $all_columns $column_reasons]]
    }

    # Files of each mode
    set statuses {}
    foreach outcome $outcomes {
        set mode [dict get $outcome mode]
        set name [dict get $mode name]
        set result [dict get $outcome result]
        set decision [dict get $outcome decision]
        set folder [file join $build iv $name]
        file delete -force $folder
        Write_controls [file join $folder controls.tsv] [dict get $result tables] [dict get $mode model_type] \
            [dict get [lindex $work [lsearch -exact [lmap item $work {dict get $item mode name}] $name]] controls]
        copadscan::write_table [file join $folder summary.tsv] \
            {table column raw_steps raw_largest_a raw_from_v raw_to_v fit_change_a fit_change_pct fit_window_pct peak_a rows} \
            [dict get $result summary]
        dict for {corner compared} [dict get $outcome compared] {
            Write_compared [file join $folder offgrid.$corner.tsv] $compared
        }
        copadscan::write_table [file join $folder figures.tsv] {column corner error_pct window_error_pct} \
            [dict get $outcome figures]
        if {[dict get $decision left_out] ne "all"} {
            set tables [copadscan::iv::drop_columns [dict get $result tables] [dict get $decision dropped]]
            dict for {table written} $tables {
                copadscan::iv::write_table [file join $folder $table.tsv] \
                    "[dict get $copadscan::iv::tables $table keyword] of [dict get $spec cell] mode $name, written by bin/copadscan iv" \
                    [dict get $written voltages] [dict get $written columns]
            }
        }
        lappend statuses [dict create mode $name model_type [dict get $mode model_type] \
            left_out [dict get $decision left_out] status [dict get $decision status]]
        puts "iv $name: [dict get $decision status]"
    }
    Write_statuses [file join $build iv modes.tsv] $statuses

    set corner_names [lmap column $columns {dict get $contexts $column corner}]
    log_time $spec iv [join $corner_names ,] [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Step 4: V-t extractor

proc copadscan::steps::vt {spec only choice emit} {
    copadscan::vt::step $spec $only $choice $emit
}

# Sweeps, tables and statuses of the modes run, at the corners run
proc copadscan::steps::Remove_iv_outputs {spec columns modes} {
    set names [lmap mode $modes {dict get $mode name}]
    foreach name $names {
        file delete -force [copadscan::pad::build $spec iv $name]
        foreach column $columns {
            set stem [copadscan::pad::build $spec [dict get $spec columns $column process] iv $name]
            file delete -force $stem.sweeps.tsv $stem.checks.tsv
        }
    }
    set path [copadscan::pad::build $spec iv modes.tsv]
    if {[file exists $path]} {
        set kept {}
        foreach row [copadscan::read_table $path] {
            if {[dict get $row mode] ni $names} {
                lappend kept $row
            }
        }
        copadscan::write_table $path {mode model_type left_out status} $kept
    }
}

# Seconds of earlier runs of each deck, so that the pool starts the longest
# first. The build's own times come before the copy that the report commits
# in reports/, which serves a fresh clone.
proc copadscan::steps::Known_times {spec} {
    set times [dict create]
    foreach path [list \
        [file join $copadscan::root reports [dict get $spec cell].deck_times.tsv] \
        [copadscan::pad::build $spec deck_times.tsv]] {
        if {![file exists $path]} {
            continue
        }
        foreach line [split [string trim [copadscan::read_file $path]] \n] {
            lassign [split $line \t] label seconds
            if {[string is double -strict $seconds] && $seconds > 0} {
                dict set times $label $seconds
            }
        }
    }
    return $times
}

proc copadscan::steps::Write_sweeps {path first sweeps} {
    set text "voltage\tonhigh\tonlow\tdisabled\n"
    set k $first
    foreach high [dict get $sweeps onhigh] low [dict get $sweeps onlow] off [dict get $sweeps disabled] {
        append text [format "%.2f\t%.8e\t%.8e\t%.8e\n" [expr {$k * 0.01}] $high $low $off]
        incr k
    }
    copadscan::write_file $path $text
}

proc copadscan::steps::Write_checks {path checks} {
    set text "voltage\tonhigh\tonlow\tdisabled\n"
    dict for {v current} [dict get $checks onhigh] {
        append text [format "%s\t%.8e\t%.8e\t%.8e\n" $v $current \
            [dict get $checks onlow $v] [dict get $checks disabled $v]]
    }
    copadscan::write_file $path $text
}

proc copadscan::steps::Read_checks {path} {
    set checks [dict create]
    foreach row [copadscan::read_table $path] {
        foreach state {onhigh onlow disabled} {
            dict set checks $state [dict get $row voltage] [copadscan::iv::Number [dict get $row $state] $path]
        }
    }
    return $checks
}

proc copadscan::steps::Write_controls {path tables model_type controls} {
    set text "# Control levels of the three sweeps; model type $model_type; tables [join [dict keys $tables]]\n"
    append text "pin\tonhigh\tonlow\tdisabled\n"
    foreach pin [dict keys [dict get $controls onhigh]] {
        append text "$pin\t[dict get $controls onhigh $pin]\t[dict get $controls onlow $pin]\t[dict get $controls disabled $pin]\n"
    }
    copadscan::write_file $path $text
}

proc copadscan::steps::Write_compared {path compared} {
    set rows {}
    foreach point $compared {
        set difference [expr {[dict get $point model] - [dict get $point truth]}]
        lappend rows [dict create table [dict get $point table] voltage [format %.4f [dict get $point voltage]] \
            model_a [format %.6e [dict get $point model]] truth_a [format %.6e [dict get $point truth]] \
            error_pct [format %.4g [expr {100.0 * abs($difference) / [dict get $point peak]}]] \
            window_error_pct [expr {[dict get $point window] ? [format %.4g [expr {100.0 * abs($difference) / [dict get $point weak]}]] : "-"}]]
    }
    copadscan::write_table $path {table voltage model_a truth_a error_pct window_error_pct} $rows
}

proc copadscan::steps::Write_statuses {path statuses} {
    set known [dict create]
    if {[file exists $path]} {
        foreach row [copadscan::read_table $path] {
            dict set known [dict get $row mode] $row
        }
    }
    foreach row $statuses {
        dict set known [dict get $row mode] $row
    }
    copadscan::write_table $path {mode model_type left_out status} [dict values $known]
}
