# Build of a deliberate test bug: reruns the V-t step at tt on the CI sample
# from the built transients, with waveforms_swapped.patch applied, and prints
# the end-point figure of the files it wrote.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require copadscan

proc waveforms_swapped_main {} {
    set spec [copadscan::pad::read [file join $copadscan::root pads sky130_fd_io__top_gpiov2.tcl]]
    copadscan::steps::vt $spec tt sample ""
    set vddio [dict get [copadscan::sensitise::context $spec typ] vddio]
    set measured [copadscan::vt::endpoint_figure [copadscan::pad::build $spec] typ $vddio]
    set worst [copadscan::vt::worst [dict get $measured entries]]
    set figure [expr {1000 * [dict get $worst error]}]
    puts [format "waveforms_swapped: endpoint_error_mv at tt = %.1f, worst at %s" $figure [dict get $worst note]]

    # The fault must miss by far more than the limit, as swapped edges do.
    if {$figure <= 400} {
        error [format "the end-point figure, %.1f mV, is not above 400 mV; the swap did not reach the written files" $figure]
    }
}

waveforms_swapped_main
