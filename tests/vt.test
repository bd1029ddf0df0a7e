package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set scratch [makeDirectory vt_build]

# Linear two-row I-V tables of one column: pull-down g_d, pull-up g_u, GND
# clamp g_g and POWER clamp g_p, each through zero at its own reference
proc linear_tables {g_d g_u g_g g_p} {
    set volts {-5.0 5.0}
    return [dict create \
        pulldown [list $volts [list [expr {-5 * $g_d}] [expr {5 * $g_d}]]] \
        pullup [list $volts [list [expr {5 * $g_u}] [expr {-5 * $g_u}]]] \
        gnd_clamp [list $volts [list [expr {-5 * $g_g}] [expr {5 * $g_g}]]] \
        power_clamp [list $volts [list [expr {5 * $g_p}] [expr {-5 * $g_p}]]]]
}

# Hand solution of the linear tables: the pull-down and GND clamp sink g V,
# the pull-up and POWER clamp source g (VDDIO - V), the fixture (rail - V)/R
proc hand_solution {g_d g_u g_g g_p state vddio rail ohms} {
    set down [expr {$state eq "pull-down" ? $g_d : 0.0}]
    set up [expr {$state eq "pull-up" ? $g_u : 0.0}]
    return [expr {($rail / $ohms + ($up + $g_p) * $vddio) / ($down + $up + $g_g + $g_p + 1.0 / $ohms)}]
}

# Three columns that all differ, written as I-V table files and read back
set conductances {
    typ {0.04 0.02 0.001 0.002}
    min {0.03 0.015 0.0015 0.001}
    max {0.05 0.025 0.0005 0.003}
}
set iv_folder [file join $scratch iv dm110_slow0]
foreach table {pulldown pullup gnd_clamp power_clamp} {
    set columns [dict create]
    dict for {column values} $conductances {
        dict set columns $column [lindex [dict get [linear_tables {*}$values] $table] 1]
    }
    copadscan::iv::write_table [file join $iv_folder $table.tsv] "$table case" {-5.0 5.0} $columns
}

# DC solution of the I-V tables

test vt-1.1 {bisection on each column's tables finds the hand solution within 0.1 mV, with a fixture to each rail} -body {
    set wrong {}
    dict for {column values} $conductances {
        set tables [copadscan::vt::column_tables $iv_folder $column]
        foreach state {pull-down pull-up high-Z} {
            foreach rail {0.0 3.3} {
                set found [copadscan::vt::dc_solution $tables $state 3.3 $rail 50.0]
                set expected [hand_solution {*}$values $state 3.3 $rail 50.0]
                if {abs($found - $expected) > 1e-4} {
                    lappend wrong "$column $state $rail: $found, by hand $expected"
                }
            }
        }
    }
    set wrong
} -result {}

test vt-1.2 {the solutions lie off the table rows, and a wrong column would be found} -body {
    set typ [copadscan::vt::dc_solution [copadscan::vt::column_tables $iv_folder typ] pull-down 3.3 3.3 50.0]
    set max [copadscan::vt::dc_solution [copadscan::vt::column_tables $iv_folder max] pull-down 3.3 3.3 50.0]
    list [format %.4f $typ] [format %.4f $max] [expr {abs($typ - $max) > 0.05}]
} -result {1.1524 1.0327 1}

test vt-1.3 {a solution in the last interval of a three-row table, by hand} -body {
    # Pull-down 0.02 S to 1 V, then 0.005 S: I = 0.02 + 0.005 (V - 1) above
    # 1 V. With 100 Ohm to 3.3 V and no clamp current, 0.015 + 0.005 V =
    # 0.033 - 0.01 V, so V = 0.018 / 0.015 = 1.2 V, in the last interval.
    set tables [dict create \
        pulldown {{0.0 1.0 4.0} {0.0 0.02 0.035}} \
        gnd_clamp {{-5.0 5.0} {0.0 0.0}} power_clamp {{-5.0 5.0} {0.0 0.0}}]
    format %.4f [copadscan::vt::dc_solution $tables pull-down 3.3 3.3 100.0]
} -result 1.2000

test vt-1.4 {tables without a solution in range fail} -body {
    set tables [dict create gnd_clamp {{-5.0 5.0} {1.0 1.0}} power_clamp {{-5.0 5.0} {0.0 0.0}}]
    copadscan::vt::dc_solution $tables high-Z 3.3 0.0 50.0
} -returnCodes error -match glob -result {*the high-Z tables have no DC solution with 50.0 Ohm to 0.0 V*}

test vt-1.5 {a column that is NA gives no tables, and a missing clamp table fails} -body {
    set folder [file join $scratch iv na_case]
    copadscan::iv::write_table [file join $folder pulldown.tsv] case {-5.0 5.0} {typ {-0.1 0.1} min {NA NA}}
    copadscan::iv::write_table [file join $folder gnd_clamp.tsv] case {-5.0 5.0} {typ {0.0 0.0} min {NA NA}}
    list [dict size [copadscan::vt::column_tables $folder min]] \
        [catch {copadscan::vt::column_tables $folder typ} message] $message
} -match glob -result {0 1 {*the clamp tables are missing}}

# Fixtures and loads

test vt-2.1 {fixture resistance: 50 Ohm under 100 Ohm, two significant digits above} -body {
    lmap ohms {23.61 99.9 100 4786 5316} {copadscan::vt::fixture_ohms $ohms}
} -result {50.0 50.0 100.0 4800.0 5300.0}

test vt-2.2 {a strength that is no resistance fails} -body {
    copadscan::vt::fixture_ohms -
} -returnCodes error -match glob -result {*drive strength '-' is not a resistance}

test vt-2.3 {push-pull loads: the fixtures pull toward opposite rails, the ramp load away from the final state} -body {
    lmap edge {rising falling} {
        lmap load [copadscan::vt::loads I/O $edge 55.86 4786] {
            list [dict get $load name] [dict get $load farads] [dict get $load ohms] [dict get $load rail]
        }
    }
} -result {{{fixture 50e-12 50.0 VSSIO} {second 0 50.0 VDDIO} {ramp 0 50.0 VSSIO}} {{fixture 50e-12 4800.0 VDDIO} {second 0 4800.0 VSSIO} {ramp 0 4800.0 VDDIO}}}

test vt-2.4 {open-drain loads all go to VDDIO, with twice R_down on the second, and open-source ones to VSSIO} -body {
    list [lmap load [copadscan::vt::loads I/O_open_drain falling - 23.61] {list [dict get $load ohms] [dict get $load rail]}] \
        [lmap load [copadscan::vt::loads I/O_open_source rising 55.86 -] {list [dict get $load ohms] [dict get $load rail]}]
} -result {{{50.0 VDDIO} {100.0 VDDIO} {50.0 VDDIO}} {{50.0 VSSIO} {100.0 VSSIO} {50.0 VSSIO}}}

test vt-2.5 {edges follow the driver states: a non-inverting and an open-drain mode} -body {
    set push [copadscan::vt::edges {name a out_0 pull-down out_1 pull-up}]
    set drain [copadscan::vt::edges {name b out_0 pull-down out_1 high-Z}]
    set inverted [copadscan::vt::edges {name c out_0 pull-up out_1 pull-down}]
    list [dict get $push rising] [dict get $drain falling start_state] [dict get $drain falling final_state] \
        [dict get $inverted rising start_level] [dict get $inverted rising final_level]
} -result {{start_level 0 final_level 1 start_state pull-down final_state pull-up} high-Z pull-down 1 0}

test vt-2.6 {a mode whose two OUT levels give the same state fails} -body {
    copadscan::vt::edges {name d out_0 high-Z out_1 high-Z}
} -returnCodes error -match glob -result {*OUT = 0 and 1 both give high-Z}

test vt-2.7 {window: 256 ns for strong fixtures, 8 tau above 32 ns of tau} -body {
    lmap ohms {50.0 640.0 4800.0} {format %.4g [copadscan::vt::window $ohms]}
} -result {2.56e-07 2.56e-07 1.92e-06}

# Deck control

proc transient_lines {load weak} {
    dict set load volts 0.0
    copadscan::vt::Transient $load rising {start 0.0 final 1.8} vc_OUT 0.0 256e-9 $weak
}

test vt-3.1 {the fine step runs from the ramp to the 80% crossing and 8 tau of a 50 pF load, for at most 2000 steps} -body {
    set with [transient_lines {name fixture farads 50e-12 ohms 50.0 rail VSSIO} 0]
    set without [transient_lines {name second farads 0 ohms 50.0 rail VDDIO} 0]
    set tran [lsearch $with {tran *}]
    list [lrange $with [expr {$tran - 1}] [expr {$tran + 6}]] \
        [lsearch -inline $with {let vt_level = time*}] [lsearch -inline $without {let vt_level = time*}] \
        [llength [lsearch -all $with {stop when time = *}]]
} -result {{{stop when time > 3e-10} {tran 1e-11 1.02905e-06} {delete all} {set nostepsizelimit} {stop when time > 4.9e-09} resume {delete all} {unset nostepsizelimit}} {let vt_level = time[length(time) - 1] + 2e-08} {} 0}

test vt-3.5 {the windows run without a step limit and pause past each window, without breakpoints} -body {
    set lines [transient_lines {name second farads 0 ohms 50.0 rail VDDIO} 0]
    set limit [lsearch $lines {set nostepsizelimit}]
    set limit [lsearch -start [expr {$limit + 1}] $lines {set nostepsizelimit}]
    list [lrange $lines $limit [expr {$limit + 2}]] [lsearch -all -inline $lines {stop when time > *}] \
        [lsearch -inline $lines {echo "@@ second *}]
} -result {{{set nostepsizelimit} {stop when time > 2.6105e-07} resume} {{stop when time > 3e-10} {stop when time > 4.9e-09} {stop when time > 2.5e-08} {stop when time > 2.6105e-07} {stop when time > 5.1705e-07}} {echo "@@ second window=$&vt_window doublings=$&vt_doublings settled=$&vt_settled points=$&vt_points"}}

test vt-3.2 {the window doubles at most twice, to four times the first window, and the tail runs without a step limit} -body {
    set lines [transient_lines {name fixture farads 50e-12 ohms 50.0 rail VSSIO} 0]
    list [lsearch -inline $lines {tran *}] [lsearch -all -inline $lines {let vt_window = *}] \
        [expr {[lsearch $lines {set nostepsizelimit}] < [lsearch $lines {let vt_doublings = 0}]}]
} -result {{tran 1e-11 1.02905e-06} {{let vt_window = 2.56e-07} {let vt_window = 5.12e-07} {let vt_window = 1.024e-06}} 1}

test vt-3.3 {a weak mode runs one transient with TMAX a two-thousandth of the window, paused first past the window} -body {
    set lines [transient_lines {name fixture farads 50e-12 ohms 4800.0 rail VSSIO} 1]
    set tran [lsearch $lines {tran *}]
    list [lindex $lines $tran] [lindex $lines [expr {$tran - 1}]] [lsearch -inline $lines {set nostepsizelimit}] \
        [lsearch -all -inline $lines {stop when time > *}]
} -result {{tran 1.28e-10 1.02905e-06 0 1.28e-10} {stop when time > 2.6105e-07} {} {{stop when time > 2.6105e-07} {stop when time > 5.1705e-07}}}

test vt-3.4 {controls of the two driving states that differ in more than OUT fail} -body {
    set context [dict create input OUT high {OUT 1.8}]
    set controls {onhigh {OUT 1 DM 1} onlow {OUT 0 DM 0} disabled {OUT 0 DM 1}}
    copadscan::vt::session_deck $context {name dm out_0 pull-down out_1 pull-up} $controls rising {} {} 256e-9 0 0
} -returnCodes error -match glob -result {*the onlow and onhigh controls differ in DM, not only in OUT}

# Settle test

proc tail {last tenth final} {
    # A waveform that reaches tenth at 0.9 of the 100 ns window and last at its end
    return [list {0.0 50e-9 90e-9 100e-9} [list 0.0 $tenth $tenth $last]]
}

test vt-4.1 {settled at 1.9 mV from the .op value, not at 2.1 mV} -body {
    lassign [tail 1.0019 1.0019 1.0] times values
    set inside [copadscan::vt::settle $times $values 1.0 1.0 100e-9]
    lassign [tail 1.0021 1.0021 1.0] times values
    set outside [copadscan::vt::settle $times $values 1.0 1.0 100e-9]
    list [dict get $inside settled] [dict get $outside settled]
} -result {1 0}

test vt-4.2 {the last tenth may move just under 0.1% of the swing, not just over} -body {
    lassign [tail 1.0 0.99901 1.0] times values
    set inside [copadscan::vt::settle $times $values 1.0 1.0 100e-9]
    lassign [tail 1.0 0.99899 1.0] times values
    set outside [copadscan::vt::settle $times $values 1.0 1.0 100e-9]
    list [dict get $inside settled] [dict get $outside settled] [format %.5f [dict get $outside moved]]
} -result {1 0 0.00101}

test vt-4.3 {movement counts from the value at 0.9 of the window, interpolated between samples} -body {
    # From 0.9 V at 80 ns to 1.0 V at 100 ns: at 90 ns the value is 0.95 V.
    set test [copadscan::vt::settle {0.0 80e-9 100e-9} {0.0 0.9 1.0} 1.0 1.0 100e-9]
    format %.4f [dict get $test moved]
} -result 0.0500

# Session figures

set t0 [expr {$copadscan::vt::edge_start + $copadscan::vt::edge_ramp / 2.0}]

# A session folder with one fixture waveform that rises from 0 to the final
# value after time zero
proc session_folder {name final {rows ""}} {
    global scratch t0
    set folder [file join $scratch sessions $name]
    file mkdir $folder
    if {$rows eq ""} {
        set rows [list [list 0.0 0.0] [list [expr {$t0 - 1e-9}] 0.0] [list [expr {$t0 + 1e-9}] $final] \
            [list [expr {$t0 + 256e-9}] $final]]
    }
    set text ""
    foreach row $rows {
        append text " [join $row {  }] \n"
    }
    copadscan::write_file [file join $folder fixture.txt] $text
    return $folder
}

proc figures {folder found} {
    set tables [linear_tables 0.04 0.02 0.001 0.002]
    set results [dict create fixture_op {final 1.0 start 0.0} fixture $found]
    copadscan::vt::transient_figures $folder $results {12.5} \
        [list {name fixture farads 5e-11 ohms 50.0 rail VSSIO}] {start pull-down final pull-up} $tables 3.3
}

test vt-5.1 {a settled edge has no reason, and the table solutions are those of the states} -body {
    set folder [session_folder settled 1.0]
    set result [dict get [figures $folder {window 2.56e-7 doublings 0 settled 1 points 40}] fixture]
    list [dict get $result reasons] [format %.4f [dict get $result table_start]] [format %.4f [dict get $result table_final]] \
        [dict get $result seconds]
} -result [list {} [format %.4f [hand_solution 0.04 0.02 0.001 0.002 pull-down 3.3 0.0 50.0]] \
    [format %.4f [hand_solution 0.04 0.02 0.001 0.002 pull-up 3.3 0.0 50.0]] 12.5]

test vt-5.2 {an edge unsettled after the last doubling misses, naming its file} -body {
    set folder [session_folder unsettled 0.99]
    set result [dict get [figures $folder {window 1.024e-6 doublings 2 settled 0 points 40}] fixture]
    dict get $result reasons
} -match glob -result {{the fixture edge is not settled after 1024 ns and 2 doublings: 10.00 mV from its .op value*fixture.txt)}}

test vt-5.3 {an edge that never comes 80% of the way misses, naming its file} -body {
    set folder [session_folder never 0.5]
    set result [dict get [figures $folder {window 0 doublings 0 settled 0 points 40}] fixture]
    dict get $result reasons
} -match glob -result {{the fixture edge never came 80% of the way to its .op value in 256 ns (*never/fixture.txt)}}

test vt-5.4 {a missing waveform file fails naming it} -body {
    set folder [file join $scratch sessions none]
    file mkdir $folder
    figures $folder {window 2.56e-7 doublings 0 settled 1 points 40}
} -returnCodes error -match glob -result {*none/fixture.txt: no such file}

test vt-5.5 {a truncated waveform fails naming its file} -body {
    set folder [session_folder truncated 1.0 [list {0.0 0.0} [list [expr {$t0 + 1e-9}]]]]
    figures $folder {window 2.56e-7 doublings 0 settled 1 points 40}
} -returnCodes error -match glob -result {*truncated/fixture.txt:2: 1 fields, expected time and voltage}

test vt-5.6 {a waveform cut before time zero fails naming its file} -body {
    set folder [session_folder short 1.0 {{0.0 0.0} {1e-9 0.0}}]
    figures $folder {window 2.56e-7 doublings 0 settled 1 points 40}
} -returnCodes error -match glob -result {*short/fixture.txt: 0 samples after time zero*}

test vt-5.7 {a garbled number and a NaN fail naming the file and line} -body {
    set garbled [session_folder garbled 1.0 [list {0.0 0.0} [list [expr {$t0 + 1e-9}] 1.0e-0x]]]
    set nan [session_folder nan 1.0 [list {0.0 0.0} [list [expr {$t0 + 1e-9}] nan]]]
    list [catch {figures $garbled {window 2.56e-7 doublings 0 settled 1 points 40}} first] $first \
        [catch {figures $nan {window 2.56e-7 doublings 0 settled 1 points 40}} second] $second
} -match glob -result {1 {*garbled/fixture.txt:2: '1.0e-0x' is not a number} 1 {*nan/fixture.txt:2: 'nan' is not a number}}

test vt-5.8 {a session that printed no line for a load, or a line without a field, fails} -body {
    set folder [session_folder fields 1.0]
    set tables [linear_tables 0.04 0.02 0.001 0.002]
    set load [list {name fixture farads 5e-11 ohms 50.0 rail VSSIO}]
    list [catch {copadscan::vt::transient_figures $folder {fixture_op {final 1.0 start 0.0}} {1.0} $load \
            {start pull-down final pull-up} $tables 3.3} first] $first \
        [catch {copadscan::vt::transient_figures $folder {fixture_op {final 1.0} fixture {reached 1}} {1.0} $load \
            {start pull-down final pull-up} $tables 3.3} second] $second
} -match glob -result {1 {*printed no fixture line} 1 {*the fixture_op line has no start}}

test vt-5.9 {waveform rows before time zero are dropped and time zero is interpolated} -body {
    set folder [session_folder zero 1.0 [list {0.0 0.2} [list [expr {$t0 - 1e-9}] 0.2] [list [expr {$t0 + 1e-9}] 0.4]]]
    set wave [copadscan::vt::read_waveform [file join $folder fixture.txt] $t0]
    list [lmap t [dict get $wave times] {format %.3g $t}] [lmap v [dict get $wave values] {format %.4f $v}]
} -result {{0 1e-09} {0.3000 0.4000}}

test vt-5.10 {analysis time per transient from the counted-up rusage lines, and a missing line fails} -body {
    set log "Total analysis time (seconds) = 10.5\nx\nTotal analysis time (seconds) = 30.25\n"
    list [copadscan::vt::analysis_seconds $log 2 log] [catch {copadscan::vt::analysis_seconds $log 3 log} message] $message
} -result {{10.5 19.75} 1 {log: 2 analysis times, expected 3}}

# [Ramp]

test vt-6.1 {[Ramp] of a rising and a falling waveform, by hand} -body {
    # Rising 0 to 3 V: 20% (0.6 V) at 1.2 ns on the 0.5 V/ns slope, 80% (2.4 V)
    # at 4.8 ns, so dV = 1.8 V over 3.6 ns. Falling 3 to 1 V in 4 ns, linear:
    # 2.6 V at 0.8 ns, 1.4 V at 3.2 ns, dV = 1.2 V over 2.4 ns.
    set rising [copadscan::vt::ramp {0.0 6e-9 10e-9} {0.0 3.0 3.0}]
    set falling [copadscan::vt::ramp {0.0 4e-9 8e-9} {3.0 1.0 1.0}]
    list [format %.4f [dict get $rising dv]] [format %.4g [dict get $rising dt]] \
        [format %.4f [dict get $falling dv]] [format %.4g [dict get $falling dt]]
} -result {1.8000 3.6e-09 1.2000 2.4e-09}

test vt-6.2 {a waveform without swing has no [Ramp]} -body {
    copadscan::vt::ramp {0.0 1e-9} {1.0 1.0}
} -returnCodes error -match glob -result {*no swing has no ramp}

# Reduction

test vt-7.1 {three columns that differ, each within 0.2% of its swing between rows and in the last interval} -body {
    # typ: exponential edge sampled every 0.1 ns; min: a slower one on its own
    # samples; max: a shorter window, held at its last value
    set columns [dict create]
    foreach {name tau span step} {typ 1e-9 20e-9 1e-10 min 2e-9 20e-9 1.3e-10 max 0.5e-9 8e-9 0.7e-10} {
        set times {}
        set values {}
        for {set t 0.0} {$t <= $span} {set t [expr {$t + $step}]} {
            lappend times $t
            lappend values [expr {3.3 * (1 - exp(-$t / $tau))}]
        }
        dict set columns $name [list $times $values]
    }
    set reduced [copadscan::vt::reduce $columns]
    set worst 0.0
    dict for {name column} $columns {
        lassign $column times values
        set swing [expr {abs([lindex $values end] - [lindex $values 0])}]
        foreach t [concat $times [expr {[lindex $times end] + 3e-9}]] v [concat $values [lindex $values end]] {
            if {$t > [lindex [dict get $reduced times] end]} {
                continue
            }
            set table [copadscan::vt::value_at [dict get $reduced times] [dict get $reduced columns $name] $t]
            set worst [expr {max($worst, abs($table - $v) / $swing)}]
        }
    }
    set rows [llength [dict get $reduced times]]
    list [expr {$worst <= 0.002}] [expr {$rows > 10 && $rows < 200}] \
        [format %.4f [lindex [dict get $reduced columns max] end]] [format %.4g [lindex [dict get $reduced times] end]]
} -result [list 1 1 [format %.4f [expr {3.3 * (1 - exp(-8e-9 / 0.5e-9))}]] 2e-08]

test vt-7.2 {a column past its own window is held at its settled value between rows} -body {
    set columns [dict create typ {{0.0 1e-9 10e-9} {0.0 1.0 1.0}} max {{0.0 1e-9 2e-9} {0.0 2.0 2.0}}]
    set reduced [copadscan::vt::reduce $columns]
    list [dict get $reduced times] [dict get $reduced columns max]
} -result {{0.0 1e-9 10e-9} {0.0 2.0 2.0}}

test vt-7.3 {a waveform that needs more rows stops at the 1000-row limit} -body {
    set times {}
    set values {}
    for {set k 0} {$k < 3001} {incr k} {
        lappend times [expr {$k * 1e-11}]
        lappend values [expr {$k % 2 ? 1.0 : 0.0}]
    }
    lappend times 1e-7
    lappend values 1.0
    set reduced [copadscan::vt::reduce [dict create typ [list $times $values]]]
    list [llength [dict get $reduced times]] [expr {[dict get $reduced score] > 1}]
} -result {1000 1}

test vt-7.4 {the worst row between two rows is found for either column order} -body {
    set a {{0.0 1e-9 2e-9} {0.0 0.9 1.0}}
    set b {{0.0 1.5e-9 2e-9} {0.0 0.2 1.0}}
    list [dict get [copadscan::vt::reduce [dict create typ $a min $b]] times] \
        [dict get [copadscan::vt::reduce [dict create typ $b min $a]] times]
} -result {{0.0 1e-9 1.5e-9 2e-9} {0.0 1e-9 1.5e-9 2e-9}}

# End points and the leave-out rule

test vt-8.1 {the worst end point is picked from unequal errors in both orders} -body {
    set small {error 0.0099 note small}
    set large {error 0.0101 note large}
    list [dict get [copadscan::vt::worst [list $small $large]] note] [dict get [copadscan::vt::worst [list $large $small]] note]
} -result {large large}

test vt-8.2 {no table to measure fails} -body {
    copadscan::vt::worst {}
} -returnCodes error -match glob -result {*no waveform table to measure}

# A rising fixture transient whose table rows lie off the DC solutions by
# the given millivolts at the start and the end
proc offset_mode {first_mv last_mv} {
    set g {0.04 0.02 0.001 0.002}
    set start [expr {[hand_solution {*}$g pull-down 3.3 0.0 50.0] + $first_mv / 1000.0}]
    set final [expr {[hand_solution {*}$g pull-up 3.3 0.0 50.0] + $last_mv / 1000.0}]
    set key {typ rising fixture}
    set rows [dict create $key {corner tt ohms 50.0 farads 5e-11 rail VSSIO reasons -}]
    set waves [dict create $key [dict create times {0.0 1e-9 2e-9} values [list $start $final $final]]]
    copadscan::vt::mode_tables {name m out_0 pull-down out_1 pull-up} {typ} {} $rows $waves \
        [dict create typ [linear_tables {*}$g]] {typ 3.3} 10
}

test vt-8.3 {an end point 9.9 mV off passes and one 10.1 mV off misses} -body {
    set inside [offset_mode 9.9 -9.9]
    set first [offset_mode 10.1 0.0]
    set last [offset_mode 0.0 -10.1]
    list [dict get $inside column_reasons] [llength [dict get $first column_reasons typ]] \
        [lindex [dict get $first column_reasons typ] 0] [llength [dict get $last column_reasons typ]]
} -match glob -result {{} 1 {rising fixture first row * is 10.10 mV from the I-V tables' DC solution * (limit 10 mV)} 1}

test vt-8.4 {a mode without a min column is written without it; one whose typ misses is left out} -body {
    set without_min [copadscan::vt::decision {typ min max} {min} {}]
    set typ_misses [copadscan::vt::decision {typ min max} {} {typ {{rising fixture unsettled}}}]
    set both [copadscan::vt::decision {typ min max} {min} {max {{falling ramp first row off}}}]
    list [dict get $without_min left_out] [dict get $without_min status] [dict get $typ_misses left_out] \
        [dict get $both left_out]
} -result {min {written without min: its I-V column is NA} all min,max}

test vt-8.5 {a V-t reason for a column the I-V step left out adds nothing} -body {
    dict get [copadscan::vt::decision {typ min max} {min} {min {{unsettled}}}] status
} -result {written without min: its I-V column is NA}

test vt-8.6 {a column without a transient at its corner misses} -body {
    set rows [dict create {typ rising fixture} {corner tt ohms 50.0 farads 5e-11 rail VSSIO reasons -}]
    set waves [dict create {typ rising fixture} {times {0.0 1e-9} values {0.0 1.0}}]
    set tables [linear_tables 0.04 0.02 0.001 0.002]
    set result [copadscan::vt::mode_tables {name m out_0 pull-down out_1 pull-up} {typ max} {} $rows $waves \
        [dict create typ $tables max $tables] {typ 3.3 max 3.3} 1000]
    dict get $result column_reasons max
} -result {{no V-t transients at this column; run the V-t step at its corner}}

test vt-8.7 {the I-V step's statuses decide the modes run and their NA columns} -body {
    set statuses [dict create a {mode a left_out all} b {mode b left_out min} c {mode c left_out -}]
    set modes [list {name a} {name b} {name c}]
    set chosen [copadscan::vt::runnable $modes $statuses {typ min max}]
    list [dict get $chosen skipped] [lmap run [dict get $chosen runs] {list [dict get $run mode name] [dict get $run na]}] \
        [catch {copadscan::vt::runnable [list {name z}] $statuses {typ}} message] $message
} -match glob -result {a {{b min} {c {}}} 1 {*the I-V step has no status for mode z*}}

# Table files

test vt-9.1 {a waveform table is written and read back with its fixture} -body {
    set path [file join $scratch tables rising.fixture.tsv]
    copadscan::vt::write_waveform $path case {ohms 50.0 farads 5e-11 volts {typ 0 min 0 max 0}} \
        {0.0 1e-9} {typ {0.0 1.5} min {NA NA} max {0.1 2.0}}
    set read [copadscan::vt::read_waveform_table $path]
    list [dict get $read fixture] [dict get $read times] [dict get $read columns]
} -result {{ohms 50.0 farads 5e-11 volts {typ 0 min 0 max 0}} {0.0 1e-9} {typ {0.0 1.5} min {NA NA} max {0.1 2.0}}}

test vt-9.2 {a table without its fixture, or with a garbled row, fails} -body {
    set path [makeFile "# title\ntime\ttyp\n0\t1.0\n1e-9\t2.0\n" nofixture.tsv $scratch]
    set garbled [makeFile "# R_fixture 50\n# C_fixture 0\n# V_fixture typ 0\ntime\ttyp\n0\t1.0\n1e-9\t2.x\n" garbled.tsv $scratch]
    list [catch {copadscan::vt::read_waveform_table $path} first] $first \
        [catch {copadscan::vt::read_waveform_table $garbled} second] $second
} -match glob -result {1 {*nofixture.tsv: no R_fixture line} 1 {*garbled.tsv:6:*}}

# Pad capacitance by a second simulation

test vt-10.1 {the AC lines give a 1.00 pF pad capacitor within 0.1%} -body {
    set folder [file join $scratch comp]
    file mkdir $folder
    set deck "* C_comp case\nVpad PAD fixture 0\nCpad PAD 0 1.00p\nRpad PAD 0 1Meg\n[join [copadscan::vt::fixture_lines] \n]\n.control\n[join [copadscan::vt::comp_lines 3.3] \n]\n.endc\n.end\n"
    copadscan::write_file [file join $folder deck.sp] $deck
    set log [exec ngspice -b [file join $folder deck.sp] 2>@1]
    set found [lindex [lsearch -inline -index 0 [copadscan::spice::tagged $log case] c_comp] 1 1]
    expr {abs($found - 1e-12) / 1e-12 < 0.001}
} -result 1

# Stopped transients in the log check

test vt-11.1 {a transient paused by a stop condition passes the log check; an interruption without one fails} -body {
    set paused "1 : condition met: stop  when v(fixture) > 1.2\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    set bare "doAnalyses: pause requested\n\ntran simulation interrupted\n"
    set retried "12: condition met: stop  when time > 4.9e-09\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
    set aborted "doAnalyses: Timestep too small\n\ntran simulation(s) aborted\n"
    list [copadscan::spice::check_log $paused {} log] [llength [copadscan::spice::check_log $bare {} log]] \
        [copadscan::spice::check_log $retried {} log] [llength [copadscan::spice::check_log $aborted {} log]]
} -result {{} 1 {} 2}

test vt-11.2 {stepping failures that ngspice's transient op solves before a transient pass the log check; one it does not solve, or one of an op command, fails} -body {
    set solved "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n\nInitial Transient Solution\n"
    set op "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n\nNo. of Data Rows : 1\n"
    set unsolved "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nError: Transient op failed\n"
    list [copadscan::spice::check_log $solved {} log] [llength [copadscan::spice::check_log $unsolved {} log]] \
        [llength [copadscan::spice::check_log $op {} log]]
} -result {{} 4 3}

# End-point figure from the written files, as the vt bench reads them

# A build folder with one push-pull mode: the linear I-V tables above and a
# rising and a falling fixture table whose rows are given
proc endpoint_build {name rising falling} {
    global scratch iv_folder
    set build [file join $scratch $name]
    file delete -force $build
    copadscan::write_file [file join $build modes.tsv] \
        "DM\tmodel_type\tpolarity\tenable\tenable_pin\treleased\tout_1\tout_0\ttt.r_up_ohm\ttt.r_down_ohm\n1\tI/O\tNon-Inverting\tActive-Low\tOE_N\t1\tpull-up\tpull-down\t55.86\t23.61\n"
    file mkdir [file join $build iv]
    file copy $iv_folder [file join $build iv dm1]
    copadscan::write_table [file join $build vt modes.tsv] {mode model_type na left_out status} \
        [list {mode dm1 model_type I/O na - left_out - status written}]
    foreach edge {rising falling} rows [list $rising $falling] rail {0 3.3} {
        copadscan::vt::write_waveform [file join $build vt dm1 $edge.fixture.tsv] case \
            [dict create ohms 50.0 farads 5e-11 volts [dict create typ $rail min $rail max $rail]] \
            {0.0 1e-9} [dict create typ $rows min {NA NA} max $rows]
    }
    return $build
}

set g {0.04 0.02 0.001 0.002}
set rise_start [hand_solution {*}$g pull-down 3.3 0.0 50.0]
set rise_end [hand_solution {*}$g pull-up 3.3 0.0 50.0]
set fall_start [hand_solution {*}$g pull-up 3.3 3.3 50.0]
set fall_end [hand_solution {*}$g pull-down 3.3 3.3 50.0]

test vt-12.1 {the figure is the worst end row over the tables, against a hand calculation} -body {
    # The falling table's last row is 25 mV high, the rising one's first 7 mV.
    set build [endpoint_build figure [list [expr {$rise_start + 0.007}] $rise_end] \
        [list $fall_start [expr {$fall_end + 0.025}]]]
    set measured [copadscan::vt::endpoint_figure $build typ 3.3]
    set worst [copadscan::vt::worst [dict get $measured entries]]
    list [format %.3f [expr {1000 * [dict get $worst error]}]] [string match {dm1 falling fixture load, column typ, last row*} [dict get $worst note]] \
        [llength [dict get $measured entries]] [dict get $measured skipped]
} -result {25.000 1 4 {}}

test vt-12.2 {rising and falling tables swapped miss by about the swing} -body {
    set build [endpoint_build swapped [list $fall_start $fall_end] [list $rise_start $rise_end]]
    set worst [copadscan::vt::worst [dict get [copadscan::vt::endpoint_figure $build typ 3.3] entries]]
    expr {abs([dict get $worst error] - max(abs($fall_start - $rise_start), abs($fall_end - $rise_end))) < 1e-4}
} -result 1

test vt-12.3 {an NA column is skipped, and a build with no table of the column fails} -body {
    set build [endpoint_build na {NA NA} [list $fall_start $fall_end]]
    set measured [copadscan::vt::endpoint_figure $build typ 3.3]
    list [dict get $measured skipped] [llength [dict get $measured entries]] \
        [catch {copadscan::vt::endpoint_figure [endpoint_build empty {NA NA} {NA NA}] typ 3.3} message] $message
} -match glob -result {{{dm1 rising fixture}} 2 1 {*no written waveform table has column typ (2 tables read)}}

cleanupTests
