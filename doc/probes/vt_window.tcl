# Probe of the V-t step: runs at 10 ps throughout the window for each load
# of the falling edges of the CI sample at tt, one load a session, against
# the V-t step's own transients in build/PAD/tt/vt/. Run it in a project
# where `bin/copadscan vt PADSPEC --modes sample` has run:
#   tclsh doc/probes/vt_window.tcl pads/sky130_fd_io__top_gpiov2.tcl
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require copadscan

# Largest difference of two waveforms at any sample time of either
proc largest_difference {a b} {
    set largest 0.0
    set at 0.0
    set end [expr {min([lindex [dict get $a times] end], [lindex [dict get $b times] end])}]
    foreach t [lsort -real -unique [concat [dict get $a times] [dict get $b times]]] {
        if {$t > $end} {
            break
        }
        set difference [expr {abs([copadscan::vt::value_at [dict get $a times] [dict get $a values] $t] \
            - [copadscan::vt::value_at [dict get $b times] [dict get $b values] $t])}]
        if {$difference > $largest} {
            set largest $difference
            set at $t
        }
    }
    return [list $largest $at]
}

set spec [copadscan::pad::read [lindex $argv 0]]
set build [copadscan::pad::build $spec]
copadscan::spice::configure -build [file join $root build]
set modes [copadscan::iv::select [copadscan::iv::read_modes [file join $build modes.tsv]] [dict get $spec sample] sample]
set table [copadscan::iv::read_sensitisation [file join $build sensitisation.tsv]]
set context [copadscan::sensitise::context $spec typ]
set t0 [expr {$copadscan::vt::edge_start + $copadscan::vt::edge_ramp / 2.0}]

# The weak path of the deck with a step limit of 10 ps
set jobs {}
set work {}
foreach mode $modes {
    set controls [copadscan::iv::controls $table [dict get $context start] [dict get $context input] $mode]
    set loads [copadscan::vt::loads [dict get $mode model_type] falling [dict get $mode r_up tt] [dict get $mode r_down tt]]
    set window [copadscan::vt::window [dict get [lindex $loads 0] ohms]]
    set copadscan::vt::weak_steps [expr {round($window / 10e-12)}]
    foreach load $loads {
        set deck [copadscan::vt::session_deck $context $mode $controls falling [list $load] $window 1 0]
        set label "vt probe reference [dict get $mode name] falling tt [dict get $load name]"
        lappend jobs [copadscan::spice::job [dict get $deck text] -tags [dict get $deck tags] \
            -outputs [dict get $deck outputs] -label $label]
        lappend work [list [dict get $mode name] [dict get $load name]]
    }
}
set folders [copadscan::spice::run $jobs -progress "vt probe"]

foreach item $work folder $folders {
    lassign $item mode load
    set reference [copadscan::vt::read_waveform [file join $folder $load.txt] $t0]
    set step [copadscan::vt::read_raw [file join $build tt vt $mode.falling.$load.tsv]]
    lassign [largest_difference $step $reference] largest at
    puts [format "%s falling %s at tt: largest difference %.3f mV at %.3f ns, %d points against %d at 10 ps" \
        $mode $load [expr {1000 * $largest}] [expr {1e9 * $at}] [llength [dict get $step times]] \
        [llength [dict get $reference times]]]
}
