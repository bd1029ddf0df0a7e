package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set spec [dict create file case.tcl columns {
    typ {process tt condition tt_tt_025C_1v80_3v30}
    min {process ss condition ss_ss_100C_1v60_3v00}
    max {process ff condition ff_ff_n40C_1v95_5v50}}]

test steps-1.1 {columns by process or by column name, in spec order} -body {
    list [copadscan::steps::columns $spec {}] [copadscan::steps::columns $spec tt] \
        [copadscan::steps::columns $spec {ff min}]
} -result {{typ min max} typ {min max}}

test steps-1.2 {a corner that no column has fails} -body {
    copadscan::steps::columns $spec nokit
} -returnCodes error -result {no column of case.tcl matches 'nokit'}

test steps-1.3 {only a run of every column is complete, in any order} -body {
    list [copadscan::steps::complete $spec {typ min max}] [copadscan::steps::complete $spec {max typ min}] \
        [copadscan::steps::complete $spec typ] [copadscan::steps::complete $spec {typ min}]
} -result {1 1 0 0}

proc Known_times_sorted {spec} {
    return [lsort -stride 2 [copadscan::steps::Known_times $spec]]
}

test steps-2.1 {deck times of the build come before the committed copy, which serves a fresh clone} -body {
    set root [makeDirectory steps_root]
    set saved $copadscan::root
    set copadscan::root $root
    try {
        set case [dict create cell sky130_test__pad]
        copadscan::write_file [file join $root reports sky130_test__pad.deck_times.tsv] \
            "sensitise vectors ff\t374.0\nsensitise vectors tt\t201.0\niv sweeps dm1 ff\t0\n"
        set fresh [Known_times_sorted $case]
        copadscan::write_file [file join $root build sky130_test__pad deck_times.tsv] \
            "sensitise vectors tt\t400.5\ngarbled line\n"
        list $fresh [Known_times_sorted $case]
    } finally {
        set copadscan::root $saved
    }
} -result {{{sensitise vectors ff} 374.0 {sensitise vectors tt} 201.0} {{sensitise vectors ff} 374.0 {sensitise vectors tt} 400.5}}

# Outputs of a failed step

# A project root whose build holds every output of the driver case's
# sensitiser and I-V step, without the netlist step's record of its inputs,
# so that the next step fails where it reads the corner
proc stale_root {} {
    set root [makeDirectory steps_stale]
    file delete -force $root
    set cases [file join [file dirname [file normalize [info script]]] cases]
    set build [file join $root build sky130_test__driver]
    foreach name {tt/netlist.sha256 tt/models.spice tt/vectors.tsv tt/holds.tsv tt/figures.tsv
        tt/iv/dm11_slow0.sweeps.tsv tt/iv/dm11_slow0.checks.tsv tt/iv/dm01_slow1.sweeps.tsv
        iv/dm11_slow0/pulldown.tsv iv/dm01_slow1/pulldown.tsv} {
        copadscan::write_file [file join $build $name] "from an earlier run\n"
    }
    file copy [file join $cases iv modes.tsv] [file join $build modes.tsv]
    file copy [file join $cases iv sensitisation.tsv] [file join $build sensitisation.tsv]
    copadscan::write_table [file join $build iv modes.tsv] {mode model_type left_out status} [list \
        {mode dm11_slow0 model_type I/O left_out - status written} \
        {mode dm01_slow1 model_type I/O_open_drain left_out - status written}]
    file mkdir [file join $build netlist]
    file copy [file join $copadscan::root signoff] [file join $root signoff]
    return $root
}

proc in_root {root script} {
    set saved $copadscan::root
    set copadscan::root $root
    try {
        uplevel 1 $script
    } finally {
        set copadscan::root $saved
    }
}

proc left {root} {
    set build [file join $root build sky130_test__driver]
    set found {}
    foreach path [lsort [glob -nocomplain -directory $build * */* */*/* */*/*/*]] {
        if {[file isfile $path]} {
            lappend found [string range $path [string length $build/] end]
        }
    }
    return $found
}

set driver_spec [copadscan::pad::read [file join [file dirname [file normalize [info script]]] cases pad driver.tcl]]

test steps-3.1 {a sensitiser run of every column that fails leaves no figures and no pad tables} -body {
    set root [stale_root]
    in_root $root {
        set code [catch {copadscan::steps::sensitise $driver_spec {} {}} message]
    }
    list $code [string match "*sources.tsv: no such file, so the netlist step has not run on this build*" $message] [left $root]
} -result {1 1 {iv/dm01_slow1/pulldown.tsv iv/dm11_slow0/pulldown.tsv iv/modes.tsv tt/iv/dm01_slow1.sweeps.tsv tt/iv/dm11_slow0.checks.tsv tt/iv/dm11_slow0.sweeps.tsv}}

test steps-3.2 {an I-V run that fails leaves no sweeps, tables or statuses of its modes and keeps the others} -body {
    set root [stale_root]
    set spec2 [dict merge $driver_spec {sample {{DM[1] 1 DM[0] 1 SLOW 0}}}]
    in_root $root {
        set code [catch {copadscan::steps::iv $spec2 {} sample {}} message]
    }
    list $code [string match "*sources.tsv: no such file*" $message] [left $root] \
        [lmap row [copadscan::read_table [file join $root build sky130_test__driver iv modes.tsv]] {dict get $row mode}]
} -result {1 1 {iv/dm01_slow1/pulldown.tsv iv/modes.tsv modes.tsv sensitisation.tsv tt/figures.tsv tt/holds.tsv tt/iv/dm01_slow1.sweeps.tsv tt/models.spice tt/netlist.sha256 tt/vectors.tsv} dm01_slow1}

test steps-3.3 {a sensitiser run of some columns keeps the pad tables of the last run of every column} -body {
    set root [stale_root]
    set spec3 [dict replace $driver_spec columns {typ {process tt condition tt_tt_025C_1v80_3v30} min {process ss condition ss_ss_100C_1v60_3v00}}]
    in_root $root {
        catch {copadscan::steps::sensitise $spec3 tt {}}
    }
    lmap name {tt/figures.tsv modes.tsv sensitisation.tsv} {file exists [file join $root build sky130_test__driver $name]}
} -result {0 1 1}

cleanupTests
