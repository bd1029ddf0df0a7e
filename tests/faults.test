package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set here [file dirname [file normalize [info script]]]
source [file join $here faults length_doubled.tcl]
set kitNetlist [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]
set kitModels [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]

# Netlist fault: L doubled on the pull-down unit cell

test faults-1.1 {the copy differs from the kit netlist in one line, the unit cell's transistor} -body {
    set kit_lines [split [copadscan::read_file $kitNetlist] \n]
    set copy_lines [split [length_doubled::double [join $kit_lines \n]] \n]
    set changed {}
    foreach old $kit_lines new $copy_lines {
        if {$old ne $new} {
            lappend changed [list $old $new]
        }
    }
    list [llength $kit_lines] [llength $copy_lines] [llength $changed] \
        [regexp {^Xndrv_q0 .* l=0\.6 } [lindex $changed 0 0]] [regexp {^Xndrv_q0 .* l=1\.2 } [lindex $changed 0 1]]
} -match glob -result {* * 1 1 1}

test faults-1.2 {the 28 unit legs get the doubled L and fit a model bin; the slow leg's own transistor keeps 0.6} -body {
    set path [makeFile [length_doubled::double [copadscan::read_file $kitNetlist]] doubled.spice]
    set spec [copadscan::pad::read [file join $copadscan::root pads sky130_fd_io__top_gpiov2.tcl]]
    set flat [copadscan::netlist::flatten [copadscan::netlist::parse $path] sky130_fd_io__top_gpiov2 \
        [dict get $spec substitute]]
    set lengths {}
    foreach device [dict get $flat devices] {
        if {[string match *Xndrv_q0 [dict get $device name]] && [dict get $device model] eq "sky130_fd_pr__nfet_g5v0d10v5"} {
            dict incr lengths [dict get $device params l]
        }
    }
    list $lengths [expr {[copadscan::netlist::check_bins $flat [copadscan::netlist::bins $kitModels]] > 0}]
} -result {{1.2 28 0.6 1} 1}

test faults-1.3 {a netlist without the unit cell fails} -body {
    length_doubled::double ".SUBCKT other A B\nX1 A B A A sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6\n.ENDS\n"
} -returnCodes error -result {no subcircuit sky130_fd_io__com_pddrvr_unit_2_5}

test faults-1.4 {a unit cell with two transistor statements fails} -body {
    length_doubled::double ".SUBCKT sky130_fd_io__com_pddrvr_unit_2_5 ND NGIN NS\nXa ND NGIN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6\nXb ND NGIN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6\n.ENDS\n"
} -returnCodes error -result {sky130_fd_io__com_pddrvr_unit_2_5 has 2 transistor statements, expected one}

test faults-1.5 {a unit cell whose transistor has another length fails} -body {
    length_doubled::double ".SUBCKT sky130_fd_io__com_pddrvr_unit_2_5 ND NGIN NS\nXa ND NGIN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5\n.ENDS\n"
} -returnCodes error -match glob -result {the transistor of sky130_fd_io__com_pddrvr_unit_2_5 has no single l=0.6*}

# Shift of [Pulldown] as the gate measures it

proc pulldown {voltages typ} {
    return [dict create voltages $voltages columns [dict create typ $typ min {} max {}]]
}

test faults-2.1 {largest shift and shift at VDDIO/2 in percent of the unpatched peak, by hand} -body {
    # Unpatched: 0 A at 0 V, 0.1 A at 1 V, 0.4 A at 2 V. Patched: half of it
    # above 1 V. At 2 V the shift is 0.2 A, 50% of the 0.4 A peak; at 1.5 V
    # it is 0.25 - 0.15 = 0.1 A, 25%.
    set before [pulldown {0.0 1.0 2.0} {0.0 0.1 0.4}]
    set after [pulldown {0.0 1.0 2.0} {0.0 0.1 0.2}]
    set shift [length_doubled::shift $before $after 1.5]
    list [format %.4f [dict get $shift largest]] [format %.2f [dict get $shift at]] \
        [format %.4f [dict get $shift half]] [dict get $shift peak]
} -result {50.0000 2.00 25.0000 0.4}

test faults-2.2 {tables with other rows are compared on the grid, and the largest is found in either order} -body {
    set before [pulldown {0.0 1.0 2.0} {0.0 0.2 0.4}]
    set first [length_doubled::shift $before [pulldown {0.0 0.5 2.0} {0.0 0.2 0.4}] 1.0]
    set second [length_doubled::shift $before [pulldown {0.0 1.5 2.0} {0.0 0.2 0.4}] 1.0]
    list [format %.2f [dict get $first at]] [format %.4f [dict get $first largest]] \
        [format %.2f [dict get $second at]] [format %.4f [dict get $second largest]]
} -result {0.50 25.0000 1.50 25.0000}

# Planted patches

test faults-3.1 {every planted patch applies to the sources without offset or fuzz} -body {
    set root [file dirname $here]
    lmap path [lsort [glob -directory [file join $here faults] *.patch]] {
        set output [exec patch -p1 --dry-run --fuzz=0 -d $root -i $path 2>@1]
        list [file tail $path] [regexp -nocase {offset|fuzz|failed} $output]
    }
} -result {{length_doubled.patch 0} {oe_n_polarity_inverted.patch 0} {waveforms_swapped.patch 0}}

cleanupTests
