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

# iv bench: header and netlist

set context [dict create corner tt temperature 25.0 rails {VCCD 1.8 VDDIO 3.3}]

test bench-2.1 {a header at the flow's corner passes, and each value off by 0.01 fails naming both} -body {
    set results [list [copadscan::bench::check_header \
        [dict create temperature 25 params {vddio 3.3 vdd 1.8}] $context header.spice]]
    foreach {temperature vddio vdd} {25.01 3.3 1.8  25 3.31 1.8  25 3.3 1.79} {
        catch {copadscan::bench::check_header [dict create temperature $temperature \
            params [list vddio $vddio vdd $vdd]] $context header.spice} message
        lappend results $message
    }
    set results
} -result {{} {header.spice: temperature is 25.01, the flow's corner tt has 25.0} {header.spice: vddio is 3.31, the flow's corner tt has 3.3} {header.spice: vdd is 1.79, the flow's corner tt has 1.8}}

test bench-2.2 {a header without a rail parameter fails} -body {
    copadscan::bench::check_header [dict create temperature 25 params {vdd 1.8}] $context header.spice
} -returnCodes error -result {header.spice: no parameter vddio}

test bench-2.3 {the header is read into includes, temperature and parameters} -body {
    copadscan::bench::header [makeFile "* tt\n.param MC_MM_SWITCH=0\n.include /kit/a.spice\n.temp 100\n.param vdd=1.6\n.param vddio=3.0\n" header_read.spice]
} -result {includes /kit/a.spice temperature 100 params {mc_mm_switch 0 vdd 1.6 vddio 3.0}}

test bench-2.4 {a header without .temp or with a garbled one fails} -body {
    list [catch {copadscan::bench::header [makeFile ".param vdd=1.8\n" header_none.spice]} first] $first \
        [catch {copadscan::bench::header [makeFile ".temp hot\n" header_bad.spice]} second] $second
} -match glob -result {1 {*header_none.spice: no .temp line} 1 {*header_bad.spice:1: cannot read '.temp hot'}}

test bench-2.5 {the bench prepares the netlist signoff hands it, not the pad spec's} -body {
    set spec [copadscan::pad::read [file join $::cases pad driver.tcl]]
    dict set spec netlist [file join [temporaryDirectory] no_such_netlist.spice]
    set folder [makeDirectory prepared]
    set known {}
    foreach {port direction} {VSSIO B PAD B DATA I EN_H I IN O VCCD B VDDIO B VSSD B} {
        lappend known [dict create port $port direction $direction]
    }
    lassign [copadscan::bench::prepare $spec $driver $folder $known] path ports
    list [file tail $path] [string match "* from $driver" [lindex [split [copadscan::read_file $path] \n] 0]] \
        [lmap port $ports {list [dict get $port port] [dict get $port direction]}]
} -result {sky130_test__driver.sp 1 {{PAD B} {DATA I} {EN_H I} {IN O} {VCCD B} {VDDIO B} {VSSD B} {VSSIO B}}}

test bench-2.7 {a port the flow's netlist does not have, or one too few, fails} -body {
    set spec [copadscan::pad::read [file join $::cases pad driver.tcl]]
    set folder [makeDirectory prepared_ports]
    set known {}
    foreach {port direction} {PAD B DATA I EN_H I IN O VCCD B VDDIO B VSSD B} {
        lappend known [dict create port $port direction $direction]
    }
    set first [catch {copadscan::bench::prepare $spec $driver $folder $known} message]
    lappend known [dict create port VSSIO direction B] [dict create port EXTRA direction I]
    set second [catch {copadscan::bench::prepare $spec $driver $folder $known} other]
    list $first $message $second $other
} -match glob -result {1 {*port VSSIO of sky130_test__driver is not a port of the netlist the flow read} 1 {*sky130_test__driver has 8 ports, the netlist the flow read has 9}}

test bench-2.6 {a corner that is no column of the pad spec fails} -body {
    copadscan::bench::Column [copadscan::pad::read [file join $::cases pad driver.tcl]] nokit
} -returnCodes error -match glob -result {corner nokit is not a column of *driver.tcl}

cleanupTests
