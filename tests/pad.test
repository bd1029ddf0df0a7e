package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases pad]

test pad-1.1 {the gpiov2 spec reads, with its netlist path expanded} -body {
    set spec [copadscan::pad::read [file join $copadscan::root pads sky130_fd_io__top_gpiov2.tcl]]
    list [dict get $spec cell] [dict get $spec pad] [dict keys [dict get $spec columns]] \
        [string match $::env(PDK_ROOT)/* [dict get $spec netlist]] [llength [dict get $spec substitute]]
} -result {sky130_fd_io__top_gpiov2 PAD {typ min max} 1 1}

test pad-1.2 {a key given twice fails} -body {
    copadscan::pad::read [file join $cases twice.tcl]
} -returnCodes error -match glob -result {*twice.tcl: cell given twice}

test pad-1.3 {a spec cannot run commands} -body {
    copadscan::pad::read [file join $cases command.tcl]
} -returnCodes error -match glob -result {*command.tcl: invalid command name "exec"}

test pad-1.4 {a missing key fails} -body {
    copadscan::pad::read [file join $cases missing.tcl]
} -returnCodes error -match glob -result {*missing.tcl: no 'pad' given}

test pad-1.5 {a missing spec fails} -body {
    copadscan::pad::read [file join $cases nopad.tcl]
} -returnCodes error -match glob -result {*nopad.tcl: no such file}

# PDK_ROOT in the netlist path
set gpiov2 [file join $copadscan::root pads sky130_fd_io__top_gpiov2.tcl]

test pad-2.1 {an empty PDK_ROOT fails naming the spec and PDK_ROOT} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
} -body {
    copadscan::pad::read $gpiov2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*/pads/sky130_fd_io__top_gpiov2.tcl: netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice needs PDK_ROOT, which is empty}

test pad-2.2 {an unset PDK_ROOT fails naming the spec and PDK_ROOT} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    copadscan::pad::read $gpiov2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*/pads/sky130_fd_io__top_gpiov2.tcl: netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice needs PDK_ROOT, which is not set}

# Simulated netlist

# The gpiov2 spec with its simulate line replaced by extra
proc spec_with {name extra} {
    set text [regsub -line {^simulate .*$} [copadscan::read_file $::gpiov2] $extra]
    set path [file join [temporaryDirectory] $name]
    copadscan::write_file $path $text
    return $path
}

test pad-3.1 {the gpiov2 spec names its layout, with its folders expanded, and simulates its netlist} -body {
    set spec [copadscan::pad::read $gpiov2]
    list [dict get $spec simulate] [string match $::env(PDK_ROOT)/*/sky130_fd_io__top_gpiov2.mag [dict get $spec layout]] \
        [llength [dict get $spec mag_path]] [llength [dict get $spec differences]]
} -result {netlist 1 2 5}

test pad-3.2 {a spec with a layout and no simulate simulates its extraction, and layout is selectable} -body {
    list [dict get [copadscan::pad::read [spec_with default.tcl ""]] simulate] \
        [dict get [copadscan::pad::read [spec_with chosen.tcl "simulate layout"]] simulate]
} -result {layout layout}

test pad-3.3 {simulate takes layout or netlist only} -body {
    copadscan::pad::read [spec_with nokit.tcl "simulate nokit"]
} -returnCodes error -match glob -result {*nokit.tcl: simulate is layout or netlist, not 'nokit'}

test pad-3.4 {simulate layout without a layout fails} -body {
    set text [regsub -line {^layout .*$} [copadscan::read_file [spec_with nolayout.tcl "simulate layout"]] ""]
    set path [file join [temporaryDirectory] nolayout.tcl]
    copadscan::write_file $path $text
    copadscan::pad::read $path
} -returnCodes error -match glob -result {*nolayout.tcl: simulate layout needs a 'layout' (.mag) to extract}

test pad-3.5 {a spec without a layout or simulate simulates its netlist} -body {
    set text [regsub -line {^layout .*$} [copadscan::read_file [spec_with schematic.tcl ""]] ""]
    set path [file join [temporaryDirectory] schematic.tcl]
    copadscan::write_file $path $text
    dict get [copadscan::pad::read $path] simulate
} -result netlist

foreach name {default.tcl chosen.tcl nokit.tcl nolayout.tcl schematic.tcl} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
