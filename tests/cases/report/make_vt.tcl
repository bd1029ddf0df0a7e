# Writes the V-t files of the report case root: mode dm110_slow0 at tt, each
# edge and load a three-sample ramp over 1 ns with a 256 ns window. Run from
# the project root: tclsh tests/cases/report/make_vt.tcl
lappend auto_path lib
package require copadscan

set build [file join tests cases report root build sky130_test__pad]
set mode dm110_slow0
set rows {}
set ramps {}
foreach edge {rising falling} {
    foreach load {fixture second ramp} ohms {100.0 100.0 100.0} farads {5e-11 0 0} \
        rail [expr {$edge eq "rising" ? {VSSIO VDDIO VSSIO} : {VDDIO VSSIO VDDIO}}] {
        set rail_volts [expr {$rail eq "VDDIO" ? 0.2 : 0.0}]
        lassign [expr {$edge eq "rising" ? {0.0 0.1} : {0.2 0.1}}] start final
        if {$load eq "second"} {
            lassign [expr {$edge eq "rising" ? {0.1 0.2} : {0.1 0.0}}] start final
        }
        set middle [expr {($start + $final) / 2.0}]
        set times {0.0 1e-9 2.56e-7}
        set values [list $start $middle $final]
        set raw "time\tvoltage\n"
        foreach t $times v $values {
            append raw [format "%.9e\t%.9e\n" $t $v]
        }
        copadscan::write_file [file join $build tt vt $mode.$edge.$load.tsv] $raw
        copadscan::vt::write_waveform [file join $build vt $mode $edge.$load.tsv] \
            "case table, written by tests/cases/report/make_vt.tcl" \
            [dict create ohms $ohms farads $farads volts [dict create typ $rail_volts min [expr {$rail eq "VDDIO" ? 0.16 : 0.0}]]] \
            $times [dict create typ $values min {NA NA NA}]
        lappend rows [dict create column typ mode $mode edge $edge load $load corner tt ohms $ohms farads $farads \
            rail $rail reached 1 window_ns 256 doublings 0 settled 1 distance_mv 0.000 moved_mv 0.000 \
            op_start_v [format %.6f $start] op_final_v [format %.6f $final] \
            table_start_v [format %.6f [expr {$start + 0.001}]] table_final_v [format %.6f [expr {$final - 0.002}]] \
            points 120 seconds 4.5 reasons - rows 3 first_error_mv 1.000 last_error_mv 2.000]
        if {$load eq "ramp"} {
            lappend ramps [dict create column typ edge $edge dv_v 0.060000 dt_s 6.000000e-10 r_load_ohm $ohms]
        }
    }
}
copadscan::write_table [file join $build vt $mode summary.tsv] \
    [list column {*}$copadscan::vt::transient_fields rows first_error_mv last_error_mv] $rows
copadscan::write_table [file join $build vt $mode ramp.tsv] {column edge dv_v dt_s r_load_ohm} $ramps
copadscan::write_table [file join $build vt $mode c_comp.tsv] {column c_comp_f} {{column typ c_comp_f 6.060000e-13}}
copadscan::write_table [file join $build vt modes.tsv] {mode model_type na left_out status} \
    [list [dict create mode $mode model_type I/O na min left_out - status "written without min: its I-V column is NA"]]
