package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

source [file join [file dirname [file dirname [file normalize [info script]]]] doc probes kit_timing.tcl]
set scratch [makeDirectory kit_timing]

# Waveforms as lists: a rail ramp between two times, flat on either side
proc ramp {times from to start end} {
    set values {}
    foreach t $times {
        if {$t <= $start} {
            lappend values $from
        } elseif {$t >= $end} {
            lappend values $to
        } else {
            lappend values [expr {$from + ($to - $from) * ($t - $start) / ($end - $start)}]
        }
    }
    return $values
}

proc rounded {values} {
    return [lmap value $values {format %.6f $value}]
}

# Made-up thresholds, each unlike its partner, so that a rise threshold read
# for a fall, a slew pair swapped or the derate applied the wrong way changes
# the result
set thresholds {
    input_threshold_pct_rise 40.0 input_threshold_pct_fall 60.0
    output_threshold_pct_rise 30.0 output_threshold_pct_fall 70.0
    slew_lower_threshold_pct_rise 10.0 slew_upper_threshold_pct_rise 90.0
    slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0
    slew_derate_from_library 0.5
}
set grid {0.0 0.5 1.0 1.02 1.05 1.1 1.5 2.0 2.3 2.5 2.7 3.0 3.5 3.7 4.0 4.5 5.0}

# Crossings
test kit_timing-1.1 {rising crossings between samples are interpolated, by hand} -body {
    set times {0.0 1.0 1.5 2.0 2.5 3.0 4.0}
    set values [ramp $times 0.0 3.3 1.0 3.0]
    rounded [list [kit_timing::crossing $times $values 0.66 rising 0.0 wave.txt] \
        [kit_timing::crossing $times $values 2.64 rising 0.0 wave.txt]]
} -result {1.400000 2.600000}

test kit_timing-1.2 {falling crossings by hand: 80% of the rail comes first, 20% last} -body {
    set times {0.0 1.0 1.5 2.0 2.5 3.0 4.0}
    set values [ramp $times 3.3 0.0 1.0 3.0]
    rounded [list [kit_timing::crossing $times $values 2.64 falling 0.0 wave.txt] \
        [kit_timing::crossing $times $values 0.66 falling 0.0 wave.txt]]
} -result {1.400000 2.600000}

test kit_timing-1.3 {a rising edge read as falling fails, since it starts below the level} -body {
    set times {0.0 1.0 2.0 3.0}
    kit_timing::crossing $times [ramp $times 0.0 3.3 1.0 2.0] 1.65 falling 0.0 wave.txt
} -returnCodes error -match glob -result {wave.txt: already at or past 1.65 V falling at 0 s}

test kit_timing-1.4 {a waveform that never crosses fails naming it} -body {
    set times {0.0 1.0 2.0 3.0}
    kit_timing::crossing $times [ramp $times 0.0 3.0 1.0 2.0] 3.135 rising 0.0 wave.txt
} -returnCodes error -result {wave.txt: never reaches 3.135 V rising after 0 s}

test kit_timing-1.5 {a level met at the last sample is crossed there} -body {
    set times {0.0 1.0 2.0}
    kit_timing::crossing $times {0.0 1.0 2.97} 2.97 rising 0.0 wave.txt
} -result 2.0

test kit_timing-1.6 {a level missed by 1 mV at the last sample fails} -body {
    set times {0.0 1.0 2.0}
    kit_timing::crossing $times {0.0 1.0 2.969} 2.97 rising 0.0 wave.txt
} -returnCodes error -result {wave.txt: never reaches 2.97 V rising after 0 s}

test kit_timing-1.7 {an edge before the search start is passed over for the next one} -body {
    set times {0.0 1.0 2.0 3.0 4.0 5.0 6.0}
    set values {0.0 0.0 3.3 0.0 0.0 3.3 3.3}
    kit_timing::crossing $times $values 1.65 rising 3.0 wave.txt
} -result 4.5

test kit_timing-1.8 {a direction other than rising or falling fails} -body {
    kit_timing::crossing {0.0 1.0} {0.0 1.0} 0.5 up 0.0 wave.txt
} -returnCodes error -result {wave.txt: direction 'up' is neither rising nor falling}

# Delay and transition
test kit_timing-2.1 {rising OUT and PAD: delay and transition by hand with the rise thresholds} -body {
    # OUT 40% of 1.8 V at 1.04, PAD 30% of 3.3 V at 2.6, 10% at 2.2 and
    # 90% at 3.8, the 1.6 ns over the derate 0.5
    set waves [dict create times $grid out [ramp $grid 0.0 1.8 1.0 1.1] pad [ramp $grid 0.0 3.3 2.0 4.0]]
    rounded [dict values [kit_timing::measure $waves $thresholds 1.8 3.3 rising rising 0.5 wave.txt]]
} -result {1.560000 3.200000}

test kit_timing-2.2 {falling OUT and PAD: delay and transition by hand with the fall thresholds} -body {
    # OUT 60% at 1.04, PAD 70% at 2.6, 80% at 2.4 and 20% at 3.6, 1.2 ns
    # over the derate 0.5
    set waves [dict create times $grid out [ramp $grid 1.8 0.0 1.0 1.1] pad [ramp $grid 3.3 0.0 2.0 4.0]]
    rounded [dict values [kit_timing::measure $waves $thresholds 1.8 3.3 falling falling 0.5 wave.txt]]
} -result {1.560000 2.400000}

test kit_timing-2.3 {the same edges with the rise and fall thresholds exchanged give other figures} -body {
    set swapped [dict create]
    dict for {name value} $thresholds {
        dict set swapped [string map {_rise _fall _fall _rise} $name] $value
    }
    set waves [dict create times $grid out [ramp $grid 0.0 1.8 1.0 1.1] pad [ramp $grid 0.0 3.3 2.0 4.0]]
    rounded [dict values [kit_timing::measure $waves $swapped 1.8 3.3 rising rising 0.5 wave.txt]]
} -result {2.340000 2.400000}

test kit_timing-2.4 {a pad that stops short of the upper slew threshold fails naming the file} -body {
    set waves [dict create times $grid out [ramp $grid 0.0 1.8 1.0 1.1] pad [ramp $grid 0.0 2.9 2.0 4.0]]
    kit_timing::measure $waves $thresholds 1.8 3.3 rising rising 0.5 /runs/key/waves.txt
} -returnCodes error -result {/runs/key/waves.txt, PAD: never reaches 2.97 V rising after 0.5 s}

test kit_timing-2.5 {OUT that never moves fails naming the file} -body {
    set waves [dict create times $grid out [lrepeat [llength $grid] 0.0] pad [ramp $grid 0.0 3.3 2.0 4.0]]
    kit_timing::measure $waves $thresholds 1.8 3.3 rising rising 0.5 /runs/key/waves.txt
} -returnCodes error -result {/runs/key/waves.txt, OUT: never reaches 0.72 V rising after 0.5 s}

test kit_timing-2.6 {an edge name other than rising or falling fails} -body {
    set waves [dict create times $grid out [ramp $grid 0.0 1.8 1.0 1.1] pad [ramp $grid 0.0 3.3 2.0 4.0]]
    kit_timing::measure $waves $thresholds 1.8 3.3 rise rising 0.5 wave.txt
} -returnCodes error -result {wave.txt: edge 'rise' is neither rising nor falling}

# Input ramp
test kit_timing-3.1 {the kit's 0.01 ns at 20-80% and derate 1 is a 16.667 ps ramp, and 10-90% at derate 0.5 one of 6.25 ps} -body {
    rounded [list [expr {[kit_timing::input_ramp 0.01e-9 20.0 80.0 1.0] / 1e-12}] \
        [expr {[kit_timing::input_ramp 0.01e-9 10.0 90.0 0.5] / 1e-12}]]
} -result {16.666667 6.250000}

test kit_timing-3.2 {a PAD ramp built for a transition of 1 ns measures 1 ns} -body {
    set full [kit_timing::input_ramp 1.0 10.0 90.0 0.5]
    set times {0.0 1.0 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.625 3.0 4.0}
    set waves [dict create times $times out [ramp $times 0.0 1.8 1.0 1.1] pad [ramp $times 0.0 3.3 2.0 [expr {2.0 + $full}]]]
    list [format %.4f $full] [format %.6f [dict get [kit_timing::measure $waves $thresholds 1.8 3.3 rising rising 0.5 wave.txt] transition]]
} -result {0.6250 1.000000}

test kit_timing-3.3 {slew thresholds in the wrong order fail} -body {
    kit_timing::input_ramp 0.01 80.0 20.0 1.0
} -returnCodes error -result {input ramp of transition 0.01 between 80.0 and 20.0% with derate 1.0: not a ramp}

# Median, worst, least and error
test kit_timing-4.1 {median of an odd count, in both orders} -body {
    list [kit_timing::median {3.0 1.0 2.0}] [kit_timing::median {1.0 2.0 3.0}] [kit_timing::median {3.0 2.0 1.0}]
} -result {2.0 2.0 2.0}

test kit_timing-4.2 {median of an even count is the mean of the middle two, in both orders} -body {
    list [kit_timing::median {4.0 1.0 3.0 2.0}] [kit_timing::median {1.0 2.0 3.0 4.0}] [kit_timing::median {4.0 3.0 2.0 1.0}]
} -result {2.5 2.5 2.5}

test kit_timing-4.3 {median of no values fails} -body {
    kit_timing::median {}
} -returnCodes error -result {median of no values}

test kit_timing-4.4 {median of a garbled value fails naming it} -body {
    kit_timing::median {1.0 n/a}
} -returnCodes error -result {median: 'n/a' is not a number}

test kit_timing-4.5 {the worst error is the largest magnitude, negative or positive, in both orders} -body {
    set small [dict create error 5.0 what a]
    set large [dict create error -7.0 what b]
    list [dict get [kit_timing::worst [list $small $large] error] what] \
        [dict get [kit_timing::worst [list $large $small] error] what]
} -result {b b}

test kit_timing-4.6 {of two errors of equal magnitude the first is the worst} -body {
    dict get [kit_timing::worst [list {error -3.0 what a} {error 3.0 what b}] error] what
} -result a

test kit_timing-4.7 {the least input transition is found in both orders} -body {
    list [kit_timing::smallest {0.01 0.26 0.51}] [kit_timing::smallest {0.51 0.26 0.01}] [kit_timing::smallest {0.26 0.01 0.01}]
} -result {0 2 1}

test kit_timing-4.8 {error in percent of the kit, above and below} -body {
    rounded [list [kit_timing::error_pct 1.1 1.0 point] [kit_timing::error_pct 0.9 1.0 point]]
} -result {10.000000 -10.000000}

test kit_timing-4.9 {a kit value of 0, as the scalar transitions of the disable arcs, fails naming the point} -body {
    kit_timing::error_pct 1.0 0.0 {kit timing dm100_slow0 rising 1.12721 index transition}
} -returnCodes error -result {kit timing dm100_slow0 rising 1.12721 index transition: the kit's value is 0.0, no base for an error}

# wrdata output
set waves_path [file join $scratch waves.txt]
test kit_timing-5.1 {three columns of wrdata read as time, OUT and PAD} -body {
    copadscan::write_file $waves_path " 0.00000000e+00  0.00000000e+00  3.30000000e+00 \n 1.00000000e-12  1.80000000e+00  3.20000000e+00 \n"
    kit_timing::read_waves $waves_path
} -result {times {0.0 1e-12} out {0.0 1.8} pad {3.3 3.2}}

test kit_timing-5.2 {a missing file fails naming it} -body {
    kit_timing::read_waves [file join $scratch absent.txt]
} -returnCodes error -result "[file join $scratch absent.txt]: no such file"

test kit_timing-5.3 {a line of two fields fails naming the file and line} -body {
    copadscan::write_file $waves_path "0 0 3.3\n1e-12 1.8\n"
    kit_timing::read_waves $waves_path
} -returnCodes error -result "$waves_path:2: 2 fields, expected time, OUT and PAD"

test kit_timing-5.4 {a value that is no number fails naming the file and line} -body {
    copadscan::write_file $waves_path "0 0 3.3\n1e-12 1.8 nan\n"
    kit_timing::read_waves $waves_path
} -returnCodes error -result "$waves_path:2: 'nan' is not a number"

test kit_timing-5.5 {a time that does not ascend fails naming the file and line} -body {
    copadscan::write_file $waves_path "0 0 3.3\n1e-12 1.8 3.2\n1e-12 1.8 3.1\n"
    kit_timing::read_waves $waves_path
} -returnCodes error -result "$waves_path:3: time 1e-12 does not ascend"

test kit_timing-5.6 {an empty file fails as cut short} -body {
    copadscan::write_file $waves_path ""
    kit_timing::read_waves $waves_path
} -returnCodes error -result "$waves_path: 0 samples, the waveform is missing or cut short"

# Liberty units, thresholds and tables of a made-up library
proc library {path args} {
    set values [dict merge {
        time_unit {"1ns"}
        load_unit {1.000000, "pf"}
        input_rise 50.0
        upper_rise 80.0
        derate 1.0
        row {"1, 2, 3", "4, 5, 6"}
    } $args]
    copadscan::write_file $path [string map [list \
        @time_unit [dict get $values time_unit] @load_unit [dict get $values load_unit] \
        @input_rise [dict get $values input_rise] @upper_rise [dict get $values upper_rise] \
        @derate [dict get $values derate] @row [dict get $values row]] {library (probe) {
  time_unit : @time_unit ;
  capacitive_load_unit (@load_unit) ;
  input_threshold_pct_rise : @input_rise ;
  input_threshold_pct_fall : 50.0 ;
  output_threshold_pct_rise : 50.0 ;
  output_threshold_pct_fall : 50.0 ;
  slew_lower_threshold_pct_rise : 20.0 ;
  slew_upper_threshold_pct_rise : @upper_rise ;
  slew_lower_threshold_pct_fall : 20.0 ;
  slew_upper_threshold_pct_fall : 80.0 ;
  slew_derate_from_library : @derate ;
  lu_table_template (del_1_2_3) {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  cell (probe_pad) {
    pin (PAD) {
      direction : "inout" ;
      capacitance : 1.117 ;
      timing () {
        related_pin : "OUT" ;
        timing_sense : "positive_unate" ;
        when : "( !OE_N & DM[1] )" ;
        cell_rise (del_1_2_3) {
          index_1 ("0.5, 0.01") ;
          index_2 ("1.1, 2.2, 3.3") ;
          values (@row) ;
        }
        rise_transition (scalar) {
          values ("0.0") ;
        }
      }
    }
  }
}
}]
    return [copadscan::liberty::read $path]
}
set lib_path [file join $scratch probe.lib]

test kit_timing-6.1 {1 pf and 10 ff load units, 1ns and 10ps time units} -body {
    set pf [kit_timing::load_unit [library $lib_path]]
    set ff [kit_timing::load_unit [library $lib_path load_unit {10, "ff"}]]
    set ps [kit_timing::time_unit [library $lib_path time_unit {"10ps"}]]
    lmap value [list $pf $ff $ps [kit_timing::time_unit [library $lib_path]]] {format %.4g $value}
} -result {1e-12 1e-14 1e-11 1e-09}

test kit_timing-6.2 {a load unit of nf fails naming the file and line} -body {
    kit_timing::load_unit [library $lib_path load_unit {1, "nf"}]
} -returnCodes error -result "$lib_path:3: capacitive_load_unit (1, nf) is not a positive number and ff or pf"

test kit_timing-6.3 {a time unit of 1us fails naming the file and line} -body {
    kit_timing::time_unit [library $lib_path time_unit {"1us"}]
} -returnCodes error -result "$lib_path:2: time_unit '1us' is not 1ps, 10ps, 100ps or 1ns"

test kit_timing-6.4 {thresholds read, with 99.9% the highest that passes} -body {
    dict get [kit_timing::thresholds [library $lib_path input_rise 99.9 upper_rise 80.0]] input_threshold_pct_rise
} -result 99.9

test kit_timing-6.5 {a threshold of 100% fails naming the file and line} -body {
    kit_timing::thresholds [library $lib_path input_rise 100]
} -returnCodes error -result "$lib_path:4: input_threshold_pct_rise is 100, not between 0 and 100"

test kit_timing-6.6 {an upper slew threshold equal to the lower one fails} -body {
    kit_timing::thresholds [library $lib_path upper_rise 20.0]
} -returnCodes error -result "$lib_path:9: slew_upper_threshold_pct_rise is not above slew_lower_threshold_pct_rise"

test kit_timing-6.7 {a derate of 0 fails} -body {
    kit_timing::thresholds [library $lib_path derate 0]
} -returnCodes error -result "$lib_path:12: slew_derate_from_library is 0, not above 0"

test kit_timing-6.8 {a table reads its variables, indices and rows, and a scalar one is marked} -body {
    set lib [library $lib_path]
    set arc [lindex [copadscan::liberty::arcs $lib probe_pad PAD OUT] 0]
    set timing [kit_timing::timing_group $lib probe_pad PAD $arc]
    set delay [kit_timing::table $lib $timing cell_rise]
    list [dict get $delay line] [dict get $delay variables] [dict get $delay index_1] [dict get $delay index_2] \
        [dict get $delay rows] [dict get [kit_timing::table $lib $timing rise_transition] scalar] \
        [kit_timing::table $lib $timing cell_fall]
} -result {27 {input_net_transition total_output_net_capacitance} {0.5 0.01} {1.1 2.2 3.3} {{1.0 2.0 3.0} {4.0 5.0 6.0}} 1 {}}

test kit_timing-6.9 {a row short of a value fails naming the file and line} -body {
    set lib [library $lib_path row {"1, 2, 3", "4, 5"}]
    set arc [lindex [copadscan::liberty::arcs $lib probe_pad PAD OUT] 0]
    kit_timing::table $lib [kit_timing::timing_group $lib probe_pad PAD $arc] cell_rise
} -returnCodes error -result "$lib_path:30: a row of cell_rise has 2 values for 3 index_2 entries"

test kit_timing-6.10 {a garbled value fails naming the file and line} -body {
    set lib [library $lib_path row {"1, 2, 3", "4, x5, 6"}]
    set arc [lindex [copadscan::liberty::arcs $lib probe_pad PAD OUT] 0]
    kit_timing::table $lib [kit_timing::timing_group $lib probe_pad PAD $arc] cell_rise
} -returnCodes error -result "$lib_path:30: values of cell_rise: 'x5' is not a number"

test kit_timing-6.11 {a missing row fails naming the file and line} -body {
    set lib [library $lib_path row {"1, 2, 3"}]
    set arc [lindex [copadscan::liberty::arcs $lib probe_pad PAD OUT] 0]
    kit_timing::table $lib [kit_timing::timing_group $lib probe_pad PAD $arc] cell_rise
} -returnCodes error -result "$lib_path:30: cell_rise has 1 rows for 2 index_1 entries"

# When conditions against control vectors
test kit_timing-7.1 {a when holds only where every vector has its levels} -body {
    set on {OE_N 0 DM[1] 1 OUT 1}
    set off {OE_N 1 DM[1] 1 OUT 0}
    list [kit_timing::holds "( !OE_N & DM\[1\] )" [list $on $on] probe.lib:23] \
        [kit_timing::holds "( !OE_N & DM\[1\] )" [list $on $off] probe.lib:23] \
        [kit_timing::holds "( !OE_N & DM\[1\] )" [list $off $on] probe.lib:23]
} -result {1 0 0}

test kit_timing-7.2 {a when naming a pin the vectors lack fails naming the arc's line} -body {
    kit_timing::holds "( !OE_N & SLOW )" [list {OE_N 0 OUT 1}] probe.lib:23
} -returnCodes error -result {probe.lib:23: when "( !OE_N & SLOW )" names SLOW, which the control vectors do not set}

cleanupTests
