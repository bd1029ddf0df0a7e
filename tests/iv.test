package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases iv]
source [file join $cases sweeps.tcl]
set scratch [makeDirectory iv_build]
set limits {error 5 window 5}

# Largest difference between two lists of currents of the same length
proc largest_difference {a b} {
    if {[llength $a] != [llength $b]} {
        return "lengths [llength $a] and [llength $b]"
    }
    set largest 0.0
    foreach x $a y $b {
        set largest [expr {max($largest, abs($x - $y))}]
    }
    return $largest
}

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

proc grid {lo hi} {
    set voltages {}
    for {set k $lo} {$k <= $hi} {incr k} {
        lappend voltages [expr {$k * 0.01}]
    }
    return $voltages
}

# Case columns, read from their sweep files
set vddios [dict create ss 0.2 tt 0.3 ff 0.4]
set ranges [copadscan::iv::ranges [dict values $vddios]]
lassign [dict get $ranges sweep] first last
set sweeps [dict create]
foreach column [dict keys $vddios] {
    dict set sweeps $column [copadscan::iv::read_sweeps [file join $cases $column] $first $last]
}

proc case_tables {column} {
    copadscan::iv::column_tables [dict get $::sweeps $column] $::first [dict get $::vddios $column] $::ranges
}

# Tables of a column straight from the case formulas
proc formula_tables {column} {
    set v [dict get $ivcase::columns $column steps]
    set s [dict get $ivcase::columns $column scale]
    set result [dict create]
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        lassign [dict get $::ranges $table] lo hi
        set values {}
        for {set k $lo} {$k <= $hi} {incr k} {
            switch -- $table {
                pulldown { lappend values [ivcase::pulldown $k $v $s] }
                pullup { lappend values [ivcase::pullup $k $v $s] }
                gnd_clamp { lappend values [ivcase::disabled [expr {min($k, $v)}] $v $s] }
                power_clamp {
                    lappend values [expr {[ivcase::disabled [expr {$v - $k}] $v $s] - [ivcase::disabled $v $v $s]}]
                }
            }
        }
        dict set result $table $values
    }
    return $result
}

# Sweeps of every case column from the formulas, with the pull-down of one
# column raised by height at step k0
proc spiked_sweeps {spiked k0 height} {
    set result [dict create]
    dict for {column properties} $ivcase::columns {
        set v [dict get $properties steps]
        set s [dict get $properties scale]
        set states [dict create onhigh {} onlow {} disabled {}]
        for {set k $::first} {$k <= $::last} {incr k} {
            dict for {state current} [ivcase::states $k $v $s] {
                if {$state eq "onlow" && $column eq $spiked && $k == $k0} {
                    set current [expr {$current + $height}]
                }
                dict lappend states $state $current
            }
        }
        dict set result $column $states
    }
    return $result
}

proc table_value {tables table x} {
    lassign [dict get $::ranges $table] lo
    lindex [dict get $tables $table] [expr {$x - $lo}]
}

# Table building

test iv-1.1 {ranges of three VDDIOs: sweep from VDDIO_min - 2 V_max, tables from -V_max} -body {
    copadscan::iv::ranges {0.2 0.3 0.4}
} -result {sweep {-60 80} pulldown {-40 80} pullup {-40 80} gnd_clamp {-40 40} power_clamp {-40 0}}

test iv-1.2 {ranges find the largest and smallest VDDIO in any order} -body {
    list [copadscan::iv::ranges {0.4 0.2 0.3}] [copadscan::iv::ranges {0.3 0.4 0.2}]
} -result [lrepeat 2 {sweep {-60 80} pulldown {-40 80} pullup {-40 80} gnd_clamp {-40 40} power_clamp {-40 0}}]

test iv-1.3 {ranges fail when VDDIO/2 is off the 10 mV grid} -body {
    copadscan::iv::ranges {0.2 0.25 0.4}
} -returnCodes error -result {VDDIO 0.25 V: VDDIO/2 is not on the 10 mV grid}

test iv-1.4 {ranges pass with VDDIO one step further, where VDDIO/2 is on the grid} -body {
    dict get [copadscan::iv::ranges {0.2 0.26}] sweep
} -result {-32 52}

test iv-1.5 {ranges fail on a VDDIO off the 10 mV grid and on none} -body {
    list [catch {copadscan::iv::ranges {0.2 0.305}} message] $message \
        [catch {copadscan::iv::ranges {}} message] $message
} -match glob -result {1 {VDDIO: 0.305 V is not on the 10* mV grid} 1 {no VDDIO given}}

test iv-1.6 {every table of every column follows the sweeps} -body {
    set result {}
    foreach column {ss tt ff} {
        set built [case_tables $column]
        set expected [formula_tables $column]
        foreach table {pulldown pullup gnd_clamp power_clamp} {
            lappend result [expr {[largest_difference [dict get $built $table] [dict get $expected $table]] < 1e-8}]
        }
    }
    set result
} -result [lrepeat 12 1]

test iv-1.7 {pull-down is on-low minus disabled in each column} -body {
    set result {}
    foreach column {ss tt ff} {
        set tables [case_tables $column]
        lappend result {*}[rounded [list [table_value $tables pulldown -40] [table_value $tables pulldown 80]]]
    }
    set result
} -result {-0.032 0.0136 -0.04 0.0215 -0.048 0.0312}

test iv-1.8 {pull-up is on-high minus disabled at VDDIO - V of each column's own VDDIO} -body {
    set result {}
    foreach column {ss tt ff} {
        set tables [case_tables $column]
        lappend result {*}[rounded [list [table_value $tables pullup 5] [table_value $tables pullup -40]]]
    }
    set result
} -result {-0.008 0.064 -0.01 0.08 -0.012 0.096}

test iv-1.9 {power clamp is the disabled current at VDDIO - x less its value at each column's VDDIO} -body {
    set result {}
    foreach column {ss tt ff} {
        set tables [case_tables $column]
        lappend result {*}[rounded [list [table_value $tables power_clamp -10] [table_value $tables power_clamp 0]]]
    }
    set result
} -result {0.0216 0 0.027 0 0.0324 0}

test iv-1.10 {gnd clamp holds the disabled current at each column's own VDDIO above it} -body {
    set result {}
    foreach column {ss tt ff} {
        set v [dict get $ivcase::columns $column steps]
        set tables [case_tables $column]
        set above [lrange [dict get $tables gnd_clamp] [expr {$v + 40}] end]
        lappend result [rounded [lsort -unique $above]] [rounded [table_value $tables gnd_clamp -40]]
    }
    set result
} -result {0.000152 -0.064 0.00029 -0.08 0.000468 -0.096}

test iv-1.11 {gnd clamp at V plus power clamp at VDDIO - V is the disabled current off the grid in every column, with the disabled sweep flat within 10 mV of each VDDIO} -body {
    set result {}
    foreach column {ss tt ff} {
        set vddio [dict get $vddios $column]
        set v [dict get $ivcase::columns $column steps]
        set s [dict get $ivcase::columns $column scale]
        set tables [case_tables $column]
        set gnd [grid {*}[dict get $ranges gnd_clamp]]
        set power [grid {*}[dict get $ranges power_clamp]]
        set largest 0.0
        for {set k -40} {$k < $v + 40} {incr k} {
            set pad [expr {($k + 0.37) * 0.01}]
            set sum [expr {[copadscan::iv::interpolate $gnd [dict get $tables gnd_clamp] $pad]
                + [copadscan::iv::interpolate $power [dict get $tables power_clamp] [expr {$vddio - $pad}]]}]
            set largest [expr {max($largest, abs($sum - [ivcase::disabled [expr {$k + 0.37}] $v $s]))}]
        }
        lappend result $column [expr {$largest < 1e-8}]
    }
    set result
} -result {ss 1 tt 1 ff 1}

# Reduced tables and interpolation

set case_mode {name case model_type I/O}
set case_result [copadscan::iv::mode_tables $case_mode $sweeps $vddios $ranges $limits]
set pulldown_path [file join $scratch pulldown.tsv]
copadscan::iv::write_table $pulldown_path {case [Pulldown]} \
    [dict get $case_result tables pulldown voltages] [dict get $case_result tables pulldown columns]
set pulldown [copadscan::iv::read_table $pulldown_path]

proc read_back {column v} {
    copadscan::iv::interpolate [dict get $::pulldown voltages] [dict get $::pulldown columns $column] $v
}

test iv-2.1 {the case mode is kept and its driver tables keep the ends and their neighbours, 0 V, each VDDIO and each knee} -body {
    list [dict get $case_result reason] \
        [rounded [dict get $case_result tables pulldown voltages]] \
        [rounded [dict get $case_result tables pullup voltages]]
} -result {{} {-0.4 -0.39 0 0.1 0.15 0.2 0.3 0.4 0.79 0.8} {-0.4 -0.39 0 0.1 0.15 0.2 0.3 0.4 0.79 0.8}}

test iv-2.2 {a written table reads back with its columns in order} -body {
    list [rounded [dict get $pulldown voltages]] [dict keys [dict get $pulldown columns]]
} -result {{-0.4 -0.39 0 0.1 0.15 0.2 0.3 0.4 0.79 0.8} {ss tt ff}}

test iv-2.3 {interpolation of the read-back table off the grid, every column} -body {
    rounded [lmap column {ss tt ff} {read_back $column 0.1137}] 5
} -result {0.0081096 0.01137 0.013644}

test iv-2.4 {interpolation at the forced row of the middle VDDIO, every column} -body {
    rounded [lmap column {ss tt ff} {read_back $column 0.3}] 5
} -result {0.0096 0.0165 0.0252}

test iv-2.5 {interpolation in the last interval, every column} -body {
    rounded [lmap column {ss tt ff} {read_back $column 0.7937}] 5
} -result {0.01355 0.021437 0.031124}

test iv-2.6 {below the first row the first segment is extended} -body {
    rounded [lmap column {ss tt ff} {read_back $column -0.45}] 5
} -result {-0.036 -0.045 -0.054}

test iv-2.7 {interpolation fails on an NA row and on a single row} -body {
    list [catch {copadscan::iv::interpolate {0.0 0.1 0.2} {0.0 NA 1.0} 0.05} message] $message \
        [catch {copadscan::iv::interpolate {0.0} {1.0} 0.05} message] $message
} -result {1 {interpolation at 0.05 V meets an NA row} 1 {interpolation needs two or more rows with a current each}}

test iv-2.8 {the pull-up table off the grid in every column} -body {
    set written [dict get $case_result tables pullup]
    rounded [lmap column {ss tt ff} {
        copadscan::iv::interpolate [dict get $written voltages] [dict get $written columns $column] 0.0537
    }] 5
} -result {-0.008592 -0.01074 -0.012888}

test iv-2.9 {an open-drain mode writes no pull-up and takes its weakest drive from the pull-down} -body {
    set result [copadscan::iv::mode_tables {name case model_type I/O_open_drain} $sweeps $vddios $ranges $limits]
    list [dict keys [dict get $result tables]] [rounded [dict values [dict get $result weak]]]
} -result {{pulldown gnd_clamp power_clamp} {0.008 0.015 0.024}}

test iv-2.10 {the weakest drive is the smaller driver in either order} -body {
    # A pull-up of 0.1 mA per step against the pull-down's 1 mA makes the
    # pull-up the weaker, unlike the case sweeps.
    set weak_up [dict create]
    dict for {column states} $sweeps {
        set v [dict get $ivcase::columns $column steps]
        set s [dict get $ivcase::columns $column scale]
        set high {}
        for {set k $first} {$k <= $last} {incr k} {
            lappend high [expr {[ivcase::disabled $k $v $s] - 1e-4 * $s * ($v - $k)}]
        }
        dict set weak_up $column [dict replace $states onhigh $high]
    }
    set result [copadscan::iv::mode_tables $case_mode $weak_up $vddios $ranges $limits]
    list [rounded [dict values [dict get $case_result weak]]] [rounded [dict values [dict get $result weak]]]
} -result {{0.008 0.015 0.024} {0.0008 0.0015 0.0024}}

# Monotone fit

test iv-3.1 {increasing table with one violating stretch is pooled to its mean} -body {
    copadscan::iv::monotone_fit {1.0 3.0 2.0 4.0} 1
} -result {1.0 2.5 2.5 4.0}

test iv-3.2 {increasing table with two violating stretches} -body {
    copadscan::iv::monotone_fit {1.0 3.0 2.0 4.0 6.0 5.0 7.0} 1
} -result {1.0 2.5 2.5 4.0 5.5 5.5 7.0}

test iv-3.3 {a pooled block that still exceeds the next point takes it in} -body {
    copadscan::iv::monotone_fit {1.0 4.0 3.0 2.0 5.0} 1
} -result {1.0 3.0 3.0 3.0 5.0}

test iv-3.4 {decreasing table with one violating stretch} -body {
    copadscan::iv::monotone_fit {4.0 2.0 3.0 1.0} -1
} -result {4.0 2.5 2.5 1.0}

test iv-3.5 {decreasing table with two violating stretches} -body {
    copadscan::iv::monotone_fit {9.0 7.0 8.0 5.0 3.0 4.0 1.0} -1
} -result {9.0 7.5 7.5 5.0 3.5 3.5 1.0}

test iv-3.6 {whole-number currents pool to their true mean} -body {
    lmap value [copadscan::iv::monotone_fit {1 3 2 4} 1] {expr {double($value)}}
} -result {1.0 2.5 2.5 4.0}

test iv-3.7 {monotone driver tables of the case columns come back unchanged} -body {
    set result {}
    foreach column {ss tt ff} {
        set tables [case_tables $column]
        foreach {table direction} {pulldown 1 pullup -1} {
            set raw [dict get $tables $table]
            lappend result [largest_difference [copadscan::iv::monotone_fit $raw $direction] $raw]
        }
    }
    set result
} -result [lrepeat 6 0.0]

test iv-3.8 {a step 1 pA past the floor counts and one 1 pA inside does not, increasing} -body {
    list [dict get [copadscan::iv::violations {0.0 0.01} {0.0 -1.01e-12} 1] count] \
        [dict get [copadscan::iv::violations {0.0 0.01} {0.0 -0.99e-12} 1] count]
} -result {1 0}

test iv-3.9 {a step 1 pA past the floor counts and one 1 pA inside does not, decreasing} -body {
    list [dict get [copadscan::iv::violations {0.0 0.01} {0.0 1.01e-12} -1] count] \
        [dict get [copadscan::iv::violations {0.0 0.01} {0.0 0.99e-12} -1] count]
} -result {1 0}

test iv-3.10 {violations give the largest step and the span in either order} -body {
    list [copadscan::iv::violations {0.0 0.01 0.02 0.03 0.04} {0.0 -2e-3 -1e-3 -1.5e-3 0.0} 1] \
        [copadscan::iv::violations {0.0 0.01 0.02 0.03 0.04} {0.0 -0.5e-3 1e-3 -1e-3 0.0} 1]
} -result {{count 2 largest 0.002 from 0.0 to 0.03} {count 2 largest 0.002 from 0.0 to 0.03}}

test iv-3.11 {violations skip NA rows} -body {
    copadscan::iv::violations {0.0 0.01 0.02} {0.0 NA -1.0} 1
} -result {count 0 largest 0.0 from - to -}

test iv-3.12 {fit change over the range and inside the window, in either order} -body {
    list [copadscan::iv::fit_change -2 {0.0 5.0 1.0 2.0 3.0} {0.0 2.0 1.5 2.0 3.0} {0 2}] \
        [copadscan::iv::fit_change -2 {0.0 1.0 1.0 2.0 3.0} {0.0 1.5 1.0 5.0 3.0} {0 2}]
} -result {{whole 3.0 window 0.5} {whole 3.0 window 3.0}}

test iv-3.13 {peak is the largest magnitude in either order, NA left out} -body {
    list [copadscan::iv::peak {1e-3 -3e-3 NA 2e-3}] [copadscan::iv::peak {2e-3 NA 3e-3 -1e-3}]
} -result {0.003 0.003}

test iv-3.14 {a fit moving a point just past the window limit leaves the mode out} -body {
    # A 2.53 mA spike at 50 mV pools with the point at 60 mV and moves both
    # by 0.765 mA, 5.1% of the 15 mA weakest drive.
    set result [copadscan::iv::mode_tables $case_mode [spiked_sweeps tt 5 2.53e-3] $vddios $ranges $limits]
    dict get $result reason
} -result {[Pulldown] tt: the monotone fit moves a point by 1.91% of the peak and 5.1% of the weakest drive}

test iv-3.15 {a fit moving a point just inside the window limit keeps the mode and a monotone table} -body {
    set result [copadscan::iv::mode_tables $case_mode [spiked_sweeps tt 5 2.47e-3] $vddios $ranges $limits]
    set row [lsearch -inline [dict get $result summary] {table pulldown column tt *}]
    list [dict get $result reason] [dict get $row raw_steps] [dict get $row fit_window_pct] \
        [dict get [copadscan::iv::table_violations case [dict get $result tables]] count]
} -result {{} 1 4.9 0}

test iv-3.16 {a fit moving a point just past the range limit leaves the mode out} -body {
    # A 4.14 mA spike at 0.79 V pools with the point at 0.8 V and moves both
    # by 2.02 mA, 5.05% of the 40 mA peak at -0.4 V.
    set result [copadscan::iv::mode_tables $case_mode [spiked_sweeps tt 79 4.14e-3] $vddios $ranges $limits]
    dict get $result reason
} -result {[Pulldown] tt: the monotone fit moves a point by 5.05% of the peak and 0% of the weakest drive}

test iv-3.17 {a fit moving a point just inside the range limit keeps the mode} -body {
    set result [copadscan::iv::mode_tables $case_mode [spiked_sweeps tt 79 4.06e-3] $vddios $ranges $limits]
    set row [lsearch -inline [dict get $result summary] {table pulldown column tt *}]
    list [dict get $result reason] [dict get $row fit_change_pct]
} -result {{} 4.95}

test iv-3.18 {only driver tables with currents count against the sign} -body {
    copadscan::iv::table_violations case {
        pulldown {voltages {0.0 0.1 0.2} columns {ss {0.0 2e-3 1e-3} tt {NA NA NA}}}
        pullup {voltages {0.0 0.1 0.2} columns {ss {0.0 -1e-3 -2e-3}}}
        gnd_clamp {voltages {0.0 0.1 0.2} columns {ss {0.0 2e-3 1e-3}}}
    }
} -result {count 1 notes {{case [Pulldown] ss: 1 steps against the sign from 0.1 to 0.2 V, largest 0.001 A}}}

# Worst points of the error figures

proc point {voltage model truth window} {
    dict create mode case table pulldown column tt voltage $voltage \
        model $model truth $truth peak 0.01 weak 1e-3 window $window
}

test iv-4.1 {the worst point of each figure is found when the larger comes first} -body {
    set found [copadscan::iv::figures [list [point 0.1 0.0 5e-4 0] [point 0.2 1.0e-3 1.2e-3 1] [point 0.3 0.0 1e-4 1]]]
    list [rounded [dict get $found error_pct]] [dict get $found worst voltage] \
        [rounded [dict get $found window_error_pct]] [dict get $found worst_window voltage]
} -result {5 0.1 20 0.2}

test iv-4.2 {the worst point of each figure is found when the larger comes last} -body {
    set found [copadscan::iv::figures [list [point 0.3 0.0 1e-4 1] [point 0.2 1.0e-3 1.2e-3 1] [point 0.1 0.0 5e-4 0]]]
    list [rounded [dict get $found error_pct]] [dict get $found worst voltage] \
        [rounded [dict get $found window_error_pct]] [dict get $found worst_window voltage]
} -result {5 0.1 20 0.2}

test iv-4.3 {a NaN transistor current fails with its point named} -body {
    copadscan::iv::figures [list [point 0.1 0.0 NaN 1]]
} -returnCodes error -result {off-grid point case pulldown tt 0.1: truth is 'NaN'}

test iv-4.4 {no point between 0 and VDDIO fails} -body {
    copadscan::iv::figures [list [point 0.1 0.0 5e-4 0]]
} -returnCodes error -result {no off-grid point lies between 0 and VDDIO}

test iv-4.5 {no point at all fails} -body {
    copadscan::iv::figures {}
} -returnCodes error -result {no off-grid points to measure}

# Sweep files

test iv-5.1 {a sweep file gives the current into the pad} -body {
    copadscan::iv::read_sweep [file join $cases sign.txt] -2 2
} -result {0.003 0.001 -0.0 -0.00025 -0.001}

test iv-5.2 {a missing sweep file fails with its name} -body {
    copadscan::iv::read_sweep [file join $cases missing.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/missing.txt: no such file}

test iv-5.3 {a truncated sweep file fails with its name} -body {
    copadscan::iv::read_sweep [file join $cases truncated.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/truncated.txt: the sweep stops after 3 of 5 points}

test iv-5.4 {a garbled current fails with the file and line} -body {
    copadscan::iv::read_sweep [file join $cases garbled.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/garbled.txt:2: '-1.0000.0000e-03' is not a number}

test iv-5.5 {a NaN in a sweep fails with the file and line} -body {
    copadscan::iv::read_sweep [file join $cases nan.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/nan.txt:3: 'nan' is not a number}

test iv-5.6 {an infinite current fails with the file and line} -body {
    copadscan::iv::read_sweep [file join $cases infinite.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/infinite.txt:4: 'inf' is not a number}

test iv-5.7 {a line without its current fails} -body {
    copadscan::iv::read_sweep [file join $cases fields.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/fields.txt:3: expected a sweep value and a current, found '0.00000000e+00'}

test iv-5.8 {a point off its sweep value fails} -body {
    copadscan::iv::read_sweep [file join $cases offstep.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/offstep.txt:3: point at 0.005, expected 0.0}

test iv-5.9 {a sweep with a point too many fails} -body {
    copadscan::iv::read_sweep [file join $cases long.txt] -2 2
} -returnCodes error -match glob -result {*/cases/iv/long.txt:6: more points than the sweep of 5}

# Error figure by hand

# Two-row pull-down of 10 mA per volt at VDDIO = 1 V against three points
# with truths of 2.5, 4.9 and 7.5 mA and a 5 mA drive at VDDIO/2
proc hand_figures {top} {
    set points [lmap x {0.2537 0.5037 0.7537} {dict create table pulldown voltage $x pad $x window 1}]
    set currents {
        onhigh {}
        onlow {0.2537 0.0025 0.5037 0.0049 0.7537 0.0075 0.5000 0.005}
        disabled {0.2537 0.0 0.5037 0.0 0.7537 0.0 0.5000 0.0 1.0000 0.0}
    }
    set tables [dict create pulldown [dict create voltages {0.0 1.0} columns [dict create tt [list 0.0 $top]]]]
    copadscan::iv::figures [copadscan::iv::compare case tt 1.0 $points $currents $tables]
}

test iv-6.1 {error figures of three points against a hand calculation} -body {
    # Worst error 0.137 mA at 0.5037 V: 1.8267% of the 7.5 mA peak and
    # 2.74% of the 5 mA drive.
    set found [hand_figures 0.01]
    list [format %.4f [dict get $found error_pct]] [format %.4f [dict get $found window_error_pct]]
} -result {1.8267 2.7400}

test iv-6.2 {a table twice the transistor current fails the error figure} -body {
    set found [hand_figures 0.02]
    list [format %.4f [dict get $found error_pct]] [expr {[dict get $found error_pct] > 5}]
} -result {100.9867 1}

proc compare_case {high_half order} {
    set points {
        {table pulldown voltage 0.2037 pad 0.2037 window 1}
        {table pullup voltage 0.2037 pad 0.7963 window 1}
        {table gnd_clamp voltage -0.2963 pad -0.2963 window 0}
        {table gnd_clamp voltage 0.2037 pad 0.2037 window 1}
        {table power_clamp voltage -0.2037 pad 1.2037 window 0}
    }
    if {$order eq "reversed"} {
        set points [lreverse $points]
    }
    set currents [dict create \
        onhigh [dict create 0.7963 -0.017 0.5000 $high_half] \
        onlow {0.2037 0.011 0.5000 0.012} \
        disabled {-0.2963 -0.05 0.2037 0.001 0.5000 0.002 0.7963 0.003 1.0000 0.004 1.2037 0.06}]
    set two {voltages {-1.0 2.0} columns {tt {0.0 0.0}}}
    set tables [dict create pulldown $two pullup $two gnd_clamp $two power_clamp $two]
    lmap compared [copadscan::iv::compare case tt 1.0 $points $currents $tables] {
        list [dict get $compared table] {*}[rounded [list [dict get $compared truth] \
            [dict get $compared peak] [dict get $compared weak]]]
    }
}

test iv-6.3 {transistor truth of each table, the curve peaks and a weaker pull-up} -body {
    compare_case -0.003 forward
} -result {{pulldown 0.01 0.01 0.005} {pullup -0.02 0.02 0.005} {gnd_clamp -0.05 0.05 0.005} {gnd_clamp 0.001 0.05 0.005} {power_clamp 0.056 0.056 0.005}}

test iv-6.4 {the same points in reverse order with a weaker pull-down} -body {
    compare_case -0.018 reversed
} -result {{power_clamp 0.056 0.056 0.01} {gnd_clamp 0.001 0.05 0.01} {gnd_clamp -0.05 0.05 0.01} {pullup -0.02 0.02 0.01} {pulldown 0.01 0.01 0.01}}

test iv-6.5 {above VDDIO the gnd clamp's truth is the disabled current at VDDIO} -body {
    # The check session's currents are keyed by pad voltages written to four
    # decimals, as check_voltages gives them.
    set compared [copadscan::iv::compare case tt 1.0 {{table gnd_clamp voltage 1.2037 pad 1.2037 window 0}} \
        {onhigh {} onlow {0.5000 0.012} disabled {0.5000 0.002 1.0000 0.004 1.2037 0.06}} \
        {pulldown {voltages {0.0 1.0} columns {tt {0.0 0.01}}} gnd_clamp {voltages {0.0 1.0 1.5} columns {tt {0.0 0.004 0.004}}}}]
    rounded [list [dict get [lindex $compared 0] truth] [dict get [lindex $compared 0] model]]
} -result {0.004 0.004}

test iv-6.6 {a table without the column fails} -body {
    copadscan::iv::compare case ss 1.0 {{table pulldown voltage 0.2037 pad 0.2037 window 1}} \
        {onhigh {} onlow {0.2037 0.011 0.5000 0.012} disabled {0.2037 0.001 0.5000 0.002}} \
        {pulldown {voltages {0.0 1.0} columns {ss {NA NA} tt {0.0 0.01}}}}
} -returnCodes error -result {mode case pulldown has no ss column}

test iv-6.7 {a mode without a driver table fails} -body {
    copadscan::iv::compare case tt 1.0 {} {onhigh {} onlow {} disabled {}} \
        {gnd_clamp {voltages {0.0 1.0} columns {tt {0.0 0.01}}}}
} -returnCodes error -result {mode case has no driver table}

# Phantom current at mid-rail

test iv-7.1 {a 0.25 mA phantom between clamp rows passes error_pct and fails window_error_pct} -body {
    # The clamp row at 3.3 V holds 0.5 mA, so the table carries 0.25 mA at
    # mid-rail where the transistor has none.
    set points {
        {table gnd_clamp voltage -0.5463 pad -0.5463 window 0}
        {table gnd_clamp voltage 1.6537 pad 1.6537 window 1}
    }
    set currents {
        onhigh {}
        onlow {1.6500 3e-4}
        disabled {-0.5463 -0.0963 1.6500 0.0 1.6537 0.0 3.3000 0.0}
    }
    set tables {
        pulldown {voltages {0.0 3.3} columns {tt {0.0 6e-4}}}
        gnd_clamp {voltages {-0.55 -0.54 0.0 3.3} columns {tt {-0.1 -0.09 0.0 5e-4}}}
    }
    set found [copadscan::iv::figures [copadscan::iv::compare case tt 3.3 $points $currents $tables]]
    list [format %.2f [dict get $found error_pct]] [format %.2f [dict get $found window_error_pct]] \
        [expr {[dict get $found error_pct] <= 5}] [expr {[dict get $found window_error_pct] <= 5}]
} -result {0.26 83.52 1 0}

# Reduction

proc flat_column {values {scale 1.0} {window_scale 1.0} {window {100 100}}} {
    list [dict create values $values scale $scale window_scale $window_scale window $window]
}

test iv-8.1 {an error just past its share is kept and one just inside is not} -body {
    list [copadscan::iv::reduce 0 [flat_column {0.0 1.01 0.0}] {}] \
        [copadscan::iv::reduce 0 [flat_column {0.0 0.99 0.0}] {}]
} -result {{0 1 2} {0 2}}

test iv-8.2 {inside the window the window share applies, outside it does not} -body {
    list [copadscan::iv::reduce 10 [flat_column {0.0 0.0101 0.0} 1.0 0.01 {11 11}] {}] \
        [copadscan::iv::reduce 10 [flat_column {0.0 0.0099 0.0} 1.0 0.01 {11 11}] {}] \
        [copadscan::iv::reduce 10 [flat_column {0.0 0.0101 0.0} 1.0 0.01 {12 20}] {}]
} -result {{10 11 12} {10 12} {10 12}}

test iv-8.3 {forced rows and the ends' neighbours are kept on a straight line, forced rows outside are dropped} -body {
    copadscan::iv::reduce -2 [flat_column {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0}] {1 -5 9}
} -result {-2 -1 1 5 6}

test iv-8.4 {the worst point is taken first in either order, over every column} -body {
    set copadscan::iv::max_rows 5
    list [copadscan::iv::reduce 0 [flat_column {0.0 0.0 1.0 0.0 2.0 0.0 0.0} 0.5] {}] \
        [copadscan::iv::reduce 0 [flat_column {0.0 0.0 2.0 0.0 1.0 0.0 0.0} 0.5] {}] \
        [copadscan::iv::reduce 0 [concat [flat_column {0.0 0.0 1.0 0.0 0.0 0.0 0.0} 0.5] [flat_column {0.0 0.0 0.0 0.0 2.0 0.0 0.0} 0.5]] {}]
} -cleanup {
    set copadscan::iv::max_rows 100
} -result {{0 1 4 5 6} {0 1 2 5 6} {0 1 4 5 6}}

test iv-8.5 {a table that needs more rows stops at 100} -body {
    set values {}
    for {set i 0} {$i < 250} {incr i} {
        lappend values [expr {$i % 2 ? 1.0 : 0.0}]
    }
    llength [copadscan::iv::reduce 0 [flat_column $values 0.1] {}]
} -result 100

proc forced_rows {count} {
    set forced {}
    for {set k 2} {$k < $count + 2} {incr k} {
        lappend forced $k
    }
    return $forced
}

test iv-8.6 {100 rows with the ends, their neighbours and forced rows pass} -body {
    llength [copadscan::iv::reduce 0 [flat_column [lrepeat 200 0.0]] [forced_rows 96]]
} -result 100

test iv-8.7 {101 rows with the ends, their neighbours and forced rows fail} -body {
    copadscan::iv::reduce 0 [flat_column [lrepeat 200 0.0]] [forced_rows 97]
} -returnCodes error -result {101 forced rows exceed the 100-row limit}

test iv-8.9 {the relative share adds a point whose chord error passes 1% of its own current, just past and just inside} -body {
    # The chord from row 2 (0 A) to row 4 (2 A) gives 1 A at point 3, so the
    # error is the excess over 1 A; the range share of 10 A never acts.
    set past [dict create values {0.0 0.0 0.0 1.0102 2.0 2.0 2.0} scale 10.0 window_scale 1e-9 window {100 100} relative 0.01]
    set inside [dict create values {0.0 0.0 0.0 1.0100 2.0 2.0 2.0} scale 10.0 window_scale 1e-9 window {100 100} relative 0.01]
    list [copadscan::iv::reduce 0 [list $past] {2 4}] [copadscan::iv::reduce 0 [list $inside] {2 4}]
} -result {{0 1 2 3 4 5 6} {0 1 2 4 5 6}}

test iv-8.8 {a table of one point fails} -body {
    copadscan::iv::reduce 0 [flat_column {1.0}] {}
} -returnCodes error -result {a table needs two or more points to reduce}

# Table files

test iv-9.1 {a table with an NA column reads back with NA kept} -body {
    copadscan::iv::read_table [file join $cases table_na.tsv]
} -result {voltages {-0.4 0.8} columns {ss {-0.032 0.0136} tt {NA NA} ff {-0.048 0.0312}}}

test iv-9.2 {write and read back keep NA and six digits} -body {
    set path [file join $scratch round_trip.tsv]
    copadscan::iv::write_table $path {[GND Clamp] round trip} {-0.4 0.0 0.4} \
        {ss {-0.0640000012 0.0 1.52e-4} tt {NA NA NA}}
    copadscan::iv::read_table $path
} -result {voltages {-0.4 0.0 0.4} columns {ss {-0.064 0.0 0.000152} tt {NA NA NA}}}

test iv-9.3 {a garbled value fails with the file and line} -body {
    copadscan::iv::read_table [file join $cases table_garbled.tsv]
} -returnCodes error -match glob -result {*/table_garbled.tsv:5: '2.15.0000e-02' is not a number}

test iv-9.4 {a row with a field missing fails} -body {
    copadscan::iv::read_table [file join $cases table_fields.tsv]
} -returnCodes error -match glob -result {*/table_fields.tsv:4: 2 fields, the header has 3}

test iv-9.5 {descending voltages fail} -body {
    copadscan::iv::read_table [file join $cases table_descending.tsv]
} -returnCodes error -match glob -result {*/table_descending.tsv:5: voltage 0.0 does not ascend}

test iv-9.6 {a repeated voltage fails} -body {
    copadscan::iv::read_table [file join $cases table_repeated.tsv]
} -returnCodes error -match glob -result {*/table_repeated.tsv:5: voltage 0.0 does not ascend}

test iv-9.7 {100 rows pass} -body {
    llength [dict get [copadscan::iv::read_table [file join $cases rows100.tsv]] voltages]
} -result 100

test iv-9.8 {101 rows fail} -body {
    copadscan::iv::read_table [file join $cases rows101.tsv]
} -returnCodes error -match glob -result {*/rows101.tsv: 101 rows, IBIS 4.2 allows 100}

test iv-9.9 {a single row fails} -body {
    copadscan::iv::read_table [file join $cases table_one_row.tsv]
} -returnCodes error -match glob -result {*/table_one_row.tsv: 1 rows, a table needs two or more}

# Off-grid points

test iv-10.1 {20 points from 3.7 mV above the first step to the last interval} -body {
    set points [copadscan::iv::offgrid 0 20]
    list [llength $points] [format %.4f [lindex $points 0]] [format %.4f [lindex $points end]]
} -result {20 0.0037 0.1937}

test iv-10.2 {a short range gives each step once} -body {
    lmap v [copadscan::iv::offgrid -4 0] {format %.4f $v}
} -result {-0.0363 -0.0263 -0.0163 -0.0063}

test iv-10.3 {a range of no whole step fails} -body {
    copadscan::iv::offgrid 4 4
} -returnCodes error -result {no off-grid point fits between 0.04 and 0.04 V}

test iv-10.4 {check points carry the pad voltage of rail-referenced tables and the window flag} -body {
    set points [copadscan::iv::check_points $ranges 0.3]
    set result {}
    foreach table {pulldown pullup gnd_clamp power_clamp} {
        set here [lsearch -all -inline $points "table $table *"]
        set inside [lsearch -all -inline $here {* window 1}]
        set wrong 0
        foreach point $here {
            set x [dict get $point voltage]
            set pad [expr {$table in {pullup power_clamp} ? 0.3 - $x : $x}]
            if {abs($pad - [dict get $point pad]) > 1e-9 || [dict get $point window] != ($x >= 0 && $x <= 0.3)} {
                incr wrong
            }
        }
        lappend result $table [llength $here] [llength $inside] $wrong
    }
    set result
} -result {pulldown 71 25 0 pullup 82 35 0 gnd_clamp 51 25 0 power_clamp 22 0 0}

test iv-10.5 {check voltages hold VDDIO/2, VDDIO and every pad voltage once, ascending} -body {
    set points [copadscan::iv::check_points $ranges 0.3]
    set voltages [copadscan::iv::check_voltages $points 0.3]
    set missing 0
    foreach point $points {
        if {[dict get $point pad] ni $voltages} {
            incr missing
        }
    }
    list [expr {"0.1500" in $voltages}] [expr {"0.3000" in $voltages}] $missing \
        [expr {$voltages eq [lsort -real -unique $voltages]}] [lindex $voltages 0] [lindex $voltages end]
} -result {1 1 0 1 -0.4963 0.7937}

test iv-10.6 {filler points keep every step within 0.1 V, a step of exactly 0.1 V gets none} -body {
    copadscan::iv::check_voltages {{pad 1.0000} {pad 1.2002}} 1.1
} -result {0.5500 0.6400 0.7300 0.8200 0.9100 1.0000 1.1000 1.1501 1.2002}

test iv-10.7 {check points lie at most the pitch apart over each whole range, ends included} -body {
    set wide [copadscan::iv::ranges {3.0 3.3 5.5}]
    set result {}
    foreach table {pulldown pullup} {
        set xs [lmap point [lsearch -all -inline [copadscan::iv::check_points $wide 3.3] "table $table *"] {dict get $point voltage}]
        set gap 0.0
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            set gap [expr {max($gap, $b - $a)}]
        }
        lappend result $table [format %.4f [lindex $xs 0]] [format %.4f [lindex $xs end]] [expr {$gap <= $copadscan::iv::pitch + 1e-9}]
    }
    set result
} -result {pulldown -5.4963 10.9937 1 pullup -5.4963 10.9963 1}

# A written pull-down 1 A/V over -0.4..0.8 V and a transistor difference
# that follows it but for a bump 20 mV wide that the fit would hide
proc bumped {pad} {
    set value [expr {$pad}]
    if {$pad > 0.55 && $pad < 0.57} {
        set value [expr {$value + 0.5}]
    }
    return $value
}

test iv-10.8 {a narrow error between two of the old 20 points is found} -body {
    set points [copadscan::iv::check_points $ranges 0.3]
    set voltages [copadscan::iv::check_voltages $points 0.3]
    set currents [dict create]
    foreach v $voltages {
        dict set currents onhigh $v 0.0
        dict set currents onlow $v [bumped $v]
        dict set currents disabled $v 0.0
    }
    set tables [dict create pulldown [dict create voltages {-0.4 0.8} columns {typ {-0.4 0.8}}]]
    set compared [copadscan::iv::compare dm100_slow0 typ 0.3 $points $currents $tables]
    set old [lmap x [copadscan::iv::offgrid -40 80] {expr {$x > 0.55 && $x < 0.57}}]
    list [expr {1 in $old}] [format %.1f [dict get [copadscan::iv::figures $compared] error_pct]]
} -result {0 47.0}

# Modes

test iv-11.1 {a mode name groups the bus bits} -body {
    copadscan::iv::mode_name {DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0}
} -result dm110_slow0

test iv-11.2 {a mode level other than 0 or 1 fails} -body {
    copadscan::iv::mode_name {DM[1] 1 DM[0] x}
} -returnCodes error -result {mode pin DM[0] has level 'x', not 0 or 1}

test iv-11.3 {modes read with their enable level and resistances by corner} -body {
    lmap mode [copadscan::iv::read_modes [file join $cases modes.tsv]] {
        list [dict get $mode name] [dict get $mode model_type] [dict get $mode on] \
            [dict get $mode r_up] [dict get $mode r_down]
    }
} -result {{dm11_slow0 I/O 0 {tt 60.5 ss 75.1} {tt 55.2 ss 70.3}} {dm01_slow1 I/O_open_drain 1 {tt - ss -} {tt 4100 ss 5200}}}

test iv-11.4 {a modes file without out_1 fails} -body {
    copadscan::iv::read_modes [file join $cases modes_no_out_1.tsv]
} -returnCodes error -match glob -result {*/modes_no_out_1.tsv: no column out_1; run the sensitiser again}

proc case_modes {} {
    copadscan::iv::read_modes [file join $::cases modes.tsv]
}

test iv-11.5 {select gives all modes or the named sample} -body {
    list [llength [copadscan::iv::select [case_modes] {} all]] \
        [lmap mode [copadscan::iv::select [case_modes] {{DM[1] 0 DM[0] 1 SLOW 1}} sample] {dict get $mode name}]
} -result {2 dm01_slow1}

test iv-11.6 {a sample mode that is not found fails} -body {
    copadscan::iv::select [case_modes] {{DM[1] 1 DM[0] 1 SLOW 0} {DM[1] 0 DM[0] 0 SLOW 0}} sample
} -returnCodes error -result {sample entry {DM[1] 0 DM[0] 0 SLOW 0} is not a drive mode of the sensitisation}

test iv-11.7 {an unknown choice fails} -body {
    copadscan::iv::select [case_modes] {} some
} -returnCodes error -result {--modes takes sample or all, not 'some'}

test iv-11.8 {an empty sample fails} -body {
    copadscan::iv::select [case_modes] {} sample
} -returnCodes error -result {the pad spec names no sample of modes}

set sensitisation [copadscan::iv::read_sensitisation [file join $cases sensitisation.tsv]]
set start {OUT 0 OE_N 1 DM[1] 0 DM[0] 0 HLD_OVR 0}

proc control_mode {dm1 dm0} {
    dict create name dm$dm1$dm0 setting [dict create DM\[1\] $dm1 DM\[0\] $dm0] \
        enable_pin OE_N on 0 out_1 pull-up out_0 pull-down
}

test iv-11.9 {the sensitisation table gives pins, corners and rows} -body {
    list [dict get $sensitisation pins] [dict get $sensitisation corners] [llength [dict get $sensitisation rows]] \
        [lindex [dict get $sensitisation rows] 3]
} -result {{OUT OE_N {DM[1]} {DM[0]} HLD_OVR} {tt ss ff} 7 {line {row 4} pins {OUT 1 OE_N 0 {DM[1]} 0 {DM[0]} 1 HLD_OVR 0} states {pull-up pull-up high-Z}}}

test iv-11.10 {controls of a mode whose rows hold at every corner} -body {
    copadscan::iv::controls $sensitisation $start OUT [control_mode 1 1]
} -result {onhigh {OUT 1 OE_N 0 {DM[1]} 1 {DM[0]} 1 HLD_OVR 0} onlow {OUT 0 OE_N 0 {DM[1]} 1 {DM[0]} 1 HLD_OVR 0} disabled {OUT 0 OE_N 1 {DM[1]} 1 {DM[0]} 1 HLD_OVR 0}}

test iv-11.11 {no row covering the vector fails} -body {
    copadscan::iv::controls $sensitisation $start OUT [control_mode 0 0]
} -returnCodes error -match glob -result {*/sensitisation.tsv: mode dm00, onhigh: 0 rows cover the vector, expected one}

test iv-11.12 {two rows covering the vector fail} -body {
    copadscan::iv::controls $sensitisation $start OUT [control_mode 1 0]
} -returnCodes error -match glob -result {*/sensitisation.tsv: mode dm10, onhigh: 2 rows cover the vector, expected one}

test iv-11.13 {a covering row with another state at one corner fails} -body {
    copadscan::iv::controls $sensitisation $start OUT [control_mode 0 1]
} -returnCodes error -match glob -result {*/sensitisation.tsv: mode dm01, onhigh: row 4 is high-Z at ff, expected pull-up}

# The table as the sensitiser writes it now: a written column, held rows and
# input-active released rows. Its last row is made up so that a held row and
# a plain row share their levels.
test iv-11.14 {held rows are left out and a released receiver counts as high-Z} -body {
    set table [copadscan::iv::read_sensitisation [file join $cases sensitisation_held.tsv]]
    list [dict get $table pins] [llength [dict get $table rows]] \
        [copadscan::iv::controls $table {OUT 0 OE_N 1 DM[1] 0 DM[0] 0 HLD_H_N 1} OUT [control_mode 1 1]]
} -result {{OUT OE_N {DM[1]} {DM[0]} HLD_H_N} 4 {onhigh {OUT 1 OE_N 0 {DM[1]} 1 {DM[0]} 1 HLD_H_N 1} onlow {OUT 0 OE_N 0 {DM[1]} 1 {DM[0]} 1 HLD_H_N 1} disabled {OUT 0 OE_N 1 {DM[1]} 1 {DM[0]} 1 HLD_H_N 1}}}

test iv-11.15 {modes.tsv's released column is read as a mode field, not a pin} -body {
    set path [makeFile "DM\tmodel_type\tpolarity\tenable\tenable_pin\treleased\tout_1\tout_0\ttt.r_up_ohm\ttt.r_down_ohm\n1\tI/O\tNon-Inverting\tActive-Low\tOE_N\t1\tpull-up\tpull-down\t55\t27\n" modes_released.tsv]
    set mode [lindex [copadscan::iv::read_modes $path] 0]
    list [dict get $mode setting] [dict get $mode released] [dict get $mode on]
} -result {{DM 1} 1 0}

test iv-11.16 {a mode whose enable has no sense fails} -body {
    set path [makeFile "DM\tmodel_type\tpolarity\tenable\tenable_pin\treleased\tout_1\tout_0\n6\tI/O\tNon-Inverting\tnone\tOE_N\t0\tpull-up\tpull-down\n" modes_none.tsv]
    copadscan::iv::read_modes $path
} -returnCodes error -match glob -result {*row 1: enable 'none' is neither Active-Low nor Active-High}

# Sample entries against three DM bits, where DM = 110 comes first and a
# name made from an entry's own order would pick it for DM = 011
proc bus_modes {} {
    set header "DM\[2\]\tDM\[1\]\tDM\[0\]\tSLOW\tmodel_type\tpolarity\tenable\tenable_pin\treleased\tout_1\tout_0\n"
    set rest "I/O\tNon-Inverting\tActive-Low\tOE_N\t0\tpull-up\tpull-down\n"
    set path [makeFile "$header[join {1 1 0 0} \t]\t$rest[join {0 1 1 0} \t]\t$rest[join {1 0 0 0} \t]\t$rest" modes_bus.tsv]
    copadscan::iv::read_modes $path
}

proc sample_of {sample} {
    lmap mode [copadscan::iv::select [bus_modes] $sample sample] {
        list [dict get $mode name] [dict get $mode setting]
    }
}

test iv-11.17 {an entry listed from DM[0] up selects DM = 011, not 110} -body {
    sample_of {{DM[0] 1 DM[1] 1 DM[2] 0 SLOW 0}}
} -result {{dm011_slow0 {{DM[2]} 0 {DM[1]} 1 {DM[0]} 1 SLOW 0}}}

test iv-11.18 {the same entry in the modes' order selects the same mode, and 110 stays apart} -body {
    sample_of {{DM[2] 0 DM[1] 1 DM[0] 1 SLOW 0} {SLOW 0 DM[2] 1 DM[0] 0 DM[1] 1}}
} -result {{dm011_slow0 {{DM[2]} 0 {DM[1]} 1 {DM[0]} 1 SLOW 0}} {dm110_slow0 {{DM[2]} 1 {DM[1]} 1 {DM[0]} 0 SLOW 0}}}

test iv-11.19 {an entry without SLOW fails naming SLOW} -body {
    sample_of {{DM[2] 1 DM[1] 1 DM[0] 0}}
} -returnCodes error -result {sample entry {DM[2] 1 DM[1] 1 DM[0] 0} gives no level for SLOW}

test iv-11.20 {an entry with a pin the modes do not have fails} -body {
    sample_of {{DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0 VTRIP_SEL 0}}
} -returnCodes error -result {sample entry {DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0 VTRIP_SEL 0} names VTRIP_SEL, which is not a pin of the drive modes}

test iv-11.21 {a level of 2 or 01 fails} -body {
    list [catch {sample_of {{DM[2] 1 DM[1] 1 DM[0] 2 SLOW 0}}} message] $message \
        [catch {sample_of {{DM[2] 1 DM[1] 1 DM[0] 01 SLOW 0}}} message] $message
} -result {1 {sample entry {DM[2] 1 DM[1] 1 DM[0] 2 SLOW 0} gives DM[0] level '2', not 0 or 1} 1 {sample entry {DM[2] 1 DM[1] 1 DM[0] 01 SLOW 0} gives DM[0] level '01', not 0 or 1}}

test iv-11.22 {a pin given twice fails, with a level that differs or the same} -body {
    list [catch {sample_of {{DM[0] 1 DM[1] 1 DM[2] 0 SLOW 0 DM[0] 0}}} message] $message \
        [catch {sample_of {{DM[0] 1 DM[1] 1 DM[0] 1 DM[2] 0 SLOW 0}}} message] $message
} -result {1 {sample entry {DM[0] 1 DM[1] 1 DM[2] 0 SLOW 0 DM[0] 0} gives DM[0] twice} 1 {sample entry {DM[0] 1 DM[1] 1 DM[0] 1 DM[2] 0 SLOW 0} gives DM[0] twice}}

test iv-11.23 {an entry with a pin and no level fails} -body {
    sample_of {{DM[2] 1 DM[1] 1 DM[0] 0 SLOW}}
} -returnCodes error -result {sample entry {DM[2] 1 DM[1] 1 DM[0] 0 SLOW} is not a list of pins and levels}

test iv-11.24 {a whole entry that matches no mode fails with the entry shown} -body {
    sample_of {{DM[2] 1 DM[1] 1 DM[0] 0 SLOW 0} {DM[0] 1 DM[1] 1 DM[2] 1 SLOW 0}}
} -returnCodes error -result {sample entry {DM[0] 1 DM[1] 1 DM[2] 1 SLOW 0} is not a drive mode of the sensitisation}

test iv-11.25 {a garbled entry or sample fails} -body {
    list [catch {sample_of {{DM[2] 1 "DM[1]" 1 DM[0] "0 SLOW 0}}} message] $message \
        [catch {sample_of "\{DM\[2\] 1 DM\[1\] 1 DM\[0\] 0 SLOW 0"} message] $message
} -result {1 {sample entry {DM[2] 1 "DM[1]" 1 DM[0] "0 SLOW 0} is not a list of pins and levels} 1 {the pad spec's sample is not a list of entries}}

# Half-rail check

# Sweeps around VDDIO/2 = 0.15 V: 0.2 mA released, the drive on top, and far
# off values on the neighbours so that an index one step out fails.
proc half_sweeps {down up} {
    dict create \
        onlow [list 1.0 [expr {2e-4 + $down}] 1.0] \
        onhigh [list 1.0 [expr {2e-4 - $up}] 1.0] \
        disabled {-1.0 2e-4 -1.0}
}

proc half_rail {down up} {
    copadscan::iv::half_rail dm11 tt {up 300 down 150} [half_sweeps $down $up] 14 0.3 \
        $copadscan::iv::half_rail_tolerance
}

test iv-12.1 {pull-down just inside 0.5% of VDDIO/2 over R_down passes on both sides} -body {
    list [half_rail 1.0049e-3 5e-4] [half_rail 0.9951e-3 5e-4]
} -result {{} {}}

test iv-12.2 {pull-down just past 0.5% fails on both sides} -body {
    list [llength [half_rail 1.0051e-3 5e-4]] [half_rail 0.9949e-3 5e-4]
} -result {1 {{dm11 at tt: pull-down current 0.0009949 A at VDDIO/2, the sensitiser's R_down of 150 Ohm gives 0.001 A}}}

test iv-12.3 {pull-up just inside 0.5% passes on both sides} -body {
    list [half_rail 1e-3 5.024e-4] [half_rail 1e-3 4.976e-4]
} -result {{} {}}

test iv-12.4 {pull-up just past 0.5% fails on both sides} -body {
    list [half_rail 1e-3 5.026e-4] [half_rail 1e-3 4.974e-4]
} -result {{{dm11 at tt: pull-up current 0.0005026 A at VDDIO/2, the sensitiser's R_up of 300 Ohm gives 0.0005 A}} {{dm11 at tt: pull-up current 0.0004974 A at VDDIO/2, the sensitiser's R_up of 300 Ohm gives 0.0005 A}}}

test iv-12.5 {a side without a resistance is not checked} -body {
    copadscan::iv::half_rail dm01 tt {up - down 150} [half_sweeps 1e-3 9.0] 14 0.3 0.005
} -result {}

test iv-12.6 {a garbled or zero resistance fails} -body {
    list [catch {copadscan::iv::half_rail dm11 tt {up 300 down 15O} [half_sweeps 1e-3 5e-4] 14 0.3 0.005} message] $message \
        [catch {copadscan::iv::half_rail dm11 tt {up 0 down 150} [half_sweeps 1e-3 5e-4] 14 0.3 0.005} message] $message
} -result {1 {dm11 at tt: R_down is '15O', not a resistance} 1 {dm11 at tt: R_up is '0', not a resistance}}

# Written, written without a column, or left out

test iv-18.1 {a mode with no column that misses is written whole} -body {
    copadscan::iv::decision {typ min max} {}
} -result {status written left_out - dropped {}}

test iv-18.2 {a min or max column that misses is left out, named in column order whichever came first} -body {
    list [copadscan::iv::decision {typ min max} {min {{fit 6%}}}] \
        [copadscan::iv::decision {typ min max} {max {{error 7%}} min {{fit 6%} {window 8%}}}]
} -result {{status {written without min: fit 6%} left_out min dropped min} {status {written without min and max: fit 6%; window 8%; error 7%} left_out min,max dropped {min max}}}

test iv-18.3 {a typical column that misses leaves the mode out, in both orders} -body {
    list [copadscan::iv::decision {typ min max} {typ {{fit 41%}}}] \
        [copadscan::iv::decision {typ min max} {max {{error 7%}} typ {{fit 41%}}}]
} -result {{status {left out: fit 41%} left_out all dropped typ} {status {left out: fit 41%; error 7%} left_out all dropped {typ max}}}

test iv-18.4 {a column not of the pad, a column without a reason and no columns fail} -body {
    list [catch {copadscan::iv::decision {typ min max} {nokit {{fit 1%}}}} a] $a \
        [catch {copadscan::iv::decision {typ min max} {min {}}} b] $b \
        [catch {copadscan::iv::decision {} {}} c] $c
} -result {1 {decision: column nokit is not one of typ, min, max} 1 {decision: column min misses with no reason given} 1 {decision: no columns given}}

cleanupTests
