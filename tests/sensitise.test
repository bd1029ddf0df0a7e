package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases sensitise]
set build [makeDirectory sensitise_build]
copadscan::spice::configure -build $build -jobs 2

# Context of a case cell on one 3.3 V rail, built by hand
proc case_context {cell inputs cone combinational} {
    set ports {}
    foreach pin $inputs {
        lappend ports [dict create port $pin direction I]
    }
    lappend ports [dict create port PAD direction B] [dict create port VDD direction B] \
        [dict create port VSS direction B]
    set high [dict create]
    foreach pin $inputs {
        dict set high $pin 3.3
    }
    return [dict create \
        spec [dict create tie {} observe {}] cell $cell corner case \
        temperature 25 rails {VDD 3.3 VSS 0} vddio 3.3 vcchib 1.8 models {} \
        netlist [file join $::cases $cell.sp] ports $ports inputs $inputs high $high \
        cone $cone drive $inputs start [copadscan::sensitise::start_vector $inputs {}] \
        arcs [dict create all $combinational combinational $combinational] \
        pad PAD input OUT receiver PAD]
}

proc run_session {context kind control} {
    set job [copadscan::spice::job [copadscan::sensitise::deck $context $kind [dict get $control text]] \
        -tags [dict get $control tags]]
    set folder [lindex [copadscan::spice::run [list $job]] 0]
    set results [dict create]
    foreach entry [copadscan::spice::results $folder] {
        dict set results {*}$entry
    }
    return $results
}

# Pad state at the threshold

test sensitise-1.1 {just past the threshold on each side, both signs} -body {
    lmap current {10.01e-6 9.99e-6 -9.99e-6 -10.01e-6 0.0} {copadscan::sensitise::state $current}
} -result {pull-up high-Z high-Z pull-down high-Z}

test sensitise-1.2 {a garbled current fails} -body {
    copadscan::sensitise::state 1.2.3e-3
} -returnCodes error -match glob -result {pad current is not a number*}

test sensitise-1.3 {a missing current fails} -body {
    copadscan::sensitise::state ""
} -returnCodes error -match glob -result {pad current is not a number*}

test sensitise-1.4 {strength is VDDIO/2 over the current, for either sign} -body {
    list [copadscan::sensitise::strength 330e-6 3.3] [copadscan::sensitise::strength -330e-6 3.3] \
        [copadscan::sensitise::strength 1e-9 3.3]
} -result {5000.0 5000.0 -}

# Threshold margin

test sensitise-2.1 {weakest drive just above three thresholds passes} -body {
    dict get [copadscan::sensitise::margin_check {30.1e-6 -1e-3 1e-9}] weakest
} -result 3.01e-5

test sensitise-2.2 {weakest drive just under three thresholds fails} -body {
    copadscan::sensitise::margin_check {29.9e-6 1e-3}
} -returnCodes error -match glob -result {weakest drive 2.99e-05 A is within a factor of 3*}

test sensitise-2.3 {a pull-down just under three thresholds fails too} -body {
    copadscan::sensitise::margin_check {-29.9e-6 1e-3}
} -returnCodes error -match glob -result {weakest drive*}

test sensitise-2.4 {released current just under a third of the threshold passes} -body {
    dict get [copadscan::sensitise::margin_check {3.33e-6 -1e-3}] leakiest
} -result 3.33e-6

test sensitise-2.5 {released current just over a third of the threshold fails, both signs} -body {
    list [catch {copadscan::sensitise::margin_check {3.34e-6 1e-3}}] \
        [catch {copadscan::sensitise::margin_check {-3.34e-6 1e-3}}]
} -result {1 1}

test sensitise-2.6 {weakest and leakiest, unequal values in both orders} -body {
    set forward [copadscan::sensitise::margin_check {1e-3 5e-5 1e-9 2e-6}]
    set backward [copadscan::sensitise::margin_check {2e-6 1e-9 5e-5 1e-3}]
    list [dict get $forward weakest] [dict get $forward leakiest] \
        [dict get $backward weakest] [dict get $backward leakiest]
} -result {5e-5 2e-6 5e-5 2e-6}

test sensitise-2.7 {no currents at all fails} -body {
    copadscan::sensitise::margin_check {}
} -returnCodes error -match glob -result {no pad currents*}

# Input state

test sensitise-3.1 {input active just inside 10% and 90% of VCCHIB} -body {
    list [copadscan::sensitise::input_state 0.179 1.621 1.8] \
        [copadscan::sensitise::input_state 0.181 1.621 1.8] \
        [copadscan::sensitise::input_state 0.179 1.619 1.8]
} -result {active off off}

test sensitise-3.2 {a garbled input level fails} -body {
    copadscan::sensitise::input_state x 1.7 1.8
} -returnCodes error -match glob -result {input level is not a number*}

# Start levels by name

test sensitise-4.1 {holds start inactive, enables active, others low} -body {
    lmap pin {HLD_H_N HLD_OVR ENABLE_H OE_N INP_DIS DM[2] SLOW ENABLE_INP_H} {
        copadscan::sensitise::start_level $pin
    }
} -result {1 0 1 0 0 0 0 1}

test sensitise-4.2 {a start level for a pin that is not an input fails} -body {
    copadscan::sensitise::start_vector {OUT OE_N} {NOPIN 0}
} -returnCodes error -match glob -result {start level given for NOPIN*}

test sensitise-4.3 {a start level that is not 0 or 1 fails} -body {
    copadscan::sensitise::start_vector {OUT OE_N} {OUT 2}
} -returnCodes error -match glob -result {start level of OUT is '2'*}

# IBIS enable

test sensitise-5.1 {the one core enable that is not a hold, in either order} -body {
    set classes [dict create \
        ENABLE_H {hold 1 enable 1} OE_N {hold 0 enable 1} HLD_H_N {hold 1 enable 0} SLOW {hold 0 enable 0}]
    set domains {ENABLE_H hv OE_N core HLD_H_N hv SLOW core}
    set reversed [dict create]
    foreach pin [lreverse [dict keys $classes]] {
        dict set reversed $pin [dict get $classes $pin]
    }
    list [copadscan::sensitise::ibis_enable $classes $domains] [copadscan::sensitise::ibis_enable $reversed $domains]
} -result {OE_N OE_N}

test sensitise-5.2 {no core enable fails} -body {
    copadscan::sensitise::ibis_enable {ENABLE_H {hold 0 enable 1}} {ENABLE_H hv}
} -returnCodes error -match glob -result {expected one core-domain enable that is not a hold, found 0*}

test sensitise-5.3 {two core enables fail} -body {
    copadscan::sensitise::ibis_enable {OE_N {hold 0 enable 1} OE2_N {hold 0 enable 1}} {OE_N core OE2_N core}
} -returnCodes error -match glob -result {*found 2: OE_N OE2_N}

test sensitise-5.4 {a core enable that also holds is not the IBIS enable} -body {
    copadscan::sensitise::ibis_enable {OE_N {hold 1 enable 1}} {OE_N core}
} -returnCodes error -match glob -result {*found 0*}

# Merging

proc row {pins args} {
    set corners {}
    foreach {state strength} $args {
        lappend corners [dict create state $state input active least $strength greatest $strength]
    }
    return [dict create pins $pins corners $corners members [list $pins]]
}

test sensitise-6.1 {two vectors within 1% that differ in one pin merge} -body {
    set merged [copadscan::sensitise::merge [list [row {1 0 0} pull-up 5000 pull-up 6000] \
        [row {1 0 1} pull-up 5040 pull-up 6010]]]
    list [llength $merged] [dict get [lindex $merged 0] pins]
} -result {1 {1 0 x}}

test sensitise-6.2 {vectors 1.5% apart at one corner stay apart, in either order} -body {
    set a [row {1 0 0} pull-up 5000 pull-up 6000]
    set b [row {1 0 1} pull-up 5000 pull-up 6090]
    list [llength [copadscan::sensitise::merge [list $a $b]]] [llength [copadscan::sensitise::merge [list $b $a]]]
} -result {2 2}

test sensitise-6.3 {vectors that differ in two pins do not merge} -body {
    llength [copadscan::sensitise::merge [list [row {1 0 0} pull-up 5000] [row {1 1 1} pull-up 5000]]]
} -result 2

test sensitise-6.4 {different pad states do not merge} -body {
    llength [copadscan::sensitise::merge [list [row {1 0 0} pull-up 5000] [row {1 0 1} pull-down 5000]]]
} -result 2

test sensitise-6.5 {a chain of merges cannot drift past 1%} -body {
    set merged [copadscan::sensitise::merge [list [row {0 0} pull-up 1000] [row {0 1} pull-up 1009] \
        [row {1 0} pull-up 1015] [row {1 1} pull-up 1015]]]
    lsort [lmap entry $merged {dict get $entry pins}]
} -result {{0 x} {1 x}}

test sensitise-6.6 {four equivalent vectors merge into one row} -body {
    set merged [copadscan::sensitise::merge [list [row {0 0} high-Z -] [row {0 1} high-Z -] \
        [row {1 0} high-Z -] [row {1 1} high-Z -]]]
    lmap entry $merged {dict get $entry pins}
} -result {{x x}}

# Modes and polarity

test sensitise-7.1 {model types and senses} -body {
    list [copadscan::sensitise::model_type pull-up pull-down active] \
        [copadscan::sensitise::model_type pull-up pull-down off] \
        [copadscan::sensitise::model_type high-Z pull-down active] \
        [copadscan::sensitise::model_type pull-up high-Z active] \
        [copadscan::sensitise::data_polarity pull-up pull-down] \
        [copadscan::sensitise::data_polarity pull-down pull-up] \
        [copadscan::sensitise::data_polarity high-Z pull-down] \
        [copadscan::sensitise::enable_polarity 0] [copadscan::sensitise::enable_polarity 1]
} -result {I/O 3-state I/O_open_drain I/O_open_source Non-Inverting Inverting Non-Inverting Active-Low Active-High}

test sensitise-7.2 {a pad that does not move has no model type} -body {
    copadscan::sensitise::model_type high-Z high-Z active
} -returnCodes error -match glob -result {no IBIS model type*}

test sensitise-7.3 {polarity mismatches count the enable pin, its sense and each mode} -body {
    set reference {enable OE_N enable_polarity Active-Low polarity Non-Inverting}
    set good {setting {DM 6} enable_polarity Active-Low polarity Non-Inverting}
    set bad {setting {DM 7} enable_polarity Active-High polarity Inverting}
    list [dict get [copadscan::sensitise::polarity_mismatches $reference OE_N [list $good]] count] \
        [dict get [copadscan::sensitise::polarity_mismatches $reference OE_N [list $good $bad]] count] \
        [dict get [copadscan::sensitise::polarity_mismatches $reference ENABLE_H [list $bad $good]] count]
} -result {0 2 3}

test sensitise-7.4 {mode mismatches count each side of the difference} -body {
    set arcs {{OE_N 0 DM 6 SLOW 0} {OE_N 0 DM 7 SLOW 0} {OE_N 0 DM 6 SLOW 1}}
    set modes [list {setting {DM 6 SLOW 0}} {setting {DM 7 SLOW 0}} {setting {DM 2 SLOW 0}}]
    set result [copadscan::sensitise::mode_mismatches $arcs OE_N $modes {}]
    list [dict get $result count] [dict get $result notes]
} -result {2 {{DM=2 SLOW=0 drives, but no arc names it} {DM=6 SLOW=1 is named by an arc, but does not drive}}}

test sensitise-7.5 {the kit Liberty at tt names OE_N active low and OUT non-inverting} -body {
    set lib [copadscan::liberty::read [copadscan::liberty::path sky130_fd_io__top_gpiov2 tt_tt_025C_1v80_3v30]]
    copadscan::sensitise::liberty_reference $lib sky130_fd_io__top_gpiov2 PAD OUT
} -result {enable OE_N enable_polarity Active-Low polarity Non-Inverting}

test sensitise-7.6 {all settings, the first pin changing slowest} -body {
    lmap setting [copadscan::sensitise::settings {A B}] {dict values $setting}
} -result {{0 0} {0 1} {1 0} {1 1}}

# Simulation: holds found by transient, and a hand-checked strength

test sensitise-8.1 {the write, flip and change transient finds the hold and the enable} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} \
        {{OE_N 0 SLOW 0} {OE_N 0 SLOW 1}}]
    set states [copadscan::sensitise::hold_states $context]
    set results [run_session $context tran [copadscan::sensitise::hold_control $context $states]]
    set classes [copadscan::sensitise::hold_classes $states $results]
    list [dict get $states flips] \
        [lmap pin {OE_N HLD_H_N} {list $pin [dict get $classes $pin a] [dict get $classes $pin b] \
            [dict get $classes $pin hold] [dict get $classes $pin enable]}]
} -result {{OE_N HLD_H_N} {{OE_N high-Z high-Z 0 1} {HLD_H_N pull-up pull-down 1 0}}}

test sensitise-8.2 {.op under hold cannot see what was written} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} \
        {{OE_N 0 SLOW 0} {OE_N 0 SLOW 1}}]
    set plan [dict create vectors [list \
        [dict create tag w1 kind drive setting {OUT 1 HLD_H_N 0} pad half] \
        [dict create tag w0 kind drive setting {OUT 0 HLD_H_N 0} pad half]]]
    set results [run_session $context op [copadscan::sensitise::vector_control $context $plan]]
    expr {[copadscan::sensitise::state [dict get $results w1 ipad]] eq
          [copadscan::sensitise::state [dict get $results w0 ipad]]}
} -result 1

test sensitise-8.3 {a plain 5 kOhm pull gives 5 kOhm within 1%} -body {
    set context [case_context pull5k {OUT} {OUT} {}]
    set plan [dict create vectors [list [dict create tag up kind drive setting {OUT 1} pad half]]]
    set results [run_session $context op [copadscan::sensitise::vector_control $context $plan]]
    set current [dict get $results up ipad]
    set strength [copadscan::sensitise::strength $current 3.3]
    list [copadscan::sensitise::state $current] [expr {abs($strength / 5000.0 - 1.0) < 0.01}]
} -result {pull-up 1}


# Drive modes from per-corner rows

proc drive_row {setting current} {
    return [dict create tag t kind drive setting $setting pin {} current $current \
        state [copadscan::sensitise::state $current] \
        strength [copadscan::sensitise::strength $current 3.3] input active]
}

proc corner_result {currents} {
    set rows {}
    foreach {out oe dm current} $currents {
        lappend rows [drive_row [dict create OUT $out OE_N $oe DM $dm] $current]
    }
    return [dict create rows $rows]
}

set mode_plan [dict create modes DM enable OE_N on 0]
set mode_context [dict create input OUT]

test sensitise-10.1 {a push-pull, an open-drain and a dead setting} -body {
    set result [corner_result {
        1 0 6 30e-3   0 0 6 -60e-3   1 1 6 1e-9   0 1 6 -1e-9
        1 0 4 2e-9    0 0 4 -60e-3   1 1 4 1e-9   0 1 4 -1e-9
        1 0 0 1e-9    0 0 0 -1e-9    1 1 0 1e-9   0 1 0 -1e-9}]
    set modes [copadscan::sensitise::corner_modes $mode_context $mode_plan $result]
    set found [copadscan::sensitise::drive_modes $mode_context $mode_plan [list $modes]]
    lmap mode [dict get $found modes] {
        list [dict get $mode setting] [dict get $mode model_type] [dict get $mode polarity] \
            [dict get $mode released] [lmap value [dict get $mode r_up] {format %.1f $value}] \
            [lmap value [dict get $mode r_down] {format %.1f $value}]
    }
} -result {{{DM 6} I/O Non-Inverting 1 55.0 27.5} {{DM 4} I/O_open_drain Non-Inverting 1 {} 27.5}}

test sensitise-10.2 {a mode that drives at one corner only is unsteady} -body {
    set first [corner_result {1 0 6 30e-3   0 0 6 -60e-3   1 1 6 1e-9   0 1 6 -1e-9}]
    set second [corner_result {1 0 6 1e-9   0 0 6 -1e-9   1 1 6 1e-9   0 1 6 -1e-9}]
    set found [copadscan::sensitise::drive_modes $mode_context $mode_plan [list \
        [copadscan::sensitise::corner_modes $mode_context $mode_plan $first] \
        [copadscan::sensitise::corner_modes $mode_context $mode_plan $second]]]
    list [llength [dict get $found modes]] [dict get $found unsteady]
} -result {0 6}

test sensitise-10.3 {a flip that moves the strength by more than 1% is listed, in either direction} -body {
    set base [drive_row {OUT 1 OE_N 0 DM 6} 30e-3]
    set notes {}
    foreach current {30.2e-3 30.4e-3 29.6e-3 1e-9} {
        set flip [dict create tag f kind flip pin HLD_OVR setting {OUT 1 OE_N 0 DM 6 HLD_OVR 1} \
            current $current state [copadscan::sensitise::state $current] \
            strength [copadscan::sensitise::strength $current 3.3] input active]
        lappend notes [llength [copadscan::sensitise::flip_changes {} [dict create rows [list $base $flip]]]]
    }
    set notes
} -result {0 1 1 1}


test sensitise-8.4 {the third written state differs most from the first, whatever the order} -body {
    set result {}
    foreach order {{B C} {C B}} {
        set settings [list {OE_N 0 DM 2 SLOW 0}]
        foreach name $order {
            lappend settings [dict get {B {OE_N 0 DM 7 SLOW 0} C {OE_N 0 DM 7 SLOW 1}} $name]
        }
        set context [case_context twolatch {OUT OE_N HLD_H_N SLOW DM} {OUT OE_N HLD_H_N SLOW DM} $settings]
        set states [copadscan::sensitise::hold_states $context]
        lappend result [dict get $states c] [dict get $states written] [dict get $states flips]
    }
    set result
} -result {{OE_N 0 DM 7 SLOW 1 OUT 1} {OUT DM SLOW} {OE_N HLD_H_N} {OE_N 0 DM 7 SLOW 1 OUT 1} {OUT DM SLOW} {OE_N HLD_H_N}}

test sensitise-8.5 {fewer than two combinational settings fail} -body {
    copadscan::sensitise::hold_states [case_context twolatch {OUT OE_N} {OUT OE_N} {{OE_N 0}}]
} -returnCodes error -match glob -result {*fewer than two combinational settings*}


test sensitise-8.6 {a hold that keeps a mode pin but not OUT is found} -body {
    set context [case_context modehold {OUT OE_N M HLD_H_N} {OUT OE_N M HLD_H_N} \
        {{OE_N 0 M 0} {OE_N 0 M 1}}]
    set states [copadscan::sensitise::hold_states $context]
    set results [run_session $context tran [copadscan::sensitise::hold_control $context $states]]
    set classes [copadscan::sensitise::hold_classes $states $results]
    list [dict get $classes HLD_H_N hold] [dict get $classes OE_N enable]
} -result {1 1}

# Garbled inputs

test sensitise-9.1 {a table line with a missing field fails with file and line} -body {
    set path [makeFile "pin\tdomain\nOUT\n" garbled.tsv]
    copadscan::read_table $path
} -returnCodes error -match glob -result {*garbled.tsv:2: 1 fields, the header has 2}

test sensitise-9.2 {a missing result fails} -body {
    copadscan::sensitise::result {d1 {ipad 1e-3}} d2 ipad
} -returnCodes error -result {no result ipad for d2}

cleanupTests
