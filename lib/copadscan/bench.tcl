# signoff benches: each reads the netlist signoff hands over and prints figures
namespace eval copadscan::bench {}

proc copadscan::bench::Environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        copadscan::fail bench "$name is not set; run this bench from signoff"
    }
    return $env($name)
}

# Invariant bench of the sensitiser: the header must be the flow's corner and
# the flattened netlist the circuit the flow simulated there. The sensitiser
# then runs on signoff's netlist with the current code, through the cache,
# over every column, since a mode that drives at some corners only counts at
# each. It prints the figures of signoff's corner.
proc copadscan::bench::sensitise {spec} {
    set corner [Environment SIGNOFF_CORNER]
    set netlist [Environment SIGNOFF_NETLIST]
    set header [file normalize [Environment SIGNOFF_HEADER]]
    set folder [file normalize [Environment SIGNOFF_DIR]]
    set column [Column $spec $corner]
    set recorded_path [copadscan::pad::build $spec $corner netlist.sha256]
    if {![file isfile $recorded_path]} {
        copadscan::fail bench "no flow results for corner $corner: $recorded_path is missing"
    }
    set recorded [string trim [copadscan::read_file $recorded_path]]
    set known [copadscan::read_table [copadscan::pad::build $spec netlist ports.tsv]]
    lassign [prepare $spec $netlist [file join $folder sensitise] $known] prepared ports hash
    if {$hash ne $recorded} {
        copadscan::fail bench "the flattened $netlist ($hash) is not the circuit the flow simulated at $corner ($recorded in $recorded_path)"
    }

    set context [copadscan::sensitise::context $spec $column]
    check_header [header $header] $context $header

    set override [dict create netlist $prepared ports $ports hash $hash]
    set run [copadscan::steps::sensitiser_runs $spec [dict keys [dict get $spec columns]] {} $override 0]
    set figures [dict get $run figures $column]
    foreach {name key} {polarity_mismatches polarity mode_mismatches mode input_mismatches input} {
        puts "$name = [dict get $figures $key count]"
    }
    foreach key {polarity mode input} {
        foreach note [dict get $figures $key notes] {
            puts "note: $key: $note"
        }
    }
}

# Header that signoff hands a bench: includes, temperature and parameters
proc copadscan::bench::header {path} {
    set includes {}
    set params [dict create]
    set temperature {}
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .include - .inc {
                lappend includes [string trim [lindex $words 1] {"'}]
            }
            .temp {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    copadscan::fail bench "$path:$number: cannot read '$line'"
                }
                set temperature [lindex $words 1]
            }
            .param {
                foreach word [lrange $words 1 end] {
                    if {![regexp {^([^=]+)=(.+)$} $word -> name value]} {
                        copadscan::fail bench "$path:$number: cannot read parameter '$word'"
                    }
                    dict set params [string tolower $name] $value
                }
            }
        }
    }
    if {$temperature eq ""} {
        copadscan::fail bench "$path: no .temp line"
    }
    return [dict create includes $includes temperature $temperature params $params]
}

# The pad spec's column whose process signoff's corner names
proc copadscan::bench::Column {spec corner} {
    dict for {column entry} [dict get $spec columns] {
        if {[dict get $entry process] eq $corner} {
            return $column
        }
    }
    copadscan::fail bench "corner $corner is not a column of [dict get $spec file]"
}

# The header against the flow's corner: temperature, model includes, the
# kit section's parameters, and vdd and vddio against VCCD and VDDIO
proc copadscan::bench::check_header {read context path} {
    set corner [dict get $context corner]
    set temperature [dict get $read temperature]
    if {![string is double -strict $temperature] || abs($temperature - [dict get $context temperature]) > 1e-9} {
        copadscan::fail bench "$path: temperature is $temperature, the flow's corner $corner has [dict get $context temperature]"
    }

    set ours [copadscan::corners::includes [join [dict get $context models] \n]]
    set theirs [dict get $read includes]
    foreach mine $ours other $theirs {
        if {$mine ne $other} {
            copadscan::fail bench "$path: model include '$other', the flow's corner $corner has '$mine'"
        }
    }

    set expected [dict create vdd [dict get $context rails VCCD] vddio [dict get $context rails VDDIO]]
    foreach line [dict get $context models] {
        if {[regexp -nocase {^\.param\s+([^=\s]+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set expected [string tolower $name] $value
        }
    }
    set params [dict get $read params]
    dict for {name value} $params {
        if {![dict exists $expected $name]} {
            copadscan::fail bench "$path: parameter $name=$value, the flow's corner $corner has no $name"
        }
        set mine [dict get $expected $name]
        if {[string is double -strict $value] && [string is double -strict $mine]} {
            set same [expr {abs($value - $mine) <= 1e-9}]
        } else {
            set same [expr {$value eq $mine}]
        }
        if {!$same} {
            copadscan::fail bench "$path: $name is $value, the flow's corner $corner has $mine"
        }
    }
    dict for {name value} $expected {
        if {![dict exists $params $name]} {
            copadscan::fail bench "$path: no parameter $name, the flow's corner $corner has $name=$value"
        }
    }
}

# signoff's netlist with the reader's substitutions, written into folder.
# Returns its path and the pad cell's ports in that netlist's order, with the
# directions of the flow's ports, since signoff's copy keeps no *.PININFO.
# An extraction carries its substitutions already.
proc copadscan::bench::prepare {spec netlist folder known} {
    set cell [dict get $spec cell]
    set parsed [copadscan::netlist::parse_included $netlist]
    set substitutions [expr {[copadscan::pad::simulates $spec] eq "layout" ? {} : [dict get $spec substitute]}]
    set flat [copadscan::netlist::flatten $parsed $cell $substitutions]
    set path [file join $folder $cell.sp]
    copadscan::write_file $path [copadscan::netlist::write $parsed $cell $substitutions]
    set directions [dict create]
    foreach row $known {
        dict set directions [dict get $row port] [dict get $row direction]
    }
    set ports {}
    foreach port [dict get $flat ports] {
        set name [dict get $port name]
        if {![dict exists $directions $name]} {
            copadscan::fail bench "$netlist: port $name of $cell is not a port of the netlist the flow read"
        }
        lappend ports [dict create port $name direction [dict get $directions $name]]
    }
    if {[llength $ports] != [dict size $directions]} {
        copadscan::fail bench "$netlist: $cell has [llength $ports] ports, the netlist the flow read has [dict size $directions]"
    }
    return [list $path $ports [copadscan::netlist::hash $flat]]
}

# Accuracy bench of the written I-V tables: fresh transistor points off the
# 10 mV grid on signoff's netlist and header, against the tables read back
proc copadscan::bench::iv {spec} {
    set corner [Environment SIGNOFF_CORNER]
    set netlist [Environment SIGNOFF_NETLIST]
    set header [file normalize [Environment SIGNOFF_HEADER]]
    set folder [file normalize [Environment SIGNOFF_DIR]]
    set column [Column $spec $corner]
    set context [copadscan::sensitise::context $spec $column]
    check_header [header $header] $context $header

    lassign [prepare $spec $netlist [file join $folder iv] [dict get $context ports]] prepared ports
    dict set context ports $ports
    dict set context netlist $prepared
    dict set context models [list ".include $header"]

    # Modes written by the flow with this column. A column the flow left out
    # is NA in the tables and stands on signoff/pending by name.
    set build [copadscan::pad::build $spec iv]
    set modes {}
    set skipped {}
    foreach row [copadscan::read_table [file join $build modes.tsv]] {
        set left_out [split [dict get $row left_out] ,]
        if {"all" in $left_out} {
            continue
        }
        if {$column in $left_out} {
            lappend skipped [dict get $row mode]
        } else {
            lappend modes [dict get $row mode]
        }
    }
    if {[llength $modes] == 0} {
        copadscan::fail bench "[file join $build modes.tsv] lists no mode written with column $column"
    }

    set jobs {}
    set work {}
    set vddio [dict get $context vddio]
    foreach mode $modes {
        set tables [Tables [file join $build $mode]]
        set ranges [dict create]
        dict for {table written} $tables {
            set voltages [dict get $written voltages]
            dict set ranges $table [list [copadscan::iv::Steps [lindex $voltages 0] "$mode $table"] \
                [copadscan::iv::Steps [lindex $voltages end] "$mode $table"]]
        }
        set points [copadscan::iv::check_points $ranges $vddio]
        set voltages [copadscan::iv::check_voltages $points $vddio]
        set controls [Controls [file join $build $mode controls.tsv]]
        set deck [copadscan::iv::check_deck $context [dict create name $mode] $controls $voltages]
        lappend jobs [copadscan::spice::job [dict get $deck text] -tags [dict get $deck tags] \
            -outputs [dict get $deck outputs] -label "iv bench $mode $corner"]
        lappend work [list $mode $tables $points $voltages]
    }
    set folders [copadscan::spice::run $jobs]

    set compared {}
    set violations 0
    set notes {}
    foreach item $work folder $folders {
        lassign $item mode tables points voltages
        set currents [copadscan::iv::read_checks $folder $voltages]
        lappend compared {*}[copadscan::iv::compare $mode $column $vddio $points $currents $tables]
        set found [copadscan::iv::table_violations $mode $tables]
        incr violations [dict get $found count]
        lappend notes {*}[dict get $found notes]
    }
    set figures [copadscan::iv::figures $compared]
    puts "monotonic_violations = $violations"
    puts [format "error_pct = %.4f" [dict get $figures error_pct]]
    puts [format "window_error_pct = %.4f" [dict get $figures window_error_pct]]
    puts "note: [llength $modes] modes ([join $modes {, }]), [llength $compared] points at $corner"
    if {[llength $skipped]} {
        puts "note: the flow left out column $column of [join $skipped {, }]; signoff/pending names it"
    }
    puts "note: worst error_pct at [copadscan::iv::describe [dict get $figures worst]]"
    puts "note: worst window_error_pct at [copadscan::iv::describe [dict get $figures worst_window]]"
    foreach note $notes {
        puts "note: $note"
    }
}

# Written tables of one mode
proc copadscan::bench::Tables {folder} {
    set tables [dict create]
    foreach table [dict keys $copadscan::iv::tables] {
        set path [file join $folder $table.tsv]
        if {[file exists $path]} {
            dict set tables $table [copadscan::iv::read_table $path]
        }
    }
    foreach table {gnd_clamp power_clamp} {
        if {![dict exists $tables $table]} {
            copadscan::fail bench "$folder has no $table.tsv"
        }
    }
    if {![dict exists $tables pulldown] && ![dict exists $tables pullup]} {
        copadscan::fail bench "$folder has no driver table"
    }
    return $tables
}

proc copadscan::bench::Controls {path} {
    set controls [dict create onhigh {} onlow {} disabled {}]
    foreach row [copadscan::read_table $path] {
        foreach state {onhigh onlow disabled} {
            set level [dict get $row $state]
            if {$level ni {0 1}} {
                copadscan::fail bench "$path: [dict get $row pin] has level '$level' in $state"
            }
            dict set controls $state [dict get $row pin] $level
        }
    }
    return $controls
}

# Invariant bench of the V-t tables: the header must be the flow's corner and
# the flattened netlist the circuit the V-t step simulated there. Every
# written waveform table of signoff's column is then held, first and last
# row, to the DC solution of the same mode's written I-V tables at the
# table's own fixture.
proc copadscan::bench::vt {spec} {
    set corner [Environment SIGNOFF_CORNER]
    set netlist [Environment SIGNOFF_NETLIST]
    set header [file normalize [Environment SIGNOFF_HEADER]]
    set folder [file normalize [Environment SIGNOFF_DIR]]
    set column [Column $spec $corner]
    set build [copadscan::pad::build $spec]
    set recorded_path [file join $build $corner vt netlist.sha256]
    if {![file isfile $recorded_path]} {
        copadscan::fail bench "no V-t results for corner $corner: $recorded_path is missing"
    }
    set recorded [string trim [copadscan::read_file $recorded_path]]
    set known [copadscan::read_table [file join $build netlist ports.tsv]]
    lassign [prepare $spec $netlist [file join $folder vt] $known] prepared ports hash
    if {$hash ne $recorded} {
        copadscan::fail bench "the flattened $netlist ($hash) is not the circuit the V-t step simulated at $corner ($recorded in $recorded_path)"
    }
    set context [copadscan::sensitise::context $spec $column]
    check_header [header $header] $context $header
    set vddio [dict get $context vddio]

    set measured [copadscan::vt::endpoint_figure $build $column $vddio]
    set entries [dict get $measured entries]
    set worst [copadscan::vt::worst $entries]
    puts [format "endpoint_error_mv = %.4f" [expr {1000 * [dict get $worst error]}]]
    puts "note: worst at [dict get $worst note]"
    puts "note: [expr {[llength $entries] / 2}] tables of column $column measured, [llength [dict get $measured skipped]] NA"
}
