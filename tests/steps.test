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

cleanupTests
