# V-t extractor
#
# One ngspice session per drive mode, edge and corner runs three transients,
# one per load, with the fixture altered between them. Each transient runs at
# a 10 ps step until the pad is 80% of the way to its final .op value and 8 tau
# after that, then under truncation-error control until the edge has settled
# in a window that doubles at most twice. The waveforms are reduced to IBIS
# tables by greedy insertion, and their end rows are held to the DC solution of
# the written I-V tables at the same fixture.
namespace eval copadscan::vt {
    variable fixture_farads 50e-12
    variable edge_start 5e-9
    variable edge_ramp 100e-12
    variable fine_step 10e-12
    variable fast_share 0.8
    variable tau_count 8
    variable first_window 256e-9
    variable doublings 2
    variable settle_volts 0.002
    variable settle_share 0.001
    variable weak_ohms 1000.0
    variable weak_steps 2000
    variable reduction_share 0.002
    variable max_rows 1000
    variable bisections 64
    variable bisection_volts 1e-7
    variable comp_frequency 10e6
    variable fine_steps 2000

    # The starting state is forced through Bic with this conductance while
    # ngspice solves the transient's operating point, and released at 0.2 ns.
    variable ic_siemens 100
    variable ic_release 0.2e-9

    variable loads {fixture second ramp}
    variable edges {rising falling}
    variable keywords {rising {[Rising Waveform]} falling {[Falling Waveform]}}
    variable ranks {pull-down 0 high-Z 1 pull-up 2}
    variable transient_fields {
        mode edge load corner ohms farads rail reached window_ns doublings settled distance_mv moved_mv
        op_start_v op_final_v table_start_v table_final_v points seconds reasons
    }
}

# Fixtures and loads

# A fixture resistance from a typ drive strength: 50 Ohm under 100 Ohm, else
# the strength rounded to two significant digits
proc copadscan::vt::fixture_ohms {ohms} {
    if {![string is double -strict $ohms] || $ohms <= 0} {
        copadscan::fail vt "drive strength '$ohms' is not a resistance"
    }
    if {$ohms < 100} {
        return 50.0
    }
    return [expr {double([format %.2g $ohms])}]
}

# OUT levels and driver states at the start and end of each pad edge. The pad
# rises when the driver goes from the lower state to the higher, in the order
# pull-down, high-Z, pull-up, whatever the polarity.
proc copadscan::vt::edges {mode} {
    variable ranks
    set states [dict create 0 [dict get $mode out_0] 1 [dict get $mode out_1]]
    foreach level {0 1} {
        if {![dict exists $ranks [dict get $states $level]]} {
            copadscan::fail vt "mode [dict get $mode name]: OUT = $level gives '[dict get $states $level]', not a driver state"
        }
    }
    set low [dict get $ranks [dict get $states 0]]
    set high [dict get $ranks [dict get $states 1]]
    if {$low == $high} {
        copadscan::fail vt "mode [dict get $mode name]: OUT = 0 and 1 both give [dict get $states 0]"
    }
    set up [expr {$low < $high ? 1 : 0}]
    set down [expr {1 - $up}]
    return [dict create \
        rising [dict create start_level $down final_level $up \
            start_state [dict get $states $down] final_state [dict get $states $up]] \
        falling [dict create start_level $up final_level $down \
            start_state [dict get $states $up] final_state [dict get $states $down]]]
}

# The three loads of an edge: name, capacitance, resistance and the rail the
# resistor goes to
proc copadscan::vt::loads {model_type edge r_up r_down} {
    variable fixture_farads
    switch -- $model_type {
        I/O - 3-state - Output {
            if {$edge eq "rising"} {
                set r [fixture_ohms $r_up]
                set rails {VSSIO VDDIO VSSIO}
                set seconds [list $r $r]
            } else {
                set r [fixture_ohms $r_down]
                set rails {VDDIO VSSIO VDDIO}
                set seconds [list $r $r]
            }
        }
        I/O_open_drain - Output_open_drain - Open_drain {
            set r [fixture_ohms $r_down]
            set rails {VDDIO VDDIO VDDIO}
            set seconds [list $r [expr {2 * $r}]]
        }
        I/O_open_source - Output_open_source - Open_source {
            set r [fixture_ohms $r_up]
            set rails {VSSIO VSSIO VSSIO}
            set seconds [list $r [expr {2 * $r}]]
        }
        default {
            copadscan::fail vt "no V-t loads for model type '$model_type'"
        }
    }
    if {$edge ni {rising falling}} {
        copadscan::fail vt "edge '$edge' is neither rising nor falling"
    }
    lassign $seconds first second
    return [list \
        [dict create name fixture farads $fixture_farads ohms $first rail [lindex $rails 0]] \
        [dict create name second farads 0 ohms $second rail [lindex $rails 1]] \
        [dict create name ramp farads 0 ohms $r rail [lindex $rails 2]]]
}

proc copadscan::vt::rail_volts {rail vddio} {
    switch -- $rail {
        VDDIO { return $vddio }
        VSSIO { return 0.0 }
    }
    copadscan::fail vt "rail '$rail' is neither VDDIO nor VSSIO"
}

# First window of an edge from the fixture's time constant
proc copadscan::vt::window {ohms} {
    variable fixture_farads
    variable tau_count
    variable first_window
    return [expr {max($tau_count * $ohms * $fixture_farads, $first_window)}]
}

# DC solution of the I-V tables

# Current into the pad at pad voltage v for one column of a mode's tables, a
# dict from table name to {voltages values}, with the driver in state
proc copadscan::vt::pad_current {tables state vddio v} {
    set current 0.0
    set parts {gnd_clamp power_clamp}
    switch -- $state {
        pull-down { lappend parts pulldown }
        pull-up { lappend parts pullup }
        high-Z {}
        default { copadscan::fail vt "driver state '$state' is not pull-down, pull-up or high-Z" }
    }
    foreach table $parts {
        if {![dict exists $tables $table]} {
            copadscan::fail vt "the I-V tables have no $table table for the $state state"
        }
        lassign [dict get $tables $table] voltages values
        set x [expr {$table in {pullup power_clamp} ? $vddio - $v : $v}]
        set current [expr {$current + [copadscan::iv::interpolate $voltages $values $x]}]
    }
    return $current
}

# Pad voltage at which the tables' current equals what the fixture resistor
# delivers from its rail, by bisection. Both sides grow with the pad voltage.
proc copadscan::vt::dc_solution {tables state vddio rail ohms} {
    variable bisections
    variable bisection_volts
    set lo [expr {-$vddio}]
    set hi [expr {2.0 * $vddio}]
    set f_lo [expr {[pad_current $tables $state $vddio $lo] - ($rail - $lo) / $ohms}]
    set f_hi [expr {[pad_current $tables $state $vddio $hi] - ($rail - $hi) / $ohms}]
    if {$f_lo > 0 || $f_hi < 0} {
        copadscan::fail vt "the $state tables have no DC solution with $ohms Ohm to $rail V between $lo and $hi V"
    }
    for {set count 0} {$count < $bisections && $hi - $lo > $bisection_volts} {incr count} {
        set middle [expr {($lo + $hi) / 2.0}]
        set f [expr {[pad_current $tables $state $vddio $middle] - ($rail - $middle) / $ohms}]
        if {$f > 0} {
            set hi $middle
        } else {
            set lo $middle
        }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# One column of a mode's written I-V tables, NA columns refused
proc copadscan::vt::column_tables {folder column} {
    set tables [dict create]
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        set path [file join $folder $table.tsv]
        if {![file exists $path]} {
            continue
        }
        set read [copadscan::iv::read_table $path]
        if {![dict exists $read columns $column]} {
            copadscan::fail vt "$path: no column $column"
        }
        set values [dict get $read columns $column]
        if {"NA" in $values} {
            return {}
        }
        dict set tables $table [list [dict get $read voltages] $values]
    }
    if {![dict exists $tables gnd_clamp] || ![dict exists $tables power_clamp]} {
        copadscan::fail vt "$folder: the clamp tables are missing"
    }
    return $tables
}

# Decks

# Control lines of one transient: the final and starting .op at the load,
# then the edge from the .ic at the table solution, at a 10 ps step to the 80%
# crossing and 8 tau after it, then under truncation-error control to a window
# that doubles while the edge is not settled.
proc copadscan::vt::Transient {load edge levels out ic window weak} {
    variable fine_step
    variable edge_start
    variable edge_ramp
    variable doublings
    variable settle_volts
    variable weak_steps
    variable fine_steps
    variable fast_share
    variable tau_count
    variable ic_release
    set name [dict get $load name]
    set t0 [expr {$edge_start + $edge_ramp / 2.0}]
    set stop [Seconds [expr {$t0 + $window * (1 << $doublings)}]]
    set lines [list "* $name load" \
        "alter cfix [dict get $load farads]" \
        "alter rfix [dict get $load ohms]" \
        "alter vrail dc [dict get $load volts]" \
        "alter vicset dc [format %.6f $ic]" \
        "alter $out dc [dict get $levels final]" \
        op \
        "let vt_level = v(fixture)" \
        {set vt_final = "$&vt_level"} \
        "alter $out dc [dict get $levels start]" \
        op \
        "let vt_level = v(fixture)" \
        {set vt_start = "$&vt_level"} \
        "echo \"@@ ${name}_op final=\$vt_final start=\$vt_start\"" \
        "destroy all"]

    # Every pause is a `stop when time >` condition, which sets no
    # breakpoint: ngspice refuses one before `tran` that lies in the past of
    # the session's previous transient, and after a pause on a breakpoint it
    # restarts at a picosecond step, from which the pad at VDDIO of DM = 110
    # rising at ff, second load, did not grow again.
    if {$weak} {
        set tmax [Seconds [expr {$window / $weak_steps}]]
        lappend lines "stop when time > [Seconds [expr {$t0 + $window}]]" "tran $tmax $stop 0 $tmax"
    } else {
        # The pad is released from its starting voltage at 0.2 ns under the
        # fine step, since a lifted limit there stopped the open-drain falling
        # edge at ff with "Timestep too small" under KLU. Nothing moves after
        # that before the edge, so the limit is lifted until just before the
        # ramp. The fine step then runs to the 80% crossing and 8 tau of the
        # load after it, for at most fine_steps steps, since the open-drain
        # falling edge takes 60 to 110 ns to come 80% of the way. Without the
        # fine step the loads without a capacitor stopped with "Timestep too
        # small" at the ramp at ff under KLU.
        set cap [Seconds [expr {$edge_start + $fine_steps * $fine_step}]]
        set release [Seconds [expr {$ic_release + 0.1e-9}]]
        set tail [expr {$tau_count * [dict get $load ohms] * [dict get $load farads]}]
        lappend lines \
            "let vt_level = \$vt_start + $fast_share * (\$vt_final - \$vt_start)" \
            {set vt_threshold = "$&vt_level"} \
            "stop when time > $release" "tran [Seconds $fine_step] $stop" "delete all" \
            "set nostepsizelimit" "stop when time > [Seconds [expr {$edge_start - $edge_ramp}]]" resume \
            "delete all" "unset nostepsizelimit" \
            "stop when v(fixture) [expr {$edge eq "rising" ? "gt" : "lt"}] \$vt_threshold" \
            "stop when time > $cap" resume "delete all"
        if {$tail > 0} {
            lappend lines "let vt_level = time\[length(time) - 1\] + [Seconds $tail]" \
                "if vt_level gt $cap" "let vt_level = $cap" end \
                "if vt_level gt time\[length(time) - 1\]" {stop when time > $&vt_level} resume "delete all" end
        }
        lappend lines "set nostepsizelimit" "stop when time > [Seconds [expr {$t0 + $window}]]" resume
    }

    # Window blocks, nested so that each runs only when the one before it
    # left the last sample more than settle_volts from the final .op value
    set blocks {}
    for {set k 0} {$k <= $doublings} {incr k} {
        set block [list "let vt_doublings = $k" "let vt_window = [Seconds [expr {$window * (1 << $k)}]]"]
        if {$k > 0} {
            if {$k < $doublings} {
                lappend block "stop when time > [Seconds [expr {$t0 + $window * (1 << $k)}]]"
            }
            lappend block resume
        }
        lappend block "delete all" "let vt_last = v(fixture)\[length(time) - 1\]" \
            "let vt_settled = abs(vt_last - \$vt_final) le $settle_volts"
        lappend blocks $block
    }
    set nested [lindex $blocks end]
    for {set k [expr {$doublings - 1}]} {$k >= 0} {incr k -1} {
        set nested [list {*}[lindex $blocks $k] "if vt_settled eq 0" {*}$nested end]
    }
    lappend lines {*}$nested
    if {!$weak} {
        lappend lines "unset nostepsizelimit"
    }
    lappend lines "let vt_points = length(time)" \
        "echo \"@@ $name window=\$&vt_window doublings=\$&vt_doublings settled=\$&vt_settled points=\$&vt_points\"" \
        "wrdata $name.txt v(fixture)" \
        "rusage time" \
        "destroy all"
    return $lines
}

proc copadscan::vt::Seconds {value} {
    return [format %.6g $value]
}

# Pad capacitance with the driver off: the pad held at VDDIO/2 through a
# small resistor, and the imaginary part of its admittance over omega
proc copadscan::vt::comp_lines {vddio} {
    variable comp_frequency
    return [list "* pad capacitance" \
        "alter cfix 0" "alter rfix 1e-3" "alter vrail dc [expr {$vddio / 2.0}]" "alter vrail acmag 1" \
        "ac lin 1 $comp_frequency $comp_frequency" \
        "let vt_admittance = -i(vpad) / v(PAD)" \
        "let vt_farads = imag(vt_admittance) / (2 * pi * $comp_frequency)" \
        "echo \"@@ c_comp farads=\$&vt_farads\"" \
        "alter vrail acmag 0" "destroy all"]
}

# Fixture elements shared by the three transients and the AC point
proc copadscan::vt::fixture_lines {} {
    variable ic_siemens
    variable ic_release
    return [list \
        "Cfix fixture 0 0" \
        "Rfix fixture rail 50" \
        "Vrail rail 0 dc 0 ac 0" \
        "Vicset icset 0 dc 0" \
        "Vicgate icgate 0 dc 0 pwl(0 $ic_siemens [Seconds [expr {$ic_release / 2}]] $ic_siemens [Seconds $ic_release] 0)" \
        "Bic fixture 0 I = (v(fixture) - v(icset)) * v(icgate)"]
}

# One session of a mode, edge and corner. controls holds the onhigh, onlow
# and disabled vectors of the I-V step; the two driving ones may differ only
# in OUT. ics gives the starting pad voltage of each load, and comp adds the
# pad capacitance.
proc copadscan::vt::session_deck {context mode controls edge loads ics window weak comp} {
    set input [dict get $context input]
    set levels [dict get [edges $mode] $edge]
    set start [expr {[dict get $levels start_level] ? "onhigh" : "onlow"}]
    set final [expr {[dict get $levels final_level] ? "onhigh" : "onlow"}]
    dict for {pin level} [dict get $controls $start] {
        if {$pin ne $input && [dict get $controls $final $pin] ne $level} {
            copadscan::fail vt "mode [dict get $mode name]: the $start and $final controls differ in $pin, not only in $input"
        }
    }
    set node [copadscan::sensitise::node $input]
    set out vc_$node
    set high [dict get $context high $input]
    set volts [dict create start [expr {[dict get $levels start_level] ? $high : 0.0}] \
        final [expr {[dict get $levels final_level] ? $high : 0.0}]]

    set circuit [copadscan::sensitise::circuit $context op "fixture 0"]
    variable edge_start
    variable edge_ramp
    set wave [format "pwl(0 %s %g %s %g %s)" [dict get $volts start] $edge_start [dict get $volts start] \
        [expr {$edge_start + $edge_ramp}] [dict get $volts final]]
    set count [regsub -line "^(Vc_$node $node 0) \\S+\$" $circuit "\\1 dc [dict get $volts start] $wave" circuit]
    if {$count != 1} {
        copadscan::fail vt "the deck has no single source for $input"
    }

    set lines {}
    if {$comp} {
        lappend lines {*}[copadscan::iv::Alter $context [dict get $controls disabled]]
        lappend lines {*}[comp_lines [dict get $context vddio]]
    }
    lappend lines {*}[copadscan::iv::Alter $context [dict get $controls $start]]
    set tags {}
    set outputs {}
    foreach load $loads {
        set name [dict get $load name]
        dict set load volts [rail_volts [dict get $load rail] [dict get $context vddio]]
        lappend lines {*}[Transient $load $edge $volts $out [dict get $ics $name] $window $weak]
        lappend tags ${name}_op $name
        lappend outputs $name.txt
    }
    if {$comp} {
        lappend tags c_comp
    }
    set text [copadscan::spice::render decks/vt.sp [dict create \
        cell [dict get $context cell] mode [dict get $mode name] edge $edge \
        corner [dict get $context corner] \
        models [join [dict get $context models] \n] temperature [dict get $context temperature] \
        netlist [dict get $context netlist] circuit $circuit \
        fixture [join [fixture_lines] \n] control [join $lines \n]]]
    return [dict create text $text tags $tags outputs $outputs]
}

# Session output

# A waveform written by wrdata, from time zero: the rows before it are
# dropped and the value at time zero is interpolated
proc copadscan::vt::read_waveform {path t0} {
    if {![file isfile $path]} {
        copadscan::fail vt "$path: no such file"
    }
    set times {}
    set values {}
    set number 0
    set before {}
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            copadscan::fail vt "$path:$number: [llength $fields] fields, expected time and voltage"
        }
        lassign $fields t v
        foreach value [list $t $v] {
            if {![regexp $copadscan::iv::number $value]} {
                copadscan::fail vt "$path:$number: '$value' is not a number"
            }
        }
        set t [expr {double($t)}]
        set v [expr {double($v)}]
        if {[llength $before] && $t <= [lindex $before 0]} {
            copadscan::fail vt "$path:$number: time $t does not ascend"
        }
        if {$t >= $t0} {
            if {[llength $times] == 0} {
                if {[llength $before] == 0} {
                    copadscan::fail vt "$path: the waveform starts after time zero"
                }
                lassign $before ta va
                lappend times 0.0
                lappend values [expr {$va + ($v - $va) * ($t0 - $ta) / ($t - $ta)}]
            }
            if {$t > $t0} {
                lappend times [expr {$t - $t0}]
                lappend values $v
            }
        }
        set before [list $t $v]
    }
    if {[llength $times] < 2} {
        copadscan::fail vt "$path: [llength $times] samples after time zero, the waveform is missing or cut short"
    }
    return [dict create times $times values $values]
}

# ngspice's analysis time of each transient, from the rusage lines of a log,
# which count up over the session
proc copadscan::vt::analysis_seconds {text count where} {
    set totals {}
    foreach {number line} [copadscan::spice::Log_parts $text] {
        if {[regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                copadscan::fail vt "$where line $number: analysis time '$value' is not a number"
            }
            lappend totals $value
        }
    }
    if {[llength $totals] != $count} {
        copadscan::fail vt "$where: [llength $totals] analysis times, expected $count"
    }
    set seconds {}
    set last 0.0
    foreach total $totals {
        lappend seconds [expr {$total - $last}]
        set last $total
    }
    return $seconds
}

# Settle test of a waveform against the final .op value: the last sample
# within settle_volts, and less than settle_share of the swing moved in the
# last tenth of the window
proc copadscan::vt::settle {times values final swing window} {
    variable settle_volts
    variable settle_share
    if {$window <= 0 || [llength $times] < 2} {
        copadscan::fail vt "settle: a window of $window s over [llength $times] samples"
    }
    set from [expr {0.9 * $window}]
    set lo [lindex $values end]
    set hi $lo
    set previous {}
    foreach t $times v $values {
        if {$t >= $from} {
            if {[llength $previous] && [lindex $previous 0] < $from} {
                lassign $previous ta va
                set at [expr {$va + ($v - $va) * ($from - $ta) / ($t - $ta)}]
                set lo [expr {min($lo, $at)}]
                set hi [expr {max($hi, $at)}]
            }
            set lo [expr {min($lo, $v)}]
            set hi [expr {max($hi, $v)}]
        }
        set previous [list $t $v]
    }
    set distance [expr {abs([lindex $values end] - $final)}]
    set moved [expr {$hi - $lo}]
    set settled [expr {$distance <= $settle_volts && $moved < $settle_share * abs($swing)}]
    return [dict create settled $settled distance $distance moved $moved]
}

# [Ramp] of a waveform: 60% of the swing from its first sample to its last,
# over the time between the 20% and 80% crossings
proc copadscan::vt::ramp {times values} {
    set first [lindex $values 0]
    set swing [expr {[lindex $values end] - $first}]
    if {$swing == 0} {
        copadscan::fail vt "a waveform with no swing has no ramp"
    }
    set crossings {}
    foreach share {0.2 0.8} {
        set level [expr {$first + $share * $swing}]
        set found {}
        set previous {}
        foreach t $times v $values {
            set beyond [expr {$swing > 0 ? $v >= $level : $v <= $level}]
            if {$beyond} {
                if {[llength $previous] == 0} {
                    set found $t
                } else {
                    lassign $previous ta va
                    set found [expr {$ta + ($t - $ta) * ($level - $va) / ($v - $va)}]
                }
                break
            }
            set previous [list $t $v]
        }
        lappend crossings $found
    }
    lassign $crossings t20 t80
    if {$t80 <= $t20} {
        copadscan::fail vt "the 80% crossing at $t80 s is not after the 20% crossing at $t20 s"
    }
    return [dict create dv [expr {0.6 * abs($swing)}] dt [expr {$t80 - $t20}] t20 $t20 t80 $t80]
}

# Reduction

# Value of a column at time t, interpolated on its own samples and held at
# its last value past its end
proc copadscan::vt::value_at {times values t} {
    if {$t >= [lindex $times end]} {
        return [lindex $values end]
    }
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$hi - $lo > 1} {
        set middle [expr {($lo + $hi) / 2}]
        if {[lindex $times $middle] <= $t} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    set ta [lindex $times $lo]
    set tb [lindex $times $hi]
    set va [lindex $values $lo]
    return [expr {$va + ([lindex $values $hi] - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Rows of a waveform table by greedy insertion. columns is a dict from column
# name to {times values}. Every column is resampled on the union of all
# sample times, which holds each column's own samples, so the error between
# rows is largest at one of those times. Rows are added where the error,
# over the column's allowed share of its swing, is largest, until none is
# above one or max_rows are used.
proc copadscan::vt::reduce {columns} {
    variable reduction_share
    variable max_rows
    if {[dict size $columns] == 0} {
        copadscan::fail vt "reduce: no columns"
    }
    set all {}
    dict for {name column} $columns {
        lassign $column times values
        if {[llength $times] < 2 || [llength $times] != [llength $values]} {
            copadscan::fail vt "reduce: column $name needs two or more samples with a value each"
        }
        lappend all {*}$times
    }
    set grid [lsort -real -unique $all]
    set count [llength $grid]
    set resampled [dict create]
    set allowed [dict create]
    dict for {name column} $columns {
        lassign $column times values
        dict set resampled $name [lmap t $grid {value_at $times $values $t}]
        set swing [expr {abs([lindex $values end] - [lindex $values 0])}]
        if {$swing == 0} {
            set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        }
        dict set allowed $name [expr {max($reduction_share * $swing, 1e-9)}]
    }

    set rows [list 0 [expr {$count - 1}]]
    set worst [dict create]
    dict set worst 0 [Segment_worst $grid $resampled $allowed 0 [expr {$count - 1}]]
    while {[llength $rows] < $max_rows} {
        set best -1
        set score 1.0
        dict for {a found} $worst {
            lassign $found index value
            if {$value > $score} {
                set score $value
                set best $a
            }
        }
        if {$best < 0} {
            break
        }
        set index [lindex [dict get $worst $best] 0]
        set position [lsearch -integer -sorted $rows $best]
        set b [lindex $rows [expr {$position + 1}]]
        set rows [linsert $rows [expr {$position + 1}] $index]
        dict set worst $best [Segment_worst $grid $resampled $allowed $best $index]
        dict set worst $index [Segment_worst $grid $resampled $allowed $index $b]
    }
    set result [dict create times [lmap index $rows {lindex $grid $index}] columns {}]
    dict for {name values} $resampled {
        dict set result columns $name [lmap index $rows {lindex $values $index}]
    }
    set score 0.0
    dict for {a found} $worst {
        set score [expr {max($score, [lindex $found 1])}]
    }
    dict set result score $score
    return $result
}

# Grid index and scaled error of the worst point between rows a and b
proc copadscan::vt::Segment_worst {grid resampled allowed a b} {
    set best $a
    set score 0.0
    set ta [lindex $grid $a]
    set span [expr {[lindex $grid $b] - $ta}]
    dict for {name values} $resampled {
        set va [lindex $values $a]
        set slope [expr {([lindex $values $b] - $va) / $span}]
        set limit [dict get $allowed $name]
        for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
            set error [expr {abs($va + $slope * ([lindex $grid $i] - $ta) - [lindex $values $i]) / $limit}]
            if {$error > $score} {
                set score $error
                set best $i
            }
        }
    }
    return [list $best $score]
}

# End points

# Distance in volts of a table column's first and last rows from the DC
# solutions of the same column's I-V tables at the table's fixture
proc copadscan::vt::endpoint_errors {values start final} {
    return [dict create first [expr {abs([lindex $values 0] - $start)}] \
        last [expr {abs([lindex $values end] - $final)}]]
}

# The worst of a list of end-point entries, each a dict with error (volts)
# and its description; the first of equal errors is kept
proc copadscan::vt::worst {entries} {
    if {[llength $entries] == 0} {
        copadscan::fail vt "no waveform table to measure"
    }
    set found [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[dict get $entry error] > [dict get $found error]} {
            set found $entry
        }
    }
    return $found
}

# What is written of a mode: the I-V step's dropped columns are NA here too,
# and a column with V-t reasons misses, with the rule of the I-V step
proc copadscan::vt::decision {columns iv_dropped column_reasons} {
    set reasons [dict create]
    foreach column $iv_dropped {
        if {$column ni $columns} {
            copadscan::fail vt "decision: I-V column $column is not one of [join $columns {, }]"
        }
        dict lappend reasons $column "its I-V column is NA"
    }
    dict for {column found} $column_reasons {
        if {$column in $iv_dropped} {
            continue
        }
        if {[llength $found] == 0} {
            copadscan::fail vt "decision: column $column misses with no reason given"
        }
        dict lappend reasons $column {*}$found
    }
    return [copadscan::iv::decision $columns $reasons]
}

# Table files

# A waveform table with its fixture: R_fixture and C_fixture, and V_fixture
# per column, as IBIS gives them
proc copadscan::vt::write_waveform {path title fixture times columns} {
    set text "# $title\n"
    append text "# R_fixture [dict get $fixture ohms]\n"
    append text "# C_fixture [dict get $fixture farads]\n"
    append text "# V_fixture [dict get $fixture volts]\n"
    append text "time\t[join [dict keys $columns] \t]\n"
    set index 0
    foreach t $times {
        set fields [list [format %.6e $t]]
        dict for {name values} $columns {
            set value [lindex $values $index]
            lappend fields [expr {$value eq "NA" ? "NA" : [format %.6f $value]}]
        }
        append text [join $fields \t]\n
        incr index
    }
    copadscan::write_file $path $text
}

proc copadscan::vt::read_waveform_table {path} {
    variable max_rows
    if {![file isfile $path]} {
        copadscan::fail vt "$path: no such file"
    }
    set fixture [dict create]
    set names {}
    set times {}
    set columns [dict create]
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[regexp {^# (R_fixture|C_fixture) (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || $value < 0} {
                copadscan::fail vt "$path:$number: $name '$value' is not a value"
            }
            dict set fixture [dict get {R_fixture ohms C_fixture farads} $name] $value
            continue
        }
        if {[regexp {^# V_fixture (.*)$} $line -> value]} {
            if {[catch {dict size $value}]} {
                copadscan::fail vt "$path:$number: V_fixture '$value' is not a list of columns and volts"
            }
            dict for {column volts} $value {
                if {![string is double -strict $volts]} {
                    copadscan::fail vt "$path:$number: V_fixture of $column is '$volts'"
                }
            }
            dict set fixture volts $value
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$names eq ""} {
            if {[lindex $fields 0] ne "time" || [llength $fields] < 2} {
                copadscan::fail vt "$path:$number: expected the header 'time' and column names"
            }
            set names [lrange $fields 1 end]
            foreach name $names {
                dict set columns $name {}
            }
            continue
        }
        if {[llength $fields] != [llength $names] + 1} {
            copadscan::fail vt "$path:$number: [llength $fields] fields, the header has [expr {[llength $names] + 1}]"
        }
        set t [copadscan::iv::Number [lindex $fields 0] "$path:$number"]
        if {[llength $times] && $t <= [lindex $times end]} {
            copadscan::fail vt "$path:$number: time $t does not ascend"
        }
        lappend times $t
        foreach name $names value [lrange $fields 1 end] {
            if {$value ne "NA"} {
                set value [copadscan::iv::Number $value "$path:$number"]
            }
            dict lappend columns $name $value
        }
    }
    foreach name {ohms farads volts} {
        if {![dict exists $fixture $name]} {
            copadscan::fail vt "$path: no [dict get {ohms R_fixture farads C_fixture volts V_fixture} $name] line"
        }
    }
    if {$names eq ""} {
        copadscan::fail vt "$path: no header line"
    }
    if {[llength $times] < 2 || [llength $times] > $max_rows} {
        copadscan::fail vt "$path: [llength $times] rows, a table needs 2 to $max_rows"
    }
    return [dict create fixture $fixture times $times columns $columns]
}

# End-point entries of every written waveform table of one column, read from
# the files: the first and last rows against the DC solution of the same
# mode's written I-V tables at the table's fixture. Each entry holds the
# error in volts and a note naming the table and row.
proc copadscan::vt::endpoint_figure {build column vddio} {
    set modes [dict create]
    foreach mode [copadscan::iv::read_modes [file join $build modes.tsv]] {
        dict set modes [dict get $mode name] $mode
    }
    set entries {}
    set tables_read 0
    set skipped {}
    foreach row [copadscan::read_table [file join $build vt modes.tsv]] {
        set name [dict get $row mode]
        if {[dict get $row left_out] eq "all"} {
            continue
        }
        if {![dict exists $modes $name]} {
            copadscan::fail vt "[file join $build vt modes.tsv]: mode $name is not a drive mode of the sensitisation"
        }
        set iv_tables [column_tables [file join $build iv $name] $column]
        set paths [lsort [glob -nocomplain -directory [file join $build vt $name] {rising.*.tsv} {falling.*.tsv}]]
        if {[llength $paths] == 0} {
            copadscan::fail vt "[file join $build vt $name] holds no waveform table"
        }
        set edges [edges [dict get $modes $name]]
        foreach path $paths {
            if {![regexp {^(rising|falling)\.(fixture|second|ramp)\.tsv$} [file tail $path] -> edge load]} {
                copadscan::fail vt "$path: not a waveform table of a known edge and load"
            }
            set written [read_waveform_table $path]
            incr tables_read
            if {![dict exists $written columns $column]} {
                copadscan::fail vt "$path: no column $column"
            }
            set values [dict get $written columns $column]
            if {"NA" in $values} {
                lappend skipped "$name $edge $load"
                continue
            }
            if {[dict size $iv_tables] == 0} {
                copadscan::fail vt "$path: column $column holds values, but the I-V tables of $name are NA there"
            }
            set fixture [dict get $written fixture]
            if {![dict exists $fixture volts $column]} {
                copadscan::fail vt "$path: no V_fixture for column $column"
            }
            set rail [dict get $fixture volts $column]
            foreach end {first last} state [list [dict get $edges $edge start_state] [dict get $edges $edge final_state]] \
                index [list 0 [expr {[llength $values] - 1}]] {
                set solution [dc_solution $iv_tables $state $vddio $rail [dict get $fixture ohms]]
                set value [lindex $values $index]
                lappend entries [dict create error [expr {abs($value - $solution)}] \
                    note [format "%s %s %s load, column %s, %s row at %.4g s: table %.4f V, DC solution of the I-V tables %.4f V" \
                        $name $edge $load $column $end [lindex [dict get $written times] $index] $value $solution]]
            }
        }
    }
    if {[llength $entries] == 0} {
        copadscan::fail vt "no written waveform table has column $column ($tables_read tables read)"
    }
    return [dict create entries $entries skipped $skipped]
}

# Step

# Status rows of the I-V step by mode
proc copadscan::vt::iv_statuses {path} {
    if {![file isfile $path]} {
        copadscan::fail vt "$path: no such file; run the I-V step first"
    }
    set statuses [dict create]
    foreach row [copadscan::read_table $path] {
        dict set statuses [dict get $row mode] $row
    }
    return $statuses
}

# Modes that the step runs: those of the choice whose I-V tables were
# written, each with the I-V step's NA columns
proc copadscan::vt::runnable {modes statuses columns} {
    set runs {}
    set skipped {}
    foreach mode $modes {
        set name [dict get $mode name]
        if {![dict exists $statuses $name]} {
            copadscan::fail vt "the I-V step has no status for mode $name; run bin/copadscan iv on it first"
        }
        set left_out [dict get $statuses $name left_out]
        if {$left_out eq "all"} {
            lappend skipped $name
            continue
        }
        set na {}
        foreach column [split $left_out ,] {
            if {$column eq "-"} {
                continue
            }
            if {$column ni $columns} {
                copadscan::fail vt "the I-V status of $name leaves out '$column', which is not a column"
            }
            lappend na $column
        }
        lappend runs [dict create mode $mode na $na]
    }
    return [dict create runs $runs skipped $skipped]
}


# Starting pad voltage of each load from one column of the I-V tables
proc copadscan::vt::starting_voltages {tables state vddio loads} {
    set ics [dict create]
    foreach load $loads {
        dict set ics [dict get $load name] [dc_solution $tables $state $vddio \
            [rail_volts [dict get $load rail] $vddio] [dict get $load ohms]]
    }
    return $ics
}

# Figures of one session's transients from its cache entry: per load the
# .op ends, the table solution at both ends, the waveform from time zero and
# the settle test, and the pad capacitance where the session measured it
proc copadscan::vt::session_results {folder loads states tables vddio} {
    set results [dict create]
    foreach entry [copadscan::spice::results $folder] {
        dict set results [lindex $entry 0] [lindex $entry 1]
    }
    set log [file join $folder ngspice.log]
    set seconds [analysis_seconds [copadscan::spice::read_log $log] [llength $loads] $log]
    return [transient_figures $folder $results $seconds $loads $states $tables $vddio]
}

# Figures from the tagged results of a session and its waveform files
proc copadscan::vt::transient_figures {folder results seconds loads states tables vddio} {
    variable edge_start
    variable edge_ramp
    variable fast_share
    set t0 [expr {$edge_start + $edge_ramp / 2.0}]
    set figures [dict create]
    foreach load $loads seconds_used $seconds {
        set name [dict get $load name]
        set path [file join $folder $name.txt]
        foreach tag [list ${name}_op $name] {
            if {![dict exists $results $tag]} {
                copadscan::fail vt "$folder: the session printed no $tag line"
            }
        }
        set op [dict get $results ${name}_op]
        set found [dict get $results $name]
        foreach {tag names} [list ${name}_op {final start} $name {window doublings settled points}] {
            foreach field $names {
                if {![dict exists $results $tag $field]} {
                    copadscan::fail vt "$folder: the $tag line has no $field"
                }
            }
        }
        set wave [read_waveform $path $t0]
        set final [dict get $op final]
        set start [dict get $op start]
        set window [dict get $found window]
        set reached [Crosses [dict get $wave values] [expr {$start + $fast_share * ($final - $start)}] [expr {$final > $start}]]
        set span [expr {$window > 0 ? $window : [lindex [dict get $wave times] end]}]
        set test [settle [dict get $wave times] [dict get $wave values] $final [expr {$final - $start}] $span]
        set rail [rail_volts [dict get $load rail] $vddio]
        set table_start [dc_solution $tables [dict get $states start] $vddio $rail [dict get $load ohms]]
        set table_final [dc_solution $tables [dict get $states final] $vddio $rail [dict get $load ohms]]
        set reasons {}
        if {!$reached} {
            lappend reasons [format "the %s edge never came 80%% of the way to its .op value in %.0f ns (%s)" \
                $name [expr {1e9 * [lindex [dict get $wave times] end]}] $path]
        } elseif {![dict get $test settled]} {
            lappend reasons [format "the %s edge is not settled after %.0f ns and %d doublings: %.2f mV from its .op value, %.3f mV moved in the last tenth (%s)" \
                $name [expr {1e9 * $window}] [dict get $found doublings] [expr {1000 * [dict get $test distance]}] \
                [expr {1000 * [dict get $test moved]}] $path]
        }
        dict set figures $name [dict create load $load wave $wave \
            op_start $start op_final $final table_start $table_start table_final $table_final \
            reached $reached window $window doublings [dict get $found doublings] \
            points [dict get $found points] seconds $seconds_used \
            settled [dict get $test settled] distance [dict get $test distance] moved [dict get $test moved] \
            reasons $reasons]
    }
    if {[dict exists $results c_comp]} {
        dict set figures c_comp [dict get $results c_comp farads]
    }
    return $figures
}

# Whether a waveform reaches a level, upward or downward
proc copadscan::vt::Crosses {values level upward} {
    foreach value $values {
        if {$upward ? $value >= $level : $value <= $level} {
            return 1
        }
    }
    return 0
}

# Raw waveform and figures of one transient, kept per corner so that tables
# can be built from every column's runs
proc copadscan::vt::write_raw {path wave} {
    set text "time\tvoltage\n"
    foreach t [dict get $wave times] v [dict get $wave values] {
        append text [format "%.9e\t%.9e\n" $t $v]
    }
    copadscan::write_file $path $text
}

proc copadscan::vt::read_raw {path} {
    if {![file isfile $path]} {
        copadscan::fail vt "$path: no such file"
    }
    set times {}
    set values {}
    foreach row [copadscan::read_table $path] {
        lappend times [copadscan::iv::Number [dict get $row time] $path]
        lappend values [copadscan::iv::Number [dict get $row voltage] $path]
    }
    if {[llength $times] < 2} {
        copadscan::fail vt "$path: [llength $times] samples, a waveform needs two or more"
    }
    return [dict create times $times values $values]
}

proc copadscan::vt::transient_row {mode edge corner figures} {
    set load [dict get $figures load]
    return [dict create mode $mode edge $edge load [dict get $load name] corner $corner \
        ohms [dict get $load ohms] farads [dict get $load farads] rail [dict get $load rail] \
        reached [dict get $figures reached] window_ns [format %.0f [expr {1e9 * [dict get $figures window]}]] \
        doublings [dict get $figures doublings] settled [dict get $figures settled] \
        distance_mv [format %.3f [expr {1000 * [dict get $figures distance]}]] \
        moved_mv [format %.3f [expr {1000 * [dict get $figures moved]}]] \
        op_start_v [format %.6f [dict get $figures op_start]] op_final_v [format %.6f [dict get $figures op_final]] \
        table_start_v [format %.6f [dict get $figures table_start]] table_final_v [format %.6f [dict get $figures table_final]] \
        points [dict get $figures points] seconds [format %.1f [dict get $figures seconds]] \
        reasons [expr {[llength [dict get $figures reasons]] ? [join [dict get $figures reasons] "; "] : "-"}]]
}

# Tables of one mode from the raw runs of every column: per edge and load
# the reduced table, its end-point errors against the I-V tables, [Ramp] and
# the reasons of each column that misses
proc copadscan::vt::mode_tables {mode columns na raw_rows raw_waves column_tables vddios limit_mv} {
    variable edges
    variable loads
    set column_reasons [dict create]
    set tables [dict create]
    set endpoints {}
    set ramps {}
    set states [edges $mode]

    # A column without any transient was not run at its corner; one that
    # lacks a transient that another column has misses it by name.
    set present {}
    set run_columns {}
    foreach key [dict keys $raw_rows] {
        lassign $key column edge load_name
        if {[list $edge $load_name] ni $present} {
            lappend present [list $edge $load_name]
        }
        if {$column ni $run_columns} {
            lappend run_columns $column
        }
    }
    foreach column $columns {
        if {$column ni $na && $column ni $run_columns} {
            dict lappend column_reasons $column "no V-t transients at this column; run the V-t step at its corner"
        }
    }
    foreach edge $edges {
        foreach load_name $loads {
            if {[list $edge $load_name] ni $present} {
                continue
            }
            set kept [dict create]
            set fixture {}
            foreach column $columns {
                if {$column in $na || $column ni $run_columns} {
                    continue
                }
                set key [list $column $edge $load_name]
                if {![dict exists $raw_rows $key]} {
                    dict lappend column_reasons $column "no $edge $load_name transient at this column"
                    continue
                }
                set row [dict get $raw_rows $key]
                if {[dict get $row reasons] ne "-"} {
                    dict lappend column_reasons $column "[dict get $row corner] $edge: [dict get $row reasons]"
                }
                dict set kept $column [list [dict get $raw_waves $key times] [dict get $raw_waves $key values]]
                set fixture [dict create ohms [dict get $row ohms] farads [dict get $row farads] rail [dict get $row rail]]
            }
            if {[dict size $kept] == 0} {
                continue
            }
            set reduced [reduce $kept]
            dict set tables $edge $load_name [dict create fixture $fixture reduced $reduced]

            # End points of the table in memory against the I-V tables
            foreach column [dict keys $kept] {
                set vddio [dict get $vddios $column]
                set rail [rail_volts [dict get $fixture rail] $vddio]
                set values [dict get $reduced columns $column]
                set start [dc_solution [dict get $column_tables $column] [dict get $states $edge start_state] \
                    $vddio $rail [dict get $fixture ohms]]
                set final [dc_solution [dict get $column_tables $column] [dict get $states $edge final_state] \
                    $vddio $rail [dict get $fixture ohms]]
                set errors [endpoint_errors $values $start $final]
                foreach end {first last} solution [list $start $final] row [list 0 [expr {[llength $values] - 1}]] {
                    set error_mv [expr {1000 * [dict get $errors $end]}]
                    lappend endpoints [dict create edge $edge load $load_name column $column end $end \
                        value [lindex $values $row] solution $solution error_mv $error_mv]
                    if {$error_mv > $limit_mv} {
                        dict lappend column_reasons $column [format "%s %s %s row %.3f V is %.2f mV from the I-V tables' DC solution %.3f V (limit %s mV)" \
                            $edge $load_name $end [lindex $values $row] $error_mv $solution $limit_mv]
                    }
                }
                if {$load_name eq "ramp"} {
                    set raw [dict get $kept $column]
                    set found [ramp [lindex $raw 0] [lindex $raw 1]]
                    lappend ramps [dict create column $column edge $edge dv [dict get $found dv] dt [dict get $found dt] \
                        ohms [dict get $fixture ohms]]
                }
            }
        }
    }
    dict for {column reasons} $column_reasons {
        dict set column_reasons $column [lsort -unique $reasons]
    }
    return [dict create tables $tables endpoints $endpoints ramps $ramps column_reasons $column_reasons]
}

proc copadscan::vt::step {spec only choice emit} {
    variable edges
    variable weak_ohms
    set started [clock milliseconds]
    set build [copadscan::pad::build $spec]
    set columns [copadscan::steps::columns $spec $only]
    set all_columns [dict keys [dict get $spec columns]]
    set limit_mv [copadscan::spec_limit vt_endpoint]
    copadscan::steps::require_tables $spec
    set modes [copadscan::iv::select [copadscan::iv::read_modes [file join $build modes.tsv]] \
        [dict get $spec sample] $choice [dict get $spec file]]
    set table [copadscan::iv::read_sensitisation [file join $build sensitisation.tsv]]
    set chosen [runnable $modes [iv_statuses [file join $build iv modes.tsv]] $all_columns]
    foreach name [dict get $chosen skipped] {
        puts "vt $name: not run, its I-V tables are left out"
    }
    set runs [dict get $chosen runs]
    Remove_outputs $spec $columns [lmap run $runs {dict get $run mode name}]

    set contexts [dict create]
    set vddios [dict create]
    foreach column $all_columns {
        dict set contexts $column [copadscan::sensitise::context $spec $column]
        dict set vddios $column [dict get $contexts $column vddio]
    }
    set typ [dict get $contexts [lindex $all_columns 0] corner]

    # The sensitiser's runs at each corner must be of the netlist simulated now
    foreach column $columns {
        set corner [dict get $contexts $column corner]
        set path [file join $build $corner netlist.sha256]
        if {![file exists $path] || [string trim [copadscan::read_file $path]] ne [dict get $contexts $column hash]} {
            copadscan::fail vt "the sensitiser's results at $corner are not of the current netlist; run bin/copadscan sensitise --corner $corner first"
        }
    }

    # Sessions of every mode, edge and corner whose I-V column was written
    set times [copadscan::steps::Known_times $spec]
    set jobs {}
    set work {}
    foreach run $runs {
        set mode [dict get $run mode]
        set name [dict get $mode name]
        set folder [file join $build iv $name]
        foreach column $columns {
            if {$column in [dict get $run na]} {
                continue
            }
            set context [dict get $contexts $column]
            set corner [dict get $context corner]
            set tables [column_tables $folder $column]
            if {[dict size $tables] == 0} {
                copadscan::fail vt "$folder: column $column is NA, but the I-V status of $name does not leave it out"
            }
            set controls [copadscan::iv::controls $table [dict get $context start] [dict get $context input] $mode]
            foreach edge $edges {
                set states [dict get [edges $mode] $edge]
                set loads [loads [dict get $mode model_type] $edge [dict get $mode r_up $typ] [dict get $mode r_down $typ]]
                set ohms [dict get [lindex $loads 0] ohms]
                set ics [starting_voltages $tables [dict get $states start_state] [dict get $context vddio] $loads]
                set deck [session_deck $context $mode $controls $edge $loads $ics [window $ohms] \
                    [expr {$ohms > $weak_ohms}] [expr {$edge eq "rising"}]]
                set label "vt $name $edge $corner"
                set cost [expr {[dict exists $times $label] ? [dict get $times $label] : 1.0}]
                lappend jobs [copadscan::spice::job [dict get $deck text] -tags [dict get $deck tags] \
                    -outputs [dict get $deck outputs] -label $label -cost [expr {max($cost, 0.1)}]]
                lappend work [dict create mode $name column $column corner $corner edge $edge loads $loads \
                    states [dict create start [dict get $states start_state] final [dict get $states final_state]] \
                    tables $tables vddio [dict get $context vddio]]
            }
        }
    }
    # A session that fails, as by "Timestep too small", makes its column
    # miss with ngspice's message rather than stop the step.
    set folders [copadscan::spice::run $jobs -emit $emit -progress "vt" -failures failed]
    copadscan::steps::Deck_times $spec [lsearch -all -inline -not -exact $folders ""]
    copadscan::steps::Record_ngspice $spec

    # Every session is read before any file is written
    set outcomes {}
    foreach item $work folder $folders job $jobs {
        if {$folder eq ""} {
            lappend outcomes [dict create failed [dict get $failed [dict get $job label]]]
            continue
        }
        lappend outcomes [session_results $folder [dict get $item loads] [dict get $item states] \
            [dict get $item tables] [dict get $item vddio]]
    }
    foreach column $columns {
        set corner [dict get $contexts $column corner]
        copadscan::write_file [file join $build $corner vt netlist.sha256] [dict get $contexts $column hash]\n
    }
    foreach item $work figures $outcomes {
        set stem [file join $build [dict get $item corner] vt [dict get $item mode]]
        if {[dict exists $figures failed]} {
            copadscan::write_file $stem.[dict get $item edge].failed.txt [dict get $figures failed]\n
            puts "vt [dict get $item mode] [dict get $item edge] [dict get $item corner]: the session failed"
            continue
        }
        set rows {}
        foreach load [dict get $item loads] {
            set name [dict get $load name]
            write_raw $stem.[dict get $item edge].$name.tsv [dict get $figures $name wave]
            lappend rows [transient_row [dict get $item mode] [dict get $item edge] [dict get $item corner] \
                [dict get $figures $name]]
        }
        copadscan::write_table $stem.[dict get $item edge].tsv $copadscan::vt::transient_fields $rows
        if {[dict exists $figures c_comp]} {
            copadscan::write_file $stem.c_comp.txt [format %.6e [dict get $figures c_comp]]\n
        }
    }

    # Tables of each mode from the runs of every column
    foreach run $runs {
        write_mode $spec [dict get $run mode] [dict get $run na] $contexts $vddios $limit_mv
    }
    set corner_names [lmap column $columns {dict get $contexts $column corner}]
    copadscan::steps::log_time $spec vt [join $corner_names ,] [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Tables, [Ramp], C_comp, figures and status of one mode
proc copadscan::vt::write_mode {spec mode na contexts vddios limit_mv} {
    variable edges
    variable loads
    variable keywords
    set build [copadscan::pad::build $spec]
    set name [dict get $mode name]
    set columns [dict keys $vddios]
    set raw_rows [dict create]
    set raw_waves [dict create]
    set column_tables [dict create]
    set comps [dict create]
    set failures [dict create]
    foreach column $columns {
        if {$column in $na} {
            continue
        }
        set corner [dict get $contexts $column corner]
        set stem [file join $build $corner vt $name]
        dict set column_tables $column [column_tables [file join $build iv $name] $column]
        if {[file exists $stem.c_comp.txt]} {
            dict set comps $column [copadscan::iv::Number [string trim [copadscan::read_file $stem.c_comp.txt]] $stem.c_comp.txt]
        }
        foreach edge $edges {
            if {[file exists $stem.$edge.failed.txt]} {
                dict lappend failures $column "the $edge session at $corner failed: [lindex [split [string trim [copadscan::read_file $stem.$edge.failed.txt]] \n] 0]"
            }
            if {![file exists $stem.$edge.tsv]} {
                continue
            }
            foreach row [copadscan::read_table $stem.$edge.tsv] {
                set key [list $column $edge [dict get $row load]]
                dict set raw_rows $key $row
                dict set raw_waves $key [read_raw $stem.$edge.[dict get $row load].tsv]
            }
        }
    }
    set result [mode_tables $mode $columns $na $raw_rows $raw_waves $column_tables $vddios $limit_mv]
    set column_reasons [dict get $result column_reasons]
    dict for {column reasons} $failures {
        dict set column_reasons $column [concat $reasons [expr {[dict exists $column_reasons $column] ? [dict get $column_reasons $column] : {}}]]
    }
    set decision [decision $columns $na $column_reasons]
    set own {}
    foreach column [dict get $decision dropped] {
        if {$column ni $na} {
            lappend own $column
        }
    }

    set folder [file join $build vt $name]
    file delete -force $folder
    file mkdir $folder
    set summary {}
    foreach key [dict keys $raw_rows] {
        lassign $key column edge load_name
        set row [dict get $raw_rows $key]
        dict set row column $column
        set rows_written -
        if {[dict exists $result tables $edge $load_name]} {
            set rows_written [llength [dict get $result tables $edge $load_name reduced times]]
        }
        dict set row rows $rows_written
        dict set row first_error_mv -
        dict set row last_error_mv -
        foreach entry [dict get $result endpoints] {
            if {[dict get $entry edge] eq $edge && [dict get $entry load] eq $load_name && [dict get $entry column] eq $column} {
                dict set row [dict get $entry end]_error_mv [format %.3f [dict get $entry error_mv]]
            }
        }
        lappend summary $row
    }
    copadscan::write_table [file join $folder summary.tsv] \
        [list column {*}$copadscan::vt::transient_fields rows first_error_mv last_error_mv] $summary

    if {[dict get $decision left_out] ne "all"} {
        dict for {edge by_load} [dict get $result tables] {
            dict for {load_name entry} $by_load {
                set reduced [dict get $entry reduced]
                set fixture [dict get $entry fixture]
                set volts {}
                set written [dict create]
                foreach column $columns {
                    dict set volts $column [format %.4g [rail_volts [dict get $fixture rail] [dict get $vddios $column]]]
                    if {$column in [dict get $decision dropped] || ![dict exists $reduced columns $column]} {
                        dict set written $column [lrepeat [llength [dict get $reduced times]] NA]
                    } else {
                        dict set written $column [dict get $reduced columns $column]
                    }
                }
                dict set fixture volts $volts
                write_waveform [file join $folder $edge.$load_name.tsv] \
                    "[dict get $keywords $edge] of [dict get $spec cell] mode $name, $load_name load, written by bin/copadscan vt" \
                    $fixture [dict get $reduced times] $written
            }
        }
        set ramp_rows {}
        foreach entry [dict get $result ramps] {
            if {[dict get $entry column] ni [dict get $decision dropped]} {
                lappend ramp_rows [dict create column [dict get $entry column] edge [dict get $entry edge] \
                    dv_v [format %.6f [dict get $entry dv]] dt_s [format %.6e [dict get $entry dt]] \
                    r_load_ohm [dict get $entry ohms]]
            }
        }
        copadscan::write_table [file join $folder ramp.tsv] {column edge dv_v dt_s r_load_ohm} $ramp_rows
        set comp_rows {}
        dict for {column farads} $comps {
            if {$column ni [dict get $decision dropped]} {
                lappend comp_rows [dict create column $column c_comp_f [format %.6e $farads]]
            }
        }
        copadscan::write_table [file join $folder c_comp.tsv] {column c_comp_f} $comp_rows
    }
    Write_status [file join $build vt modes.tsv] [dict create mode $name model_type [dict get $mode model_type] \
        na [expr {[llength [dict get $decision dropped]] ? [join [dict get $decision dropped] ,] : "-"}] \
        left_out [expr {[dict get $decision left_out] eq "all" ? "all" : ([llength $own] ? [join $own ,] : "-")}] \
        status [dict get $decision status]]
    puts "vt $name: [dict get $decision status]"
}

proc copadscan::vt::Write_status {path status} {
    set known [dict create]
    if {[file exists $path]} {
        foreach row [copadscan::read_table $path] {
            dict set known [dict get $row mode] $row
        }
    }
    dict set known [dict get $status mode] $status
    copadscan::write_table $path {mode model_type na left_out status} [dict values $known]
}

# Raw runs at the corners run, and tables and statuses of the modes run
proc copadscan::vt::Remove_outputs {spec columns names} {
    foreach name $names {
        file delete -force [copadscan::pad::build $spec vt $name]
        foreach column $columns {
            set folder [copadscan::pad::build $spec [dict get $spec columns $column process] vt]
            foreach path [glob -nocomplain -directory $folder $name.*] {
                file delete -force $path
            }
        }
    }
    set path [copadscan::pad::build $spec vt modes.tsv]
    if {[file exists $path]} {
        set kept {}
        foreach row [copadscan::read_table $path] {
            if {[dict get $row mode] ni $names} {
                lappend kept $row
            }
        }
        copadscan::write_table $path {mode model_type na left_out status} $kept
    }
}
