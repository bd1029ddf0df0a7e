# Probe of our transistor decks against the kit's timing tables: the OUT to
# PAD delay and the PAD transition of DM = 110 and DM = 100 (SLOW = 0) at tt,
# one transient a load, against the tt Liberty at its smallest input
# transition. Run it where the flow has built the sample on the extraction,
# with a pad spec whose simulate is layout (gpiov2's says netlist at present,
# so a copy with that line changed, which the netlist step read):
#   tclsh doc/probes/kit_timing.tcl SPEC_COPY
#
# OUT is a linear ramp between 0 and its related rail whose time between the
# slew_lower and slew_upper thresholds is the input transition times
# slew_derate_from_library, which is the ramp the Liberty reads as that input
# transition. PAD carries a capacitor to ground of the table's
# total_output_net_capacitance index times capacitive_load_unit, and nothing
# else. The delay runs from OUT crossing input_threshold_pct of its rail to
# PAD crossing output_threshold_pct of VDDIO, each with the _rise or _fall
# threshold of its own edge. The transition is the time between PAD's
# slew_lower and slew_upper crossings of VDDIO, divided by the derate.
# Crossings are interpolated linearly between ngspice's samples.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require copadscan

namespace eval kit_timing {
    variable modes {
        {DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0}
        {DM[2] 1 DM[1] 0 DM[0] 0 SLOW 0}
    }
    variable jobs 4

    # PAD is forced to its starting rail through this conductance while
    # ngspice solves the operating point, since the open-drain mode leaves it
    # floating before its falling edge. The force is gone at release.
    variable force_siemens 100
    variable release 0.2e-9
    variable edge_start 2e-9

    # Window after the edge, and a step limit of the whole run over a fixed count
    variable settle 10e-9
    variable window_ohms 250.0
    variable steps 2000

    variable table_variables {input_net_transition total_output_net_capacitance}
    variable percentages {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
    }
}

proc kit_timing::fail {message} {
    copadscan::fail kit_timing $message
}

# Liberty units and thresholds

# Farads of one capacitive_load_unit
proc kit_timing::load_unit {lib} {
    set path [dict get $lib path]
    set tree [dict get $lib tree]
    set found {}
    foreach child [lindex $tree 4] {
        lassign $child kind name arguments line
        if {$kind eq "complex" && $name eq "capacitive_load_unit"} {
            lappend found [list $arguments $line]
        }
    }
    if {[llength $found] != 1} {
        fail "$path:[lindex $tree 3]: the library gives capacitive_load_unit [llength $found] times, expected once"
    }
    lassign [lindex $found 0] arguments line
    lassign $arguments value unit
    set scales {ff 1e-15 pf 1e-12}
    if {[llength $arguments] != 2 || ![regexp $copadscan::iv::number $value] || $value <= 0
        || ![dict exists $scales [string tolower $unit]]} {
        fail "$path:$line: capacitive_load_unit ([join $arguments {, }]) is not a positive number and ff or pf"
    }
    return [expr {$value * [dict get $scales [string tolower $unit]]}]
}

# Seconds of one time_unit
proc kit_timing::time_unit {lib} {
    set path [dict get $lib path]
    set tree [dict get $lib tree]
    set attributes [copadscan::liberty::simple_attributes $path $tree]
    lassign [copadscan::liberty::required $path $tree $attributes time_unit] value line
    set scales {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9}
    if {![dict exists $scales $value]} {
        fail "$path:$line: time_unit '$value' is not 1ps, 10ps, 100ps or 1ns"
    }
    return [dict get $scales $value]
}

# Trip points in percent of a pin's rail, and the slew derate
proc kit_timing::thresholds {lib} {
    variable percentages
    set path [dict get $lib path]
    set tree [dict get $lib tree]
    set attributes [copadscan::liberty::simple_attributes $path $tree]
    set result [dict create]
    set lines [dict create]
    foreach name $percentages {
        lassign [copadscan::liberty::required $path $tree $attributes $name] value line
        set number [copadscan::liberty::number $path $line $name $value]
        if {$number <= 0 || $number >= 100} {
            fail "$path:$line: $name is $value, not between 0 and 100"
        }
        dict set result $name $number
        dict set lines $name $line
    }
    foreach edge {rise fall} {
        if {[dict get $result slew_upper_threshold_pct_$edge] <= [dict get $result slew_lower_threshold_pct_$edge]} {
            fail "$path:[dict get $lines slew_upper_threshold_pct_$edge]: slew_upper_threshold_pct_$edge is not above slew_lower_threshold_pct_$edge"
        }
    }
    lassign [copadscan::liberty::required $path $tree $attributes slew_derate_from_library] value line
    set derate [copadscan::liberty::number $path $line slew_derate_from_library $value]
    if {$derate <= 0} {
        fail "$path:$line: slew_derate_from_library is $value, not above 0"
    }
    dict set result slew_derate_from_library $derate
    return $result
}

# Tables

# Numbers of a list of comma-separated strings
proc kit_timing::numbers {arguments where} {
    set values {}
    foreach argument $arguments {
        foreach field [split $argument ,] {
            set field [string trim $field]
            if {![regexp $copadscan::iv::number $field]} {
                fail "$where: '$field' is not a number"
            }
            lappend values [expr {double($field)}]
        }
    }
    return $values
}

proc kit_timing::template_variables {lib template line} {
    set path [dict get $lib path]
    set tree [dict get $lib tree]
    set found [lsearch -all -inline -exact -index 2 [copadscan::liberty::groups $tree lu_table_template] [list $template]]
    if {[llength $found] != 1} {
        fail "$path:$line: table template $template is given [llength $found] times in the library, expected once"
    }
    set group [lindex $found 0]
    set attributes [copadscan::liberty::simple_attributes $path $group]
    set variables {}
    foreach name {variable_1 variable_2} {
        lappend variables [lindex [copadscan::liberty::required $path $group $attributes $name] 0]
    }
    return $variables
}

# A table of a timing group: its name, line, template, variables, indices
# and rows, or an empty dict where the group has none. A scalar table has no
# indices.
proc kit_timing::table {lib timing name} {
    set path [dict get $lib path]
    set found [copadscan::liberty::groups $timing $name]
    if {[llength $found] == 0} {
        return {}
    }
    if {[llength $found] > 1} {
        fail "$path:[lindex $found 1 3]: $name given twice in the timing group at line [lindex $timing 3]"
    }
    set group [lindex $found 0]
    set line [lindex $group 3]
    set template [lindex $group 2 0]
    set complex [dict create]
    foreach child [lindex $group 4] {
        lassign $child kind key arguments at
        if {$kind eq "complex"} {
            dict set complex $key [list $arguments $at]
        }
    }
    set result [dict create name $name line $line template $template scalar [expr {$template eq "scalar"}]]
    foreach key {index_1 index_2 values} {
        if {$key ne "values" && $template eq "scalar"} {
            continue
        }
        if {![dict exists $complex $key]} {
            fail "$path:$line: $name has no $key"
        }
    }
    if {$template eq "scalar"} {
        return $result
    }
    dict set result variables [template_variables $lib $template $line]
    foreach key {index_1 index_2} {
        lassign [dict get $complex $key] arguments at
        dict set result $key [numbers $arguments "$path:$at: $key of $name"]
    }
    lassign [dict get $complex values] arguments at
    set rows {}
    foreach argument $arguments {
        set row [numbers [list $argument] "$path:$at: values of $name"]
        if {[llength $row] != [llength [dict get $result index_2]]} {
            fail "$path:$at: a row of $name has [llength $row] values for [llength [dict get $result index_2]] index_2 entries"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        fail "$path:$at: $name has [llength $rows] rows for [llength [dict get $result index_1]] index_1 entries"
    }
    dict set result rows $rows
    return $result
}

# Position of the least value, the first of equal ones
proc kit_timing::smallest {values} {
    if {[llength $values] == 0} {
        fail "least of no values"
    }
    set found 0
    for {set position 1} {$position < [llength $values]} {incr position} {
        if {[lindex $values $position] < [lindex $values $found]} {
            set found $position
        }
    }
    return $found
}

# Timing group of an arc, found by its line
proc kit_timing::timing_group {lib cell pin arc} {
    lassign [copadscan::liberty::pin_record $lib $cell $pin] group line container
    set candidates [copadscan::liberty::groups $group timing]
    if {$container ne ""} {
        set candidates [concat [copadscan::liberty::groups $container timing] $candidates]
    }
    foreach timing $candidates {
        if {[lindex $timing 3] == [dict get $arc line]} {
            return $timing
        }
    }
    fail "[dict get $lib path]:[dict get $arc line]: no timing group of $pin at this line"
}

# Whether a when condition holds in every control vector given. A pin the
# condition names and a vector lacks fails.
proc kit_timing::holds {when vectors where} {
    if {[string trim $when] eq ""} {
        return 1
    }
    set settings [copadscan::liberty::when_settings $when]
    foreach vector $vectors {
        dict for {pin level} $settings {
            if {![dict exists $vector $pin]} {
                fail "$where: when \"$when\" names $pin, which the control vectors do not set"
            }
            if {[dict get $vector $pin] != $level} {
                return 0
            }
        }
    }
    return 1
}

# Measurement

# Full 0 to 100% time of a ramp whose Liberty transition is transition: the
# part between the slew thresholds lasts the transition times the derate
proc kit_timing::input_ramp {transition lower upper derate} {
    if {$transition <= 0 || $derate <= 0 || $lower < 0 || $upper > 100 || $lower >= $upper} {
        fail "input ramp of transition $transition between $lower and $upper% with derate $derate: not a ramp"
    }
    return [expr {$transition * $derate * 100.0 / ($upper - $lower)}]
}

# First time from after on at which a waveform reaches level going in
# direction, interpolated between the samples either side. A waveform at or
# past the level at its first sample from after on has crossed before it, and
# fails as one that never reaches the level does.
proc kit_timing::crossing {times values level direction after where} {
    switch -- $direction {
        rising { set sign 1.0 }
        falling { set sign -1.0 }
        default { fail "$where: direction '$direction' is neither rising nor falling" }
    }
    set previous {}
    foreach t $times v $values {
        if {$t < $after} {
            continue
        }
        set past [expr {$sign * ($v - $level) >= 0}]
        if {[llength $previous] == 0} {
            if {$past} {
                fail [format "%s: already at or past %.4g V %s at %.4g s" $where $level $direction $t]
            }
        } elseif {$past} {
            lassign $previous ta va
            return [expr {$ta + ($t - $ta) * ($level - $va) / ($v - $va)}]
        }
        set previous [list $t $v]
    }
    fail [format "%s: never reaches %.4g V %s after %.4g s" $where $level $direction $after]
}

# Delay and transition of one edge in seconds, with thresholds in percent of
# each pin's rail
proc kit_timing::measure {waves thresholds out_rail pad_rail out_edge pad_edge after where} {
    set suffixes {rising rise falling fall}
    foreach edge [list $out_edge $pad_edge] {
        if {![dict exists $suffixes $edge]} {
            fail "$where: edge '$edge' is neither rising nor falling"
        }
    }
    set in [dict get $suffixes $out_edge]
    set out [dict get $suffixes $pad_edge]
    set times [dict get $waves times]
    set pad [dict get $waves pad]
    set t_in [crossing $times [dict get $waves out] \
        [expr {$out_rail * [dict get $thresholds input_threshold_pct_$in] / 100.0}] $out_edge $after "$where, OUT"]
    set at {}
    foreach name [list output_threshold_pct_$out slew_lower_threshold_pct_$out slew_upper_threshold_pct_$out] {
        lappend at [crossing $times $pad [expr {$pad_rail * [dict get $thresholds $name] / 100.0}] $pad_edge $after "$where, PAD"]
    }
    lassign $at t_out t_lower t_upper
    set between [expr {$pad_edge eq "rising" ? $t_upper - $t_lower : $t_lower - $t_upper}]
    return [dict create delay [expr {$t_out - $t_in}] \
        transition [expr {$between / [dict get $thresholds slew_derate_from_library]}]]
}

proc kit_timing::error_pct {ours kit where} {
    if {$kit <= 0} {
        fail "$where: the kit's value is $kit, no base for an error"
    }
    return [expr {100.0 * ($ours - $kit) / $kit}]
}

proc kit_timing::median {values} {
    if {[llength $values] == 0} {
        fail "median of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "median: '$value' is not a number"
        }
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# The point of largest error magnitude under key, the first of equal ones
proc kit_timing::worst {points key} {
    if {[llength $points] == 0} {
        fail "worst of no points"
    }
    set found [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {abs([dict get $point $key]) > abs([dict get $found $key])} {
            set found $point
        }
    }
    return $found
}

# Time, OUT and PAD columns written by wrdata with wr_singlescale
proc kit_timing::read_waves {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set times {}
    set out {}
    set pad {}
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path:$number: [llength $fields] fields, expected time, OUT and PAD"
        }
        foreach value $fields {
            if {![regexp $copadscan::iv::number $value]} {
                fail "$path:$number: '$value' is not a number"
            }
        }
        lassign $fields t o p
        if {[llength $times] && $t <= [lindex $times end]} {
            fail "$path:$number: time $t does not ascend"
        }
        lappend times [expr {double($t)}]
        lappend out [expr {double($o)}]
        lappend pad [expr {double($p)}]
    }
    if {[llength $times] < 2} {
        fail "$path: [llength $times] samples, the waveform is missing or cut short"
    }
    return [dict create times $times out $out pad $pad]
}

# Decks

proc kit_timing::Seconds {value} {
    return [format %.6g $value]
}

# One transient of an edge at one load: the mode's starting controls, OUT
# ramping at edge_start, and a capacitor at PAD
proc kit_timing::deck {context mode vector out_edge pad_edge farads ramp label} {
    variable force_siemens
    variable release
    variable edge_start
    variable settle
    variable window_ohms
    variable steps
    set input [dict get $context input]
    set node [copadscan::sensitise::node $input]
    set high [dict get $context high $input]
    set start [expr {$out_edge eq "rising" ? 0.0 : $high}]
    set final [expr {$out_edge eq "rising" ? $high : 0.0}]
    set pad_start [expr {$pad_edge eq "rising" ? 0.0 : [dict get $context vddio]}]

    set circuit [copadscan::sensitise::circuit $context op "load 0"]
    set wave [format "pwl(0 %s %s %s %s %s)" $start [Seconds $edge_start] $start \
        [Seconds [expr {$edge_start + $ramp}]] $final]
    set count [regsub -line "^(Vc_$node $node 0) \\S+\$" $circuit "\\1 dc $start $wave" circuit]
    if {$count != 1} {
        fail "the deck has no single source for $input"
    }
    set fixture [list \
        "Cload load 0 [format %.6g $farads]" \
        "Vstart start 0 dc $pad_start" \
        "Vforce force 0 dc 0 pwl(0 $force_siemens [Seconds [expr {$release / 2}]] $force_siemens [Seconds $release] 0)" \
        "Bforce load 0 I = (v(load) - v(start)) * v(force)"]

    set stop [expr {$edge_start + $settle + $window_ohms * $farads}]
    set step [Seconds [expr {$stop / $steps}]]
    set lines [copadscan::iv::Alter $context $vector]
    lappend lines "tran $step [Seconds $stop] 0 $step" \
        "set wr_singlescale" \
        "wrdata waves.txt v($node) v([copadscan::sensitise::node [dict get $context pad]])" \
        "let kit_points = length(time)" \
        {echo "@@ waves points=$&kit_points"}
    set text [copadscan::spice::render decks/kit_timing.sp [dict create \
        cell [dict get $context cell] mode [dict get $mode name] edge $pad_edge \
        corner [dict get $context corner] load $label \
        models [join [dict get $context models] \n] temperature [dict get $context temperature] \
        netlist [dict get $context netlist] circuit $circuit \
        fixture [join $fixture \n] control [join $lines \n]]]
    return [dict create text $text tags waves outputs waves.txt]
}

# Run

proc kit_timing::main {arguments} {
    variable modes
    variable jobs
    variable table_variables
    variable edge_start
    variable steps
    variable release
    variable force_siemens
    if {[llength $arguments] != 1} {
        fail "usage: tclsh doc/probes/kit_timing.tcl PADSPEC"
    }
    set spec [copadscan::pad::read [lindex $arguments 0]]
    set build [copadscan::pad::build $spec]
    set cell [dict get $spec cell]

    # The flow's build of the sample on the extraction
    set sensitisation [file join $build sensitisation.tsv]
    set extracted [file join $build netlist extracted.sp]
    foreach path [list $sensitisation $extracted [file join $build modes.tsv]] {
        if {![file isfile $path]} {
            fail "$path: no such file, so the flow has not built the sample on the extraction"
        }
    }
    if {[file mtime $sensitisation] <= [file mtime $extracted]} {
        fail "$sensitisation is not newer than $extracted, so the sensitiser has not run on this extraction"
    }
    copadscan::spice::configure -build [file join $copadscan::root build] -jobs $jobs
    set context [copadscan::sensitise::context $spec typ]

    # The netlist step writes the extraction again with its own title line
    # and in lower case, so the two are compared past the title.
    set bodies {}
    foreach path [list $extracted [dict get $context netlist]] {
        set text [copadscan::read_file $path]
        lappend bodies [string tolower [string range $text [string first \n $text] end]]
    }
    if {[lindex $bodies 0] ne [lindex $bodies 1]} {
        fail "[dict get $context netlist] is not $extracted past its title line, so the decks would not simulate the extraction"
    }

    # Liberty of the typ column
    set path [copadscan::liberty::path $cell [dict get $spec columns typ condition]]
    if {[file normalize $path] ne [file normalize [dict get $context liberty]]} {
        fail "the typ column reads [dict get $context liberty], not $path"
    }
    set lib [copadscan::liberty::read $path]
    set thresholds [thresholds $lib]
    set farads_unit [load_unit $lib]
    set seconds_unit [time_unit $lib]
    set derate [dict get $thresholds slew_derate_from_library]
    set pad [dict get $context pad]
    set input [dict get $context input]
    set pin_line [lindex [copadscan::liberty::pin_record $lib $cell $pad] 1]
    set attributes [copadscan::liberty::pin $lib $cell $pad]
    if {![dict exists $attributes capacitance]} {
        fail "$path:$pin_line: pin $pad has no capacitance"
    }
    set pin_units [copadscan::liberty::number $path $pin_line "capacitance of $pad" [dict get $attributes capacitance]]
    set out_rail [dict get $context high $input]
    set pad_rail [dict get $context vddio]

    # Trip points are taken of each pin's related_power_pin in the voltage_map
    set voltage_map [dict get [copadscan::liberty::library $lib] voltage_map]
    foreach pin [list $input $pad] rail [list $out_rail $pad_rail] {
        set pin_attributes [copadscan::liberty::pin $lib $cell $pin]
        if {![dict exists $pin_attributes related_power_pin]} {
            fail "$path:[lindex [copadscan::liberty::pin_record $lib $cell $pin] 1]: pin $pin has no related_power_pin"
        }
        set related [dict get $pin_attributes related_power_pin]
        if {![dict exists $voltage_map $related] || abs([dict get $voltage_map $related] - $rail) > 1e-3} {
            fail "$path: $pin swings to $rail V in the decks, but its related_power_pin $related is not at that voltage in the voltage_map"
        }
    }

    set table [copadscan::iv::read_sensitisation $sensitisation]
    set chosen [copadscan::iv::select [copadscan::iv::read_modes [file join $build modes.tsv]] $modes sample]

    # Arcs, tables and decks of each mode
    set report {}
    set jobs_list {}
    set work {}
    set ramps {}
    foreach mode $chosen {
        set name [dict get $mode name]
        set controls [copadscan::iv::controls $table [dict get $context start] $input $mode]
        dict for {pin level} [dict get $controls onhigh] {
            if {$pin ne $input && [dict get $controls onlow $pin] ne $level} {
                fail "mode $name: the onhigh and onlow controls differ in $pin, not only in $input"
            }
        }
        set vectors [list [dict get $controls onhigh] [dict get $controls onlow]]
        set edges [copadscan::vt::edges $mode]
        set arcs {}
        foreach arc [copadscan::liberty::arcs $lib $cell $pad $input] {
            if {[holds [dict get $arc when] $vectors "$path:[dict get $arc line]"]} {
                lappend arcs $arc
            }
        }
        if {[llength $arcs] == 0} {
            fail "$path: no $input to $pad arc has a when that holds in mode $name"
        }
        lappend report "" "$name: OUT 0 gives [dict get $mode out_0], OUT 1 gives [dict get $mode out_1]"
        set number 0
        foreach arc $arcs {
            incr number
            set timing [timing_group $lib $cell $pad $arc]
            lappend report [format "  arc %d, line %d: %s, %s %s, when \"%s\"" $number [dict get $arc line] \
                [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense] \
                [regsub -all {\s+} [string trim [dict get $arc when]] " "]]
            foreach pad_edge {rising falling} {
                set suffix [dict get {rising rise falling fall} $pad_edge]
                set delay [table $lib $timing cell_$suffix]
                set slew [table $lib $timing ${suffix}_transition]
                if {[dict size $delay] == 0} {
                    continue
                }
                set final_state [dict get $edges $pad_edge final_state]
                if {$final_state ne [dict get {rising pull-up falling pull-down} $pad_edge]} {
                    lappend report "    cell_$suffix line [dict get $delay line] not run: PAD goes to $final_state, which does not move a capacitor"
                    continue
                }
                if {[dict size $slew] == 0 || [dict get $delay scalar] || [dict get $slew scalar]} {
                    fail "$path:[dict get $delay line]: cell_$suffix of a driven edge has no ${suffix}_transition table beside it"
                }
                foreach entry [list $delay $slew] {
                    if {[dict get $entry variables] ne $table_variables} {
                        fail "$path:[dict get $entry line]: [dict get $entry name] is indexed by [join [dict get $entry variables] { and }], not [join $table_variables { and }]"
                    }
                }
                foreach key {index_1 index_2} {
                    if {[dict get $delay $key] ne [dict get $slew $key]} {
                        fail "$path:[dict get $slew line]: $key of ${suffix}_transition differs from that of cell_$suffix"
                    }
                }
                set transitions [dict get $delay index_1]
                set row [smallest $transitions]
                set transition [expr {[lindex $transitions $row] * $seconds_unit}]
                set out_edge [expr {[dict get $edges $pad_edge final_level] > [dict get $edges $pad_edge start_level] ? "rising" : "falling"}]
                set out_suffix [dict get {rising rise falling fall} $out_edge]
                set ramp [input_ramp $transition [dict get $thresholds slew_lower_threshold_pct_$out_suffix] \
                    [dict get $thresholds slew_upper_threshold_pct_$out_suffix] $derate]
                lappend ramps $ramp
                set sense [dict get $arc timing_sense]
                set note ""
                if {($sense eq "positive_unate" && $out_edge ne $pad_edge) || ($sense eq "negative_unate" && $out_edge eq $pad_edge)} {
                    set note ", although the arc is $sense"
                }
                lappend report [format "    cell_%s line %d, %s_transition line %d: row %d (input transition %g ns), all %d loads; OUT %s%s" \
                    $suffix [dict get $delay line] $suffix [dict get $slew line] [expr {$row + 1}] [lindex $transitions $row] \
                    [llength [dict get $delay index_2]] $out_edge $note]
                set start_vector [dict get $controls [expr {$out_edge eq "rising" ? "onlow" : "onhigh"}]]

                # The index counts PAD's own pin capacitance, as the kit's
                # power tables at the same points are indexed 1.117 pF lower,
                # so the load less the pin capacitance runs as well.
                foreach units [dict get $delay index_2] kit_delay [lindex [dict get $delay rows] $row] \
                    kit_slew [lindex [dict get $slew rows] $row] {
                    foreach variant {index less_pin} {
                        set load_units [expr {$variant eq "index" ? $units : $units - $pin_units}]
                        if {$load_units <= 0} {
                            fail "$path:[dict get $delay line]: load $units less the pin capacitance $pin_units is not above 0"
                        }
                        set label [format "kit timing %s %s %g %s" $name $pad_edge $load_units [expr {$variant eq "index" ? "index" : "less pin"}]]
                        set deck [deck $context $mode $start_vector $out_edge $pad_edge [expr {$load_units * $farads_unit}] $ramp $label]
                        lappend jobs_list [copadscan::spice::job [dict get $deck text] -tags [dict get $deck tags] \
                            -outputs [dict get $deck outputs] -label $label]
                        lappend work [dict create mode $name arc $number pad_edge $pad_edge out_edge $out_edge \
                            variant $variant units $units kit_delay [expr {$kit_delay * $seconds_unit}] \
                            kit_slew [expr {$kit_slew * $seconds_unit}] label $label]
                    }
                }
            }
        }
    }
    set folders [copadscan::spice::run $jobs_list -progress "kit timing"]

    # Measurements
    set points {}
    foreach item $work folder $folders {
        set where [dict get $item label]
        set waves [read_waves [file join $folder waves.txt]]
        set measured [measure $waves $thresholds $out_rail $pad_rail [dict get $item out_edge] \
            [dict get $item pad_edge] $edge_start [file join $folder waves.txt]]
        dict set item delay [dict get $measured delay]
        dict set item slew [dict get $measured transition]
        dict set item delay_error [error_pct [dict get $measured delay] [dict get $item kit_delay] "$where delay"]
        dict set item slew_error [error_pct [dict get $measured transition] [dict get $item kit_slew] "$where transition"]
        lappend points $item
    }

    # Tables
    set head [list "Kit timing of $cell at [dict get $context corner], written [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC from [llength $folders] runs" \
        "Decks on [dict get $context netlist] (flat.sha256 [string range [dict get $context hash] 0 11]), netlist/extracted.sp but for its title line and letter case" \
        "Pad spec [lindex $arguments 0] (sha256 [string range [copadscan::sha256 [copadscan::read_file [lindex $arguments 0]]] 0 11]); kit $path" \
        [format "Thresholds in %% of the pin's rail: input %g/%g, output %g/%g, slew %g-%g rise, %g-%g fall, derate %g; load unit %g pF, time unit %g ns" \
            [dict get $thresholds input_threshold_pct_rise] [dict get $thresholds input_threshold_pct_fall] \
            [dict get $thresholds output_threshold_pct_rise] [dict get $thresholds output_threshold_pct_fall] \
            [dict get $thresholds slew_lower_threshold_pct_rise] [dict get $thresholds slew_upper_threshold_pct_rise] \
            [dict get $thresholds slew_lower_threshold_pct_fall] [dict get $thresholds slew_upper_threshold_pct_fall] \
            $derate [expr {$farads_unit / 1e-12}] [expr {$seconds_unit / 1e-9}]] \
        [format "OUT: 0 to %.2f V linear over %.2f ps at %g ns; PAD: capacitor to ground, held at its starting rail by %g S until %g ns; %d steps a run" \
            $out_rail [expr {[lindex $ramps 0] / 1e-12}] [expr {$edge_start / 1e-9}] $force_siemens [expr {$release / 1e-9}] $steps]]
    set lines [concat $head $report]
    set all {}
    foreach mode $chosen {
        set name [dict get $mode name]
        set mine {}
        foreach point $points {
            if {[dict get $point mode] eq $name && [dict get $point variant] eq "index"} {
                lappend mine $point
            }
        }
        lappend lines "" "$name, load at the index:" \
            [format "  %-3s %-4s %8s  %7s %7s %6s  %7s %7s %6s" arc edge load_pF kit_ns ours_ns err_% kit_tr ours_tr err_%]
        foreach point $mine {
            lappend lines [format "  %-3s %-4s %8.3f  %7.3f %7.3f %+6.1f  %7.3f %7.3f %+6.1f" \
                [dict get $point arc] [dict get {rising rise falling fall} [dict get $point pad_edge]] [dict get $point units] \
                [expr {[dict get $point kit_delay] / 1e-9}] [expr {[dict get $point delay] / 1e-9}] [dict get $point delay_error] \
                [expr {[dict get $point kit_slew] / 1e-9}] [expr {[dict get $point slew] / 1e-9}] [dict get $point slew_error]]
        }
        lappend lines {*}[Summary "  " $name $mine]
        lappend all {*}$mine
    }
    lappend lines "" {*}[Summary "" "Both modes" $all]

    set less {}
    foreach point $points {
        if {[dict get $point variant] eq "less_pin"} {
            lappend less $point
        }
    }
    set smallest [tcl::mathfunc::min {*}[lmap point $less {dict get $point units}]]
    lappend lines "" [format "With the load less PAD's pin capacitance %g pF (%.4g pF at the smallest index):" \
        $pin_units [expr {$smallest - $pin_units}]]
    foreach mode $chosen {
        set name [dict get $mode name]
        set mine {}
        foreach point $less {
            if {[dict get $point mode] eq $name} {
                lappend mine $point
            }
        }
        lappend lines {*}[Summary "  " $name $mine]
    }
    lappend lines {*}[Summary "  " "Both modes" $less]

    set text [join $lines \n]\n
    puts -nonewline $text
    copadscan::write_file [file join $copadscan::root doc probes kit_timing.out] $text
}

# Medians of the error magnitudes and the signed median, and the worst point
proc kit_timing::Summary {indent title points} {
    set delays [lmap point $points {expr {abs([dict get $point delay_error])}}]
    set slews [lmap point $points {expr {abs([dict get $point slew_error])}}]
    set entries {}
    foreach point $points {
        foreach key {delay slew} {
            lappend entries [dict create error [dict get $point ${key}_error] what \
                [format "%s %s %s at the index %.3f pF" [dict get $point mode] [dict get {delay delay slew transition} $key] \
                    [dict get {rising rise falling fall} [dict get $point pad_edge]] [dict get $point units]]]
        }
    }
    set signed [lmap entry $entries {dict get $entry error}]
    set worst [worst $entries error]
    return [list \
        [format "%s%s median |error|: delay %.1f%%, transition %.1f%%, all %.1f%% of %d points; signed median %+.1f%%" \
            $indent $title [median $delays] [median $slews] [median [concat $delays $slews]] [llength $signed] [median $signed]] \
        [format "%s  worst: %s, %+.1f%%" $indent [dict get $worst what] [dict get $worst error]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    kit_timing::main $argv
}
