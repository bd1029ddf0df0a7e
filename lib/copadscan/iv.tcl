# I-V and clamp extractor
#
# Three DC sweeps of the pad source per corner and drive mode, with the driver
# on high, on low and released, give curves on a 10 mV grid. The IBIS tables
# are differences of those curves. The driver tables are fitted monotone by
# pool adjacent violators, and every table is cut to at most 100 rows by
# greedy insertion. Voltages are kept as whole counts of the 10 mV step, so that grid
# points compare exactly. Current into the pad is positive.
namespace eval copadscan::iv {
    variable step 0.01
    variable offset 0.0037
    variable points 20
    variable pitch 0.02
    variable max_rows 100
    variable step_floor 1e-12
    variable reduction_share 0.1
    variable reduction_relative 0.01
    variable half_rail_tolerance 0.005

    # Table name, IBIS keyword, expected sign of dI/dV, driver or clamp
    variable tables {
        pulldown    {keyword {[Pulldown]}    direction 1  driver 1}
        pullup      {keyword {[Pullup]}      direction -1 driver 1}
        gnd_clamp   {keyword {[GND Clamp]}   direction 1  driver 0}
        power_clamp {keyword {[POWER Clamp]} direction -1 driver 0}
    }
    variable states {onhigh onlow disabled}
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Numbers

proc copadscan::iv::Number {value where} {
    variable number
    if {![regexp $number $value] || ![string is double -strict $value]} {
        copadscan::fail iv "$where: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Volts to whole 10 mV steps, failing off the grid
proc copadscan::iv::Steps {volts where} {
    variable step
    set count [expr {round($volts / $step)}]
    if {abs($count * $step - $volts) > 1e-6} {
        copadscan::fail iv "$where: $volts V is not on the [format %g [expr {$step * 1000}]] mV grid"
    }
    return $count
}

proc copadscan::iv::volts {count} {
    variable step
    return [format %.2f [expr {$count * $step}]]
}

# Ranges

# The sweep runs from VDDIO_min - 2 V_max to 2 V_max, and every table starts
# at -V_max. VDDIO/2 must be a grid point at every corner for the half-rail
# check.
proc copadscan::iv::ranges {vddios} {
    if {[llength $vddios] == 0} {
        copadscan::fail iv "no VDDIO given"
    }
    set counts {}
    foreach vddio $vddios {
        set count [Steps $vddio "VDDIO"]
        if {$count <= 0 || $count % 2 != 0} {
            copadscan::fail iv "VDDIO $vddio V: VDDIO/2 is not on the 10 mV grid"
        }
        lappend counts $count
    }
    set high [tcl::mathfunc::max {*}$counts]
    set low [tcl::mathfunc::min {*}$counts]
    return [dict create \
        sweep [list [expr {$low - 2 * $high}] [expr {2 * $high}]] \
        pulldown [list [expr {-$high}] [expr {2 * $high}]] \
        pullup [list [expr {-$high}] [expr {2 * $high}]] \
        gnd_clamp [list [expr {-$high}] $high] \
        power_clamp [list [expr {-$high}] 0]]
}

# Sweep files

# Read a wrdata file of one sweep into currents into the pad, one for each
# point first..last of the sweep variable in steps of size. ngspice gives the
# current out of the pad into the source, so the sign is turned.
proc copadscan::iv::read_sweep {path first last {size 0.01}} {
    set currents {}
    set expected $first
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            copadscan::fail iv "$path:$number: expected a sweep value and a current, found '[string trim $line]'"
        }
        lassign $fields swept current
        set swept [Number $swept "$path:$number"]
        set current [Number $current "$path:$number"]
        if {$expected > $last} {
            copadscan::fail iv "$path:$number: more points than the sweep of [expr {$last - $first + 1}]"
        }
        if {abs($swept - $expected * $size) > 1e-6} {
            copadscan::fail iv "$path:$number: point at $swept, expected [expr {$expected * $size}]"
        }
        lappend currents [expr {-$current}]
        incr expected
    }
    if {$expected <= $last} {
        copadscan::fail iv "$path: the sweep stops after [expr {$expected - $first}] of [expr {$last - $first + 1}] points"
    }
    return $currents
}

# Curve of one state at a grid point
proc copadscan::iv::At {sweep first count} {
    return [lindex $sweep [expr {$count - $first}]]
}

# The four tables of one column from its three sweeps. Each table is a list
# of currents on its own range of grid points.
proc copadscan::iv::column_tables {sweeps first vddio ranges} {
    set v [Steps $vddio VDDIO]
    set high [dict get $sweeps onhigh]
    set low [dict get $sweeps onlow]
    set off [dict get $sweeps disabled]
    set result [dict create]

    lassign [dict get $ranges pulldown] lo hi
    set values {}
    for {set k $lo} {$k <= $hi} {incr k} {
        lappend values [expr {[At $low $first $k] - [At $off $first $k]}]
    }
    dict set result pulldown $values

    # Pull-up and power clamp are referenced to the rail: table voltage x
    # is VDDIO - V_pad.
    lassign [dict get $ranges pullup] lo hi
    set values {}
    for {set x $lo} {$x <= $hi} {incr x} {
        set k [expr {$v - $x}]
        lappend values [expr {[At $high $first $k] - [At $off $first $k]}]
    }
    dict set result pullup $values

    # Above its own VDDIO the ground clamp holds I_disabled(VDDIO), so that
    # the power clamp alone carries the current there.
    lassign [dict get $ranges gnd_clamp] lo hi
    set values {}
    for {set k $lo} {$k <= $hi} {incr k} {
        lappend values [At $off $first [expr {min($k, $v)}]]
    }
    dict set result gnd_clamp $values

    lassign [dict get $ranges power_clamp] lo hi
    set rail [At $off $first $v]
    set values {}
    for {set x $lo} {$x <= $hi} {incr x} {
        lappend values [expr {[At $off $first [expr {$v - $x}]] - $rail}]
    }
    dict set result power_clamp $values
    return $result
}

# Monotonicity

# Steps against the expected sign larger than the floor: count, largest step
# and the voltages where they start and end
proc copadscan::iv::violations {voltages values direction} {
    variable step_floor
    set count 0
    set largest 0.0
    set from -
    set to -
    foreach va [lrange $voltages 0 end-1] vb [lrange $voltages 1 end] \
        a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$a eq "NA" || $b eq "NA"} {
            continue
        }
        set against [expr {-($b - $a) * $direction}]
        if {$against > $step_floor} {
            incr count
            set largest [expr {max($largest, $against)}]
            if {$from eq "-"} {
                set from $va
            }
            set to $vb
        }
    }
    return [dict create count $count largest $largest from $from to $to]
}

# Least-squares monotone fit by pool adjacent violators: non-decreasing for
# direction 1, non-increasing for -1. Stretches that keep the sign come back
# unchanged, since a block of one point is its own mean.
proc copadscan::iv::monotone_fit {values direction} {
    set sums {}
    set sizes {}
    foreach value $values {
        lappend sums [expr {$direction * double($value)}]
        lappend sizes 1
        while {[llength $sums] > 1} {
            set last [lindex $sums end]
            set size [lindex $sizes end]
            set before [lindex $sums end-1]
            set before_size [lindex $sizes end-1]
            if {$before / $before_size <= $last / $size} {
                break
            }
            set sums [lreplace $sums end-1 end [expr {$before + $last}]]
            set sizes [lreplace $sizes end-1 end [expr {$before_size + $size}]]
        }
    }
    set fitted {}
    foreach sum $sums size $sizes {
        set mean [expr {$direction * $sum / $size}]
        for {set i 0} {$i < $size} {incr i} {
            lappend fitted $mean
        }
    }
    return $fitted
}

# Largest change of a fit, over the whole range and between two grid points
proc copadscan::iv::fit_change {first raw fitted window} {
    lassign $window lo hi
    set whole 0.0
    set inside 0.0
    set k $first
    foreach a $raw b $fitted {
        set change [expr {abs($a - $b)}]
        set whole [expr {max($whole, $change)}]
        if {$k >= $lo && $k <= $hi} {
            set inside [expr {max($inside, $change)}]
        }
        incr k
    }
    return [dict create whole $whole window $inside]
}

proc copadscan::iv::peak {values} {
    set peak 0.0
    foreach value $values {
        if {$value ne "NA"} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    return $peak
}

# Interpolation

# Linear interpolation in a table of ascending voltages. Outside the table the
# last segment is extended, as an IBIS simulator does.
proc copadscan::iv::interpolate {voltages currents v} {
    set count [llength $voltages]
    if {$count < 2 || [llength $currents] != $count} {
        copadscan::fail iv "interpolation needs two or more rows with a current each"
    }
    set lo 0
    set hi [expr {$count - 1}]
    if {$v <= [lindex $voltages 0]} {
        set hi 1
    } elseif {$v >= [lindex $voltages end]} {
        set lo [expr {$count - 2}]
    } else {
        while {$hi - $lo > 1} {
            set middle [expr {($lo + $hi) / 2}]
            if {[lindex $voltages $middle] <= $v} {
                set lo $middle
            } else {
                set hi $middle
            }
        }
    }
    set v0 [lindex $voltages $lo]
    set v1 [lindex $voltages $hi]
    set i0 [lindex $currents $lo]
    set i1 [lindex $currents $hi]
    if {$i0 eq "NA" || $i1 eq "NA"} {
        copadscan::fail iv "interpolation at $v V meets an NA row"
    }
    return [expr {$i0 + ($i1 - $i0) * ($v - $v0) / ($v1 - $v0)}]
}

# Reduction

# Pick at most max_rows grid points of a table by greedy insertion. The end
# points, their neighbours and the forced points come first. Then the point
# with the largest error, scaled by its share of either limit, is added until
# every scaled error is at most one. A column is a dict of values, scale
# (amperes allowed over the range) and window_scale with window {lo hi}
# (amperes allowed between two grid points). An optional relative share
# allows that share of the point's own current plus window_scale anywhere,
# which keeps clamp turn-on near the rails in the table.
proc copadscan::iv::reduce {first columns forced} {
    variable max_rows
    set count [llength [dict get [lindex $columns 0] values]]
    if {$count < 2} {
        copadscan::fail iv "a table needs two or more points to reduce"
    }

    # A simulator extends the end segments, so each is one grid step long and
    # carries the local slope, not that of a long chord.
    set chosen [dict create 0 1 [expr {$count - 1}] 1]
    if {$count > 3} {
        dict set chosen 1 1
        dict set chosen [expr {$count - 2}] 1
    }
    foreach k $forced {
        set index [expr {$k - $first}]
        if {$index >= 0 && $index < $count} {
            dict set chosen $index 1
        }
    }
    set rows [lsort -integer [dict keys $chosen]]
    if {[llength $rows] > $max_rows} {
        copadscan::fail iv "[llength $rows] forced rows exceed the $max_rows-row limit"
    }

    # Scaled error of every point in the open segments
    set scores [lrepeat $count 0.0]
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        set scores [Segment_scores $scores $first $columns $a $b]
    }
    while {[llength $rows] < $max_rows} {
        set worst 0
        set score 0.0
        set index 0
        foreach value $scores {
            if {$value > $score} {
                set score $value
                set worst $index
            }
            incr index
        }
        if {$score <= 1.0} {
            break
        }
        set position [lsearch -integer -sorted -bisect $rows $worst]
        set a [lindex $rows $position]
        set b [lindex $rows [expr {$position + 1}]]
        set rows [linsert $rows [expr {$position + 1}] $worst]
        lset scores $worst 0.0
        set scores [Segment_scores $scores $first $columns $a $worst]
        set scores [Segment_scores $scores $first $columns $worst $b]
    }
    return [lmap index $rows {expr {$first + $index}}]
}

proc copadscan::iv::Segment_scores {scores first columns a b} {
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        set k [expr {$first + $i}]
        set score 0.0
        foreach column $columns {
            set values [dict get $column values]
            set va [lindex $values $a]
            set vb [lindex $values $b]
            set model [expr {$va + ($vb - $va) * double($i - $a) / ($b - $a)}]
            set error [expr {abs($model - [lindex $values $i])}]
            set score [expr {max($score, $error / [dict get $column scale])}]
            lassign [dict get $column window] lo hi
            if {$k >= $lo && $k <= $hi} {
                set score [expr {max($score, $error / [dict get $column window_scale])}]
            }
            if {[dict exists $column relative]} {
                set allowed [expr {[dict get $column relative] * abs([lindex $values $i]) + [dict get $column window_scale]}]
                set score [expr {max($score, $error / $allowed)}]
            }
        }
        lset scores $i $score
    }
    return $scores
}

# Table files

proc copadscan::iv::write_table {path title voltages columns} {
    set text "# $title\n"
    append text "voltage\t[join [dict keys $columns] \t]\n"
    set index 0
    foreach v $voltages {
        set fields [list [format %.4f $v]]
        dict for {name values} $columns {
            set value [lindex $values $index]
            if {$value eq "NA"} {
                lappend fields NA
            } else {
                lappend fields [format %.6e $value]
            }
        }
        append text [join $fields \t]\n
        incr index
    }
    copadscan::write_file $path $text
}

# Read a table back: voltages and a dict of columns, NA kept as NA
proc copadscan::iv::read_table {path} {
    variable max_rows
    set voltages {}
    set columns [dict create]
    set names {}
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$names eq ""} {
            if {[lindex $fields 0] ne "voltage" || [llength $fields] < 2} {
                copadscan::fail iv "$path:$number: expected the header 'voltage' and column names"
            }
            set names [lrange $fields 1 end]
            foreach name $names {
                dict set columns $name {}
            }
            continue
        }
        if {[llength $fields] != [llength $names] + 1} {
            copadscan::fail iv "$path:$number: [llength $fields] fields, the header has [expr {[llength $names] + 1}]"
        }
        set v [Number [lindex $fields 0] "$path:$number"]
        if {[llength $voltages] && $v <= [lindex $voltages end]} {
            copadscan::fail iv "$path:$number: voltage $v does not ascend"
        }
        lappend voltages $v
        foreach name $names value [lrange $fields 1 end] {
            if {$value ne "NA"} {
                set value [Number $value "$path:$number"]
            }
            dict lappend columns $name $value
        }
    }
    if {$names eq ""} {
        copadscan::fail iv "$path: no header line"
    }
    if {[llength $voltages] < 2} {
        copadscan::fail iv "$path: [llength $voltages] rows, a table needs two or more"
    }
    if {[llength $voltages] > $max_rows} {
        copadscan::fail iv "$path: [llength $voltages] rows, IBIS 4.2 allows $max_rows"
    }
    return [dict create voltages $voltages columns $columns]
}

# Off-grid points

# Grid points plus the offset, spread over lo..hi with the last one in the
# last 10 mV interval
proc copadscan::iv::offgrid {lo hi} {
    variable points
    variable offset
    variable step
    set top [expr {$hi - 1}]
    if {$top < $lo} {
        copadscan::fail iv "no off-grid point fits between [volts $lo] and [volts $hi] V"
    }
    set result {}
    for {set j 0} {$j < $points} {incr j} {
        set k [expr {$lo + round(double($j) * ($top - $lo) / ($points - 1))}]
        set v [expr {$k * $step + $offset}]
        if {$v ni $result} {
            lappend result $v
        }
    }
    return $result
}

# Error figures

# Worst error over a list of compared points. Each point is a dict of mode,
# table, column, voltage, model, truth, peak, weak and window (1 when the point
# lies between 0 and VDDIO). error_pct is against the curve's peak and
# window_error_pct against the mode's weakest drive at VDDIO/2.
proc copadscan::iv::figures {points} {
    if {[llength $points] == 0} {
        copadscan::fail iv "no off-grid points to measure"
    }
    set error -1.0
    set window -1.0
    set worst {}
    set worst_window {}
    foreach point $points {
        foreach name {peak weak model truth} {
            set value [dict get $point $name]
            if {![string is double -strict $value] || $value != $value} {
                copadscan::fail iv "off-grid point [Where $point]: $name is '$value'"
            }
        }
        if {[dict get $point peak] <= 0 || [dict get $point weak] <= 0} {
            copadscan::fail iv "off-grid point [Where $point]: peak and weakest drive must be above zero"
        }
        set difference [expr {abs([dict get $point model] - [dict get $point truth])}]
        set percent [expr {100.0 * $difference / [dict get $point peak]}]
        if {$percent > $error} {
            set error $percent
            set worst $point
        }
        if {[dict get $point window]} {
            set percent [expr {100.0 * $difference / [dict get $point weak]}]
            if {$percent > $window} {
                set window $percent
                set worst_window $point
            }
        }
    }
    if {$worst_window eq ""} {
        copadscan::fail iv "no off-grid point lies between 0 and VDDIO"
    }
    return [dict create error_pct $error window_error_pct $window worst $worst worst_window $worst_window]
}

proc copadscan::iv::Where {point} {
    set words {}
    foreach name {mode table column voltage} {
        if {[dict exists $point $name]} {
            lappend words [dict get $point $name]
        }
    }
    return [join $words " "]
}

proc copadscan::iv::describe {point} {
    return [format "%s %s %s at %.4f V: table %.6g A, transistor %.6g A" \
        [dict get $point mode] [dict get $point table] [dict get $point column] \
        [dict get $point voltage] [dict get $point model] [dict get $point truth]]
}

# Modes

# Name of a mode setting: bus bits are grouped, as in dm110_slow0
proc copadscan::iv::mode_name {setting} {
    set groups [dict create]
    dict for {pin level} $setting {
        if {$level ni {0 1}} {
            copadscan::fail iv "mode pin $pin has level '$level', not 0 or 1"
        }
        regsub {\[[0-9]+\]$} $pin "" base
        dict append groups [string tolower [copadscan::sensitise::node $base]] $level
    }
    set words {}
    dict for {base levels} $groups {
        lappend words $base$levels
    }
    return [join $words _]
}

# Drive modes from modes.tsv, as dicts of name, setting, model_type,
# enable_pin, on (the enable's driving level), out_1, out_0, and r_up and
# r_down by corner
proc copadscan::iv::read_modes {path} {
    set rows {}
    set number 1
    foreach row [copadscan::read_table $path] {
        incr number
        foreach name {model_type enable enable_pin out_1 out_0} {
            if {![dict exists $row $name]} {
                copadscan::fail iv "$path: no column $name; run the sensitiser again"
            }
        }
        set setting [dict create]
        set mode [dict create r_up {} r_down {}]
        dict for {name value} $row {
            if {[regexp {^(.+)\.r_(up|down)_ohm$} $name -> corner side]} {
                dict set mode r_$side $corner $value
            } elseif {$name in {model_type polarity enable enable_pin released out_1 out_0}} {
                dict set mode $name $value
            } else {
                dict set setting $name $value
            }
        }
        switch -- [dict get $mode enable] {
            Active-Low { dict set mode on 0 }
            Active-High { dict set mode on 1 }
            default { copadscan::fail iv "$path: row [expr {$number - 1}]: enable '[dict get $mode enable]' is neither Active-Low nor Active-High" }
        }
        dict set mode setting $setting
        dict set mode name [mode_name $setting]
        lappend rows $mode
    }
    if {[llength $rows] == 0} {
        copadscan::fail iv "$path: no drive mode"
    }
    return $rows
}

# All modes, or the pad spec's sample, which must name modes that were found
proc copadscan::iv::select {modes sample choice {spec_file ""}} {
    switch -- $choice {
        all { return $modes }
        sample {}
        default { copadscan::fail iv "--modes takes sample or all, not '$choice'" }
    }
    set where [expr {$spec_file eq "" ? "" : "$spec_file: "}]
    if {![string is list $sample]} {
        copadscan::fail iv "${where}the pad spec's sample is not a list of entries"
    }
    if {[llength $sample] == 0} {
        copadscan::fail iv "${where}the pad spec names no sample of modes"
    }
    set pins {}
    foreach mode $modes {
        foreach pin [dict keys [dict get $mode setting]] {
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
    }

    # Entries are matched by level on each pin, in whatever order the pins
    # are listed. The entry is read as a list, since a dict would drop a pin
    # given twice.
    set chosen {}
    foreach entry $sample {
        set shown "${where}sample entry {[string trim $entry]}"
        if {![string is list $entry] || [llength $entry] % 2 != 0} {
            copadscan::fail iv "$shown is not a list of pins and levels"
        }
        set levels [dict create]
        foreach {pin level} $entry {
            if {$pin ni $pins} {
                copadscan::fail iv "$shown names $pin, which is not a pin of the drive modes"
            }
            if {$level ni {0 1}} {
                copadscan::fail iv "$shown gives $pin level '$level', not 0 or 1"
            }
            if {[dict exists $levels $pin]} {
                copadscan::fail iv "$shown gives $pin twice"
            }
            dict set levels $pin $level
        }
        foreach pin $pins {
            if {![dict exists $levels $pin]} {
                copadscan::fail iv "$shown gives no level for $pin"
            }
        }

        set found {}
        foreach mode $modes {
            set setting [dict get $mode setting]
            if {[dict size $setting] != [dict size $levels]} {
                continue
            }
            set same 1
            dict for {pin level} $setting {
                if {[dict get $levels $pin] ne $level} {
                    set same 0
                    break
                }
            }
            if {$same} {
                set found $mode
                break
            }
        }
        if {$found eq ""} {
            copadscan::fail iv "$shown is not a drive mode of the sensitisation"
        }
        lappend chosen $found
    }
    return $chosen
}

# Sensitisation table: pin columns and rows of {pins states}, where states
# holds the pad state at every corner of the table
proc copadscan::iv::read_sensitisation {path} {
    set pins {}
    set corners {}
    set rows {}
    set number 0
    foreach row [copadscan::read_table $path] {
        incr number
        if {$number == 1} {
            foreach name [dict keys $row] {
                if {[regexp {^(.+)\.state$} $name -> corner]} {
                    lappend corners $corner
                } elseif {[llength $corners] == 0 && $name ne "written"} {
                    lappend pins $name
                }
            }
            if {[llength $pins] == 0 || [llength $corners] == 0} {
                copadscan::fail iv "$path: the header names no pins or no corner states"
            }
        }
        # Held rows show the pad as written before a hold, not as the
        # levels set it
        if {[dict exists $row written] && [dict get $row written] ne "-"} {
            continue
        }
        set levels [dict create]
        foreach pin $pins {
            dict set levels $pin [dict get $row $pin]
        }
        set states {}
        foreach corner $corners {
            lappend states [dict get $row $corner.state]
        }
        lappend rows [dict create line "row $number" pins $levels states $states]
    }
    return [dict create pins $pins corners $corners rows $rows path $path]
}

# Control vectors of the three sweeps of a mode. The mode pins, OUT and the
# enable are set from the mode, and every other pin starts at the sensitiser's
# start level. The one table row that covers the vector gives the levels of
# its pins and must show the expected state at every corner.
proc copadscan::iv::controls {table start input mode} {
    set enable [dict get $mode enable_pin]
    set on [dict get $mode on]
    set result [dict create]
    foreach {state out level expected} [list \
        onhigh 1 $on [dict get $mode out_1] \
        onlow 0 $on [dict get $mode out_0] \
        disabled 0 [expr {!$on}] high-Z] {
        set vector [dict merge $start [dict get $mode setting] [list $input $out $enable $level]]
        set covering {}
        foreach row [dict get $table rows] {
            set covers 1
            dict for {pin value} [dict get $row pins] {
                if {$value ne "x" && (![dict exists $vector $pin] || [dict get $vector $pin] ne $value)} {
                    set covers 0
                    break
                }
            }
            if {$covers} {
                lappend covering $row
            }
        }
        set where "[dict get $table path]: mode [dict get $mode name], $state"
        if {[llength $covering] != 1} {
            copadscan::fail iv "$where: [llength $covering] rows cover the vector, expected one"
        }
        set row [lindex $covering 0]
        foreach corner [dict get $table corners] found [dict get $row states] {
            if {$found eq "input-active"} {
                set found high-Z
            }
            if {$found ne $expected} {
                copadscan::fail iv "$where: [dict get $row line] is $found at $corner, expected $expected"
            }
        }
        dict for {pin value} [dict get $row pins] {
            if {$value ne "x"} {
                dict set vector $pin $value
            }
        }
        dict set result $state $vector
    }
    return $result
}

# Decks

proc copadscan::iv::Alter {context vector} {
    set lines {}
    foreach pin [dict get $context inputs] {
        if {![dict exists $vector $pin]} {
            copadscan::fail iv "no level for input $pin"
        }
        set level [expr {[dict get $vector $pin] ? [dict get $context high $pin] : 0.0}]
        lappend lines "alter vc_[copadscan::sensitise::node $pin] dc $level"
    }
    return $lines
}

# One session of a corner and mode: the three control settings, each with
# the analysis given and its currents written to STATE.txt
proc copadscan::iv::Deck {template context mode controls analysis pad_source extra} {
    variable states
    set lines [list [copadscan::spice::compatibility_reset]]
    foreach state $states {
        lappend lines {*}[Alter $context [dict get $controls $state]]
        lappend lines $analysis \
            "wrdata $state.txt i(vpad)" \
            "let points = length(vpad#branch)" \
            "echo \"@@ $state points=\$&points\"" \
            "destroy all"
    }
    set text [copadscan::spice::render $template [dict merge $extra [dict create \
        cell [dict get $context cell] mode [dict get $mode name] corner [dict get $context corner] \
        models [join [dict get $context models] \n] temperature [dict get $context temperature] \
        netlist [dict get $context netlist] \
        circuit [copadscan::sensitise::circuit $context op $pad_source] \
        control [join $lines \n]]]]
    return [dict create text $text tags $states outputs [lmap state $states {string cat $state .txt}]]
}

# The three 10 mV sweeps of one corner and mode
proc copadscan::iv::sweep_deck {context mode controls sweep} {
    lassign $sweep first last
    return [Deck decks/iv.sp $context $mode $controls "dc vpad [volts $first] [volts $last] 0.01" "0 0" {}]
}

# Off-grid points of every table that ranges names, each with its pad
# voltage: pad voltages at a fixed pitch over the table's whole range, shared
# by all tables, corners and modes, with the first and last 10 mV intervals of
# the range and 20 points between 0 and VDDIO.
# The pitch is two grid steps. At 50 mV Newton lost the point 0.3537 V of
# DM = 110 at ff, and ngspice's transient op then solved it on another branch
# (1.27 mA disabled where 10 mV steps give 0.35 nA).
proc copadscan::iv::check_points {ranges vddio} {
    variable tables
    variable step
    set v [Steps $vddio VDDIO]
    set points {}
    foreach table [dict keys $tables] {
        if {![dict exists $ranges $table]} {
            continue
        }
        lassign [dict get $ranges $table] lo hi
        set referenced [expr {$table in {pullup power_clamp}}]
        set ends [offgrid $lo $hi]
        set voltages [dict create]
        foreach x [list [lindex $ends 0] [lindex $ends end]] {
            dict set voltages [format %.4f $x] 1
        }
        foreach pad [Pitch_pads [expr {$referenced ? $vddio - $hi * $step : $lo * $step}] \
                [expr {$referenced ? $vddio - $lo * $step : $hi * $step}]] {
            dict set voltages [format %.4f [expr {$referenced ? $vddio - $pad : $pad}]] 1
        }
        set window_lo [expr {max($lo, 0)}]
        set window_hi [expr {min($hi, $v)}]
        if {$window_hi > $window_lo} {
            foreach x [offgrid $window_lo $window_hi] {
                dict set voltages [format %.4f $x] 1
            }
        }
        foreach x [lsort -real [dict keys $voltages]] {
            set pad [expr {$referenced ? $vddio - $x : $x}]
            lappend points [dict create table $table voltage [expr {double($x)}] pad [format %.4f $pad] \
                window [expr {$x >= 0 && $x <= $vddio}]]
        }
    }
    return $points
}

# Pad voltages k times the pitch plus the offset strictly inside a..b
proc copadscan::iv::Pitch_pads {a b} {
    variable pitch
    variable offset
    set first [expr {int(ceil(($a - $offset) / $pitch + 1e-9))}]
    set last [expr {int(floor(($b - $offset) / $pitch - 1e-9))}]
    set pads {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend pads [expr {$k * $pitch + $offset}]
    }
    return $pads
}

# Pad voltages that the off-grid session visits, ascending. Newton from the
# previous point failed on jumps of up to 0.86 V near the clamps, so filler
# points keep every step within fill volts.
proc copadscan::iv::check_voltages {points vddio {fill 0.1}} {
    set voltages [list [format %.4f [expr {$vddio / 2.0}]] [format %.4f $vddio]]
    foreach point $points {
        lappend voltages [dict get $point pad]
    }
    set voltages [lsort -real -unique $voltages]
    set result [list [lindex $voltages 0]]
    foreach a [lrange $voltages 0 end-1] b [lrange $voltages 1 end] {
        set count [expr {int(ceil(($b - $a) / $fill - 1e-9))}]
        for {set i 1} {$i < $count} {incr i} {
            lappend result [format %.4f [expr {$a + ($b - $a) * $i / $count}]]
        }
        lappend result $b
    }
    return [lsort -real -unique $result]
}

proc copadscan::iv::check_deck {context mode controls voltages} {
    set rows {}
    set index 0
    foreach v $voltages {
        lappend rows "+ [incr index], $v"
    }
    return [Deck decks/iv_points.sp $context $mode $controls "dc vindex 1 [llength $voltages] 1" \
        "pad_source 0" [dict create table "[join $rows ",\n"])"]]
}

# Three sweeps of a finished run, each a list of currents into the pad
proc copadscan::iv::read_sweeps {folder first last} {
    variable states
    set sweeps [dict create]
    foreach state $states {
        dict set sweeps $state [read_sweep [file join $folder $state.txt] $first $last]
    }
    return $sweeps
}

# Sweeps of one corner and mode as the step writes them: voltage, onhigh,
# onlow and disabled over the points first..last
proc copadscan::iv::read_sweep_table {path first last} {
    set rows [copadscan::read_table $path]
    if {[llength $rows] != $last - $first + 1} {
        copadscan::fail iv "$path: [llength $rows] points, the sweep has [expr {$last - $first + 1}]"
    }
    set sweeps [dict create onhigh {} onlow {} disabled {}]
    set k $first
    set number 1
    foreach row $rows {
        incr number
        foreach name {voltage onhigh onlow disabled} {
            if {![dict exists $row $name]} {
                copadscan::fail iv "$path: no column $name"
            }
        }
        set voltage [Number [dict get $row voltage] "$path:$number"]
        if {abs($voltage - $k * 0.01) > 1e-6} {
            copadscan::fail iv "$path:$number: point at $voltage V, expected [volts $k] V"
        }
        foreach state {onhigh onlow disabled} {
            dict lappend sweeps $state [Number [dict get $row $state] "$path:$number"]
        }
        incr k
    }
    return $sweeps
}

# Transistor currents of the off-grid session at each pad voltage
proc copadscan::iv::read_checks {folder voltages} {
    variable states
    set currents [dict create]
    foreach state $states {
        set values [read_sweep [file join $folder $state.txt] 1 [llength $voltages] 1]
        foreach v $voltages value $values {
            dict set currents $state $v $value
        }
    }
    return $currents
}

# Compared points of one column: the written table at each off-grid point
# against the unfitted transistor difference there
proc copadscan::iv::compare {mode column vddio points currents tables} {
    set half [format %.4f [expr {$vddio / 2.0}]]
    set rail [format %.4f $vddio]
    set high [dict get $currents onhigh]
    set low [dict get $currents onlow]
    set off [dict get $currents disabled]

    # Weakest drive at VDDIO/2 over the driver tables the mode has
    set drives {}
    if {[dict exists $tables pulldown]} {
        lappend drives [expr {abs([dict get $low $half] - [dict get $off $half])}]
    }
    if {[dict exists $tables pullup]} {
        lappend drives [expr {abs([dict get $high $half] - [dict get $off $half])}]
    }
    if {[llength $drives] == 0} {
        copadscan::fail iv "mode $mode has no driver table"
    }
    set weak [tcl::mathfunc::min {*}$drives]

    set compared {}
    foreach point $points {
        set table [dict get $point table]
        if {![dict exists $tables $table]} {
            continue
        }
        set pad [dict get $point pad]
        set x [dict get $point voltage]
        switch -- $table {
            pulldown { set truth [expr {[dict get $low $pad] - [dict get $off $pad]}] }
            pullup { set truth [expr {[dict get $high $pad] - [dict get $off $pad]}] }
            gnd_clamp { set truth [dict get $off [if {$x > $vddio} {set rail} {set pad}]] }
            power_clamp { set truth [expr {[dict get $off $pad] - [dict get $off $rail]}] }
        }
        set written [dict get $tables $table]
        set values [dict get $written columns $column]
        if {"NA" in $values} {
            copadscan::fail iv "mode $mode $table has no $column column"
        }
        set model [interpolate [dict get $written voltages] $values $x]
        lappend compared [dict create mode $mode table $table column $column voltage $x \
            model $model truth $truth weak $weak window [dict get $point window]]
    }

    # Each curve's peak is the largest transistor current among its points.
    set peaks [dict create]
    foreach point $compared {
        set table [dict get $point table]
        set magnitude [expr {abs([dict get $point truth])}]
        if {![dict exists $peaks $table] || $magnitude > [dict get $peaks $table]} {
            dict set peaks $table $magnitude
        }
    }
    return [lmap point $compared {dict set point peak [dict get $peaks [dict get $point table]]}]
}

# What is written of a mode, from the reasons of each column that misses. A
# column that misses is left out, and the mode is left out with its typical
# column, the first, which IBIS requires. Columns are named in the order given.
proc copadscan::iv::decision {columns column_reasons} {
    if {[llength $columns] == 0} {
        copadscan::fail iv "decision: no columns given"
    }
    set dropped {}
    set reasons {}
    dict for {column found} $column_reasons {
        if {$column ni $columns} {
            copadscan::fail iv "decision: column $column is not one of [join $columns {, }]"
        }
        if {[llength $found] == 0} {
            copadscan::fail iv "decision: column $column misses with no reason given"
        }
    }
    foreach column $columns {
        if {[dict exists $column_reasons $column]} {
            lappend dropped $column
            lappend reasons {*}[dict get $column_reasons $column]
        }
    }
    set reason [join $reasons "; "]
    if {[lindex $columns 0] in $dropped} {
        return [dict create status "left out: $reason" left_out all dropped $dropped]
    }
    if {[llength $dropped] == 0} {
        return [dict create status written left_out - dropped {}]
    }
    return [dict create status "written without [join $dropped { and }]: $reason" \
        left_out [join $dropped ,] dropped $dropped]
}

# Monotonicity of the driver tables as read back
proc copadscan::iv::table_violations {mode written_tables} {
    variable tables
    set count 0
    set notes {}
    dict for {table written} $written_tables {
        if {![dict get $tables $table driver]} {
            continue
        }
        dict for {column values} [dict get $written columns] {
            if {"NA" in $values} {
                continue
            }
            set found [violations [dict get $written voltages] $values [dict get $tables $table direction]]
            if {[dict get $found count] > 0} {
                incr count [dict get $found count]
                lappend notes "$mode [dict get $tables $table keyword] $column: [dict get $found count] steps against the sign from [dict get $found from] to [dict get $found to] V, largest [format %.3g [dict get $found largest]] A"
            }
        }
    }
    return [dict create count $count notes $notes]
}

# Tables of a mode

# Tables of one mode from the sweeps of every column that has them. Columns
# without sweeps are NA. Returns the reduced tables, a summary row per table
# and column, the reasons to leave each column out (a dict from column to a
# list), and all those reasons joined, empty when every column is kept.
# limits holds the specification's error and window limits in percent.
proc copadscan::iv::mode_tables {mode column_sweeps vddios ranges limits} {
    variable tables
    variable reduction_share
    variable reduction_relative
    lassign [dict get $ranges sweep] first
    set drivers [Drivers [dict get $mode model_type]]

    # Raw curves of every column that has sweeps
    set curves [dict create]
    dict for {column sweeps} $column_sweeps {
        dict set curves $column [column_tables $sweeps $first [dict get $vddios $column] $ranges]
    }

    # Weakest drive at VDDIO/2 of each column
    set weak [dict create]
    dict for {column tables_here} $curves {
        set v [Steps [dict get $vddios $column] VDDIO]
        set drives {}
        foreach table $drivers {
            set lo [lindex [dict get $ranges $table] 0]
            lappend drives [expr {abs([At [dict get $tables_here $table] $lo [expr {$v / 2}]])}]
        }
        dict set weak $column [tcl::mathfunc::min {*}$drives]
    }

    set summary {}
    set written [dict create]
    set reasons {}
    set column_reasons [dict create]
    foreach table [concat $drivers gnd_clamp power_clamp] {
        set properties [dict get $tables $table]
        lassign [dict get $ranges $table] lo hi
        set grid {}
        for {set k $lo} {$k <= $hi} {incr k} {
            lappend grid [expr {$k * 0.01}]
        }
        set reduce_columns {}
        set final [dict create]
        dict for {column vddio} $vddios {
            if {![dict exists $curves $column]} {
                dict set final $column NA
                continue
            }
            set raw [dict get $curves $column $table]
            set direction [dict get $properties direction]
            set found [violations $grid $raw $direction]
            set peak [peak $raw]
            set v [Steps $vddio VDDIO]
            set window [list 0 $v]
            if {[dict get $properties driver]} {
                set fitted [monotone_fit $raw $direction]
            } else {
                set fitted $raw
            }
            set change [fit_change $lo $raw $fitted $window]
            set change_pct [expr {$peak > 0 ? 100.0 * [dict get $change whole] / $peak : 0.0}]
            set window_pct [expr {100.0 * [dict get $change window] / [dict get $weak $column]}]
            if {$change_pct > [dict get $limits error] || $window_pct > [dict get $limits window]} {
                set text [format "%s %s: the monotone fit moves a point by %.3g%% of the peak and %.3g%% of the weakest drive" \
                    [dict get $properties keyword] $column $change_pct $window_pct]
                lappend reasons $text
                dict lappend column_reasons $column $text
            }
            dict set final $column $fitted
            if {$peak > 0} {
                lappend reduce_columns [dict create values $fitted \
                    scale [expr {$reduction_share * [dict get $limits error] / 100.0 * $peak}] \
                    window_scale [expr {$reduction_share * [dict get $limits window] / 100.0 * [dict get $weak $column]}] \
                    window $window relative $reduction_relative]
            }
            lappend summary [dict create table $table column $column \
                raw_steps [dict get $found count] raw_largest_a [format %.4g [dict get $found largest]] \
                raw_from_v [Volts_or_dash [dict get $found from]] raw_to_v [Volts_or_dash [dict get $found to]] \
                fit_change_a [format %.4g [dict get $change whole]] fit_change_pct [format %.4g $change_pct] \
                fit_window_pct [format %.4g $window_pct] peak_a [format %.4g $peak]]
        }
        if {[llength $reduce_columns] == 0} {
            copadscan::fail iv "mode [dict get $mode name] [dict get $properties keyword]: no column has current"
        }
        set forced [list 0]
        dict for {column vddio} $vddios {
            lappend forced [Steps $vddio VDDIO]
        }
        set rows [reduce $lo $reduce_columns $forced]
        set voltages [lmap k $rows {expr {$k * 0.01}}]
        set columns [dict create]
        dict for {column values} $final {
            if {$values eq "NA"} {
                dict set columns $column [lrepeat [llength $rows] NA]
            } else {
                dict set columns $column [lmap k $rows {lindex $values [expr {$k - $lo}]}]
            }
        }
        dict set written $table [dict create voltages $voltages columns $columns]
        set summary [lmap row $summary {
            if {[dict get $row table] eq $table} {
                dict set row rows [llength $rows]
            }
            set row
        }]
    }
    return [dict create tables $written summary $summary reason [join $reasons "; "] \
        column_reasons $column_reasons weak $weak]
}

# Tables with the given columns set to NA
proc copadscan::iv::drop_columns {tables columns} {
    dict for {table written} $tables {
        foreach column $columns {
            set count [llength [dict get $written voltages]]
            dict set written columns $column [lrepeat $count NA]
        }
        dict set tables $table $written
    }
    return $tables
}

proc copadscan::iv::Volts_or_dash {value} {
    if {$value eq "-"} {
        return -
    }
    return [format %.2f $value]
}

# Driver tables of an IBIS model type
proc copadscan::iv::Drivers {model_type} {
    switch -- $model_type {
        I/O - 3-state - Output { return {pulldown pullup} }
        I/O_open_drain - Output_open_drain - Open_drain { return {pulldown} }
        I/O_open_source - Output_open_source - Open_source { return {pullup} }
    }
    copadscan::fail iv "no driver tables for model type '$model_type'"
}

# Drive strengths of a mode at one corner, from that corner's sensitiser
# vectors: the drive vectors whose pins equal the on-high and on-low controls
proc copadscan::iv::corner_strengths {path controls} {
    set found [dict create]
    foreach row [copadscan::read_table $path] {
        if {[dict get $row kind] ne "drive"} {
            continue
        }
        set setting [dict create]
        foreach word [split [dict get $row setting]] {
            if {![regexp {^(.+)=([01])$} $word -> pin level]} {
                copadscan::fail iv "$path: vector [dict get $row tag] has a garbled setting '$word'"
            }
            dict set setting $pin $level
        }
        foreach {side state} {up onhigh down onlow} {
            set same 1
            dict for {pin level} $setting {
                if {![dict exists $controls $state $pin] || [dict get $controls $state $pin] ne $level} {
                    set same 0
                    break
                }
            }
            if {$same} {
                if {[dict exists $found $side]} {
                    copadscan::fail iv "$path: two drive vectors match the $state controls"
                }
                dict set found $side [dict get $row strength]
            }
        }
    }
    foreach {side state} {up onhigh down onlow} {
        if {![dict exists $found $side]} {
            copadscan::fail iv "$path: no drive vector matches the $state controls"
        }
    }
    return $found
}

# Half-rail check: the clamp-subtracted driver currents at VDDIO/2 against
# the sensitiser's drive currents from R_up and R_down at the same corner.
# Returns the problems.
proc copadscan::iv::half_rail {name corner strengths sweeps first vddio tolerance} {
    set v [Steps $vddio VDDIO]
    set half [expr {$v / 2}]
    set off [At [dict get $sweeps disabled] $first $half]
    set problems {}
    foreach {side state} {down onlow up onhigh} {
        set ohms [dict get $strengths $side]
        if {$ohms eq "-"} {
            continue
        }
        if {![string is double -strict $ohms] || $ohms <= 0} {
            copadscan::fail iv "$name at $corner: R_$side is '$ohms', not a resistance"
        }
        set expected [expr {$vddio / 2.0 / $ohms}]
        set found [expr {abs([At [dict get $sweeps $state] $first $half] - $off)}]
        if {abs($found - $expected) > $tolerance * $expected} {
            lappend problems [format "%s at %s: pull-%s current %.5g A at VDDIO/2, the sensitiser's R_%s of %s Ohm gives %.5g A" \
                $name $corner $side $found $side $ohms $expected]
        }
    }
    return $problems
}
