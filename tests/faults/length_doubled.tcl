# Build of a deliberate test bug: writes a copy of the kit netlist with L
# doubled on the one transistor of sky130_fd_io__com_pddrvr_unit_2_5, then
# runs the netlist step, the sensitiser and the I-V sample at tt on it, and
# prints how far [Pulldown] moved. The patch length_doubled.patch points the
# pad spec at the copy.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require copadscan

namespace eval length_doubled {
    variable cell sky130_fd_io__com_pddrvr_unit_2_5
    variable copy build/faults/length_doubled/sky130_fd_io.spice
}

# Copy of a netlist text with l=0.6 made l=1.2 on the one transistor
# statement of the unit cell
proc length_doubled::double {text} {
    variable cell
    set lines [split $text \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "no subcircuit $cell"
    }
    set end [lsearch -start $start -regexp -nocase $lines {^\.ends}]
    set found {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        if {[regexp -nocase {^x\S+\s.*sky130_fd_pr__nfet_g5v0d10v5\s} [lindex $lines $index]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] transistor statements, expected one"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    if {[regsub -all {(\s)l=0\.6(\s|$)} $line {\1l=1.2\2} changed] != 1} {
        error "the transistor of $cell has no single l=0.6: $line"
    }
    return [join [lreplace $lines $index $index $changed] \n]
}

# Largest shift of the typical column over the table's 10 mV grid and the
# shift at VDDIO/2, both in percent of the unpatched curve's peak
proc length_doubled::shift {before after half} {
    set voltages [dict get $before voltages]
    set old [dict get $before columns typ]
    set new [dict get $after columns typ]
    set peak [copadscan::iv::peak $old]
    set largest 0.0
    set at {}
    set first [expr {round([lindex $voltages 0] * 100)}]
    set last [expr {round([lindex $voltages end] * 100)}]
    for {set k $first} {$k <= $last} {incr k} {
        set v [expr {$k * 0.01}]
        set difference [expr {abs([copadscan::iv::interpolate [dict get $after voltages] $new $v] \
            - [copadscan::iv::interpolate $voltages $old $v])}]
        if {$difference > $largest} {
            set largest $difference
            set at $v
        }
    }
    set middle [expr {abs([copadscan::iv::interpolate [dict get $after voltages] $new $half] \
        - [copadscan::iv::interpolate $voltages $old $half])}]
    return [dict create largest [expr {100.0 * $largest / $peak}] at $at \
        half [expr {100.0 * $middle / $peak}] peak $peak]
}

proc length_doubled::main {} {
    variable copy
    set spec [copadscan::pad::read [file join $copadscan::root pads sky130_fd_io__top_gpiov2.tcl]]
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]
    set target [file join $copadscan::root $copy]
    if {[dict get $spec netlist] ne $target} {
        error "the pad spec reads [dict get $spec netlist], not the copy $target; apply length_doubled.patch first"
    }
    copadscan::write_file $target [double [copadscan::read_file $kit]]

    # Unpatched tables of the sample, kept before the rerun
    set before [dict create]
    foreach setting [dict get $spec sample] {
        set mode [copadscan::iv::mode_name $setting]
        set path [copadscan::pad::build $spec iv $mode pulldown.tsv]
        if {[file exists $path]} {
            dict set before $mode [copadscan::iv::read_table $path]
        }
    }
    if {[dict size $before] == 0} {
        error "no unpatched \[Pulldown\] table of the sample to compare with"
    }

    copadscan::steps::netlist $spec
    copadscan::steps::sensitise $spec tt ""
    copadscan::steps::iv $spec tt sample ""

    set half [expr {[dict get [copadscan::sensitise::context $spec typ] vddio] / 2.0}]
    set largest 0.0
    dict for {mode table} $before {
        set after [copadscan::iv::read_table [copadscan::pad::build $spec iv $mode pulldown.tsv]]
        set shift [shift $table $after $half]
        puts [format "length_doubled: %s \[Pulldown\] typ moved by %.3g%% of its %.4g A peak at most (at %.2f V), by %.3g%% at VDDIO/2" \
            $mode [dict get $shift largest] [dict get $shift peak] [dict get $shift at] [dict get $shift half]]
        set largest [expr {max($largest, [dict get $shift largest])}]
    }
    set limit [copadscan::spec_limit iv_error]
    if {$largest <= $limit} {
        error [format "the largest shift, %.3g%%, does not pass the specification's %g%%; the fault cannot be caught" $largest $limit]
    }
}

if {[info script] eq $::argv0} {
    length_doubled::main
}
