package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases]

# A project root with the built files of one corner, for the driver case
proc case_root {hash figures} {
    set root [makeDirectory bench_root]
    set out [file join $root build sky130_test__driver tt]
    file mkdir $out
    copadscan::write_file [file join $out netlist.sha256] $hash\n
    copadscan::write_file [file join $out figures.tsv] $figures
    set ports {}
    foreach {port direction} {VSSIO B PAD B DATA I EN_H I IN O VCCD B VDDIO B VSSD B} {
        lappend ports [dict create port $port direction $direction]
    }
    copadscan::write_table [file join $root build sky130_test__driver netlist ports.tsv] {port direction} $ports
    copadscan::steps::Write_sources [dict create file [file join $::cases pad driver.tcl] \
        netlist [file join $::cases netlist driver.spice]] [file join $root build sky130_test__driver netlist sources.tsv]
    return $root
}

proc run_bench {root netlist header} {
    set saved $copadscan::root
    set copadscan::root $root
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_DIR) [makeDirectory bench_dir]
    try {
        set spec [copadscan::pad::read [file join $::cases pad driver.tcl]]
        dict set spec netlist [file join $::cases netlist driver.spice]
        copadscan::bench::sensitise $spec
    } finally {
        set copadscan::root $saved
        unset -nocomplain ::env(SIGNOFF_CORNER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_DIR)
    }
}

set driver [file join $cases netlist driver.spice]
set good_hash [copadscan::netlist::hash [copadscan::netlist::flatten \
    [copadscan::netlist::parse $driver] sky130_test__driver]]
set header [makeFile ".include /kit/a.spice\n.temp 25\n.param vdd=1.8\n.param vddio=3.3\n" header.spice]

test bench-1.1 {a netlist whose flat circuit differs from the simulated one fails, naming both hashes} -body {
    run_bench [case_root [string repeat 0 64] ""] $driver $header
} -returnCodes error -match glob -result "*($good_hash) is not the circuit the flow simulated at tt ([string repeat 0 64] in *netlist.sha256)"

# The driver case has no Liberty in the kit, so the bench stops where the
# sensitiser reads the corner, after the checks and before any figure.
test bench-1.2 {a hand-written figures file is not printed: the bench goes on to the sensitiser} -body {
    set root [case_root $good_hash "polarity_mismatches\t0\nmode_mismatches\t0\ninput_mismatches\t0\n"]
    list [catch {run_bench $root $driver $header} message] \
        [string match *sky130_test__driver_tt_tt_025C_1v80_3v30.lib:0:\ no\ such\ file $message]
} -output {} -result {1 1}

test bench-1.3 {outside signoff the bench refuses to run} -body {
    copadscan::bench::sensitise [dict create cell sky130_test__driver substitute {}]
} -returnCodes error -match glob -result {SIGNOFF_CORNER is not set*}

test bench-1.4 {a corner that the flow did not run fails} -body {
    set root [case_root $good_hash ""]
    file delete -force [file join $root build sky130_test__driver tt]
    run_bench $root $driver $header
} -returnCodes error -match glob -result {no flow results for corner tt*netlist.sha256 is missing}

# Header against the flow's corner

set context [dict create corner ss temperature 100.0 rails {VCCD 1.6 VDDIO 3.0} \
    models {{.param MC_MM_SWITCH=0} {.include /kit/a.spice} {.include /kit/b.spice}}]

proc header_check {temperature params includes} {
    set read [dict create temperature $temperature params $params includes $includes]
    if {[catch {copadscan::bench::check_header $read $::context header.spice} message]} {
        return $message
    }
    return pass
}

test bench-2.1 {a header at the flow's corner passes; one at -40 C and 1.65 V fails naming both values} -body {
    list [header_check 100 {mc_mm_switch 0 vdd 1.6 vddio 3.0} {/kit/a.spice /kit/b.spice}] \
        [header_check -40 {mc_mm_switch 0 vdd 1.6 vddio 1.65} {/kit/a.spice /kit/b.spice}] \
        [header_check 100 {mc_mm_switch 0 vdd 1.6 vddio 1.65} {/kit/a.spice /kit/b.spice}]
} -result {pass {header.spice: temperature is -40, the flow's corner ss has 100.0} {header.spice: vddio is 1.65, the flow's corner ss has 3.0}}

test bench-2.2 {each value off by 0.01 fails naming both, the kit section's parameters too} -body {
    list [header_check 100.01 {mc_mm_switch 0 vdd 1.6 vddio 3.0} {/kit/a.spice /kit/b.spice}] \
        [header_check 100 {mc_mm_switch 0 vdd 1.61 vddio 3.0} {/kit/a.spice /kit/b.spice}] \
        [header_check 100 {mc_mm_switch 0 vdd 1.6 vddio 2.99} {/kit/a.spice /kit/b.spice}] \
        [header_check 100 {mc_mm_switch 0.01 vdd 1.6 vddio 3.0} {/kit/a.spice /kit/b.spice}]
} -result {{header.spice: temperature is 100.01, the flow's corner ss has 100.0} {header.spice: vdd is 1.61, the flow's corner ss has 1.6} {header.spice: vddio is 2.99, the flow's corner ss has 3.0} {header.spice: mc_mm_switch is 0.01, the flow's corner ss has 0}}

test bench-2.7 {an include, an extra parameter or a missing one fails naming both sides} -body {
    list [header_check 100 {mc_mm_switch 0 vdd 1.6 vddio 3.0} {/kit/a.spice /kit/c.spice}] \
        [header_check 100 {mc_mm_switch 0 vdd 1.6 vddio 3.0} {/kit/a.spice}] \
        [header_check 100 {mc_mm_switch 0 vdd 1.6 vddio 3.0 vccd 1.8} {/kit/a.spice /kit/b.spice}] \
        [header_check 100 {vdd 1.6 vddio 3.0} {/kit/a.spice /kit/b.spice}]
} -result {{header.spice: model include '/kit/c.spice', the flow's corner ss has '/kit/b.spice'} {header.spice: model include '', the flow's corner ss has '/kit/b.spice'} {header.spice: parameter vccd=1.8, the flow's corner ss has no vccd} {header.spice: no parameter mc_mm_switch, the flow's corner ss has mc_mm_switch=0}}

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
    lassign [copadscan::bench::prepare $spec $driver $folder $known] path ports hash
    list [file tail $path] [expr {$hash eq $::good_hash}] \
        [lmap port $ports {list [dict get $port port] [dict get $port direction]}]
} -result {sky130_test__driver.sp 1 {{PAD B} {DATA I} {EN_H I} {IN O} {VCCD B} {VDDIO B} {VSSD B} {VSSIO B}}}

test bench-2.8 {the prepared text is the same from the kit's netlist and from a copy without *.PININFO} -body {
    set spec [copadscan::pad::read [file join $::cases pad driver.tcl]]
    set stripped [makeFile [regsub -all -line {^\*\.PININFO.*$} [copadscan::read_file $driver] ""] stripped.spice]
    set known {}
    foreach {port direction} {VSSIO B PAD B DATA I EN_H I IN O VCCD B VDDIO B VSSD B} {
        lappend known [dict create port $port direction $direction]
    }
    set first [lindex [copadscan::bench::prepare $spec $driver [makeDirectory prepared_kit] $known] 0]
    set second [lindex [copadscan::bench::prepare $spec $stripped [makeDirectory prepared_copy] $known] 0]
    list [string match *PININFO* [copadscan::read_file $driver]] \
        [expr {[copadscan::read_file $first] eq [copadscan::read_file $second]}]
} -result {1 1}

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
