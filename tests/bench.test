package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases]

# A project root with the built files of one corner, for the driver case
proc case_root {hash includes figures} {
    set root [makeDirectory bench_root]
    set out [file join $root build sky130_test__driver tt]
    file mkdir $out
    copadscan::write_file [file join $out netlist.sha256] $hash\n
    copadscan::write_file [file join $out models.spice] [join [lmap path $includes {list .include $path}] \n]\n
    copadscan::write_file [file join $out figures.tsv] $figures
    return $root
}

proc run_bench {root netlist header} {
    set saved $copadscan::root
    set copadscan::root $root
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header
    try {
        set spec [copadscan::pad::read [file join $::cases pad driver.tcl]]
        dict set spec netlist [file join $::cases netlist driver.spice]
        copadscan::bench::sensitise $spec
    } finally {
        set copadscan::root $saved
        unset -nocomplain ::env(SIGNOFF_CORNER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER)
    }
}

set driver [file join $cases netlist driver.spice]
set good_hash [copadscan::netlist::hash [copadscan::netlist::flatten \
    [copadscan::netlist::parse $driver] sky130_test__driver]]
set header [makeFile ".include /kit/a.spice\n.include /kit/b.spice\n" header.spice]

test bench-1.1 {the figures of a corner are printed after the hash and includes agree} -body {
    set root [case_root $good_hash {/kit/a.spice /kit/b.spice} "polarity_mismatches\t0\nmode_mismatches\t2\nmode_note\tDM=1 drives\n"]
    run_bench $root $driver $header
} -output "polarity_mismatches = 0\nmode_mismatches = 2\n"

test bench-1.2 {a netlist whose flat circuit differs from the simulated one fails} -body {
    set root [case_root [string repeat 0 64] {/kit/a.spice /kit/b.spice} "polarity_mismatches\t0\nmode_mismatches\t0\n"]
    run_bench $root $driver $header
} -returnCodes error -match glob -result {*is not the circuit the flow simulated at tt*}

test bench-1.3 {model includes other than the flow's fail} -body {
    set root [case_root $good_hash {/kit/a.spice /kit/c.spice} "polarity_mismatches\t0\nmode_mismatches\t0\n"]
    run_bench $root $driver $header
} -returnCodes error -match glob -result {*model includes of*differ from the flow's at tt}

test bench-1.4 {a missing figure fails} -body {
    set root [case_root $good_hash {/kit/a.spice /kit/b.spice} "polarity_mismatches\t0\n"]
    run_bench $root $driver $header
} -returnCodes error -match glob -result {*figures.tsv has no mode_mismatches}

test bench-1.5 {a garbled figure fails with its line} -body {
    set root [case_root $good_hash {/kit/a.spice /kit/b.spice} "polarity_mismatches\tnone\nmode_mismatches\t0\n"]
    run_bench $root $driver $header
} -returnCodes error -match glob -result {*figures.tsv:1: polarity_mismatches is not a number: 'none'}

test bench-1.6 {a line without a value fails} -body {
    set root [case_root $good_hash {/kit/a.spice /kit/b.spice} "polarity_mismatches\nmode_mismatches\t0\n"]
    run_bench $root $driver $header
} -returnCodes error -match glob -result {*figures.tsv:1: not a name and a value}

test bench-1.7 {outside signoff the bench refuses to run} -body {
    copadscan::bench::sensitise [dict create cell sky130_test__driver substitute {}]
} -returnCodes error -match glob -result {SIGNOFF_CORNER is not set*}

test bench-1.8 {a corner that the flow did not run fails} -body {
    set root [case_root $good_hash {} ""]
    file delete -force [file join $root build sky130_test__driver tt]
    run_bench $root $driver $header
} -returnCodes error -match glob -result {no flow results for corner tt*}

cleanupTests
