package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases sensitise]
set build [makeDirectory sensitise_build]
copadscan::spice::configure -build $build -jobs 2

# Context of a case cell on one 3.3 V rail, built by hand. The receiver is
# the pad itself unless the cell has an IN output.
proc case_context {cell inputs cone combinational {receiver PAD}} {
    set ports {}
    foreach pin $inputs {
        lappend ports [dict create port $pin direction I]
    }
    lappend ports [dict create port PAD direction B]
    set observe {}
    if {$receiver ne "PAD"} {
        lappend ports [dict create port $receiver direction O]
        lappend observe $receiver
    }
    lappend ports [dict create port VDD direction B] [dict create port VSS direction B]
    set high [dict create]
    foreach pin $inputs {
        dict set high $pin 3.3
    }
    return [dict create \
        spec [dict create tie {} observe $observe] cell $cell corner case \
        temperature 25 rails {VDD 3.3 VSS 0} vddio 3.3 vcchib 1.8 models {} \
        netlist [file join $::cases $cell.sp] ports $ports inputs $inputs high $high \
        cone $cone drive $inputs start [copadscan::sensitise::start_vector $inputs {}] \
        arcs [dict create all $combinational combinational $combinational] \
        pad PAD input OUT receiver $receiver function "(PAD&!INP_DIS)" declared {}]
}

proc run_session {context kind control} {
    set job [copadscan::spice::job [copadscan::sensitise::deck $context $kind $control] \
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

test sensitise-3.1 {input active and off just inside 10% and 90% of VCCHIB} -body {
    list [copadscan::sensitise::input_state 0.179 1.621 1.8] \
        [copadscan::sensitise::input_state 0.179 0.179 1.8] \
        [copadscan::sensitise::input_state 1e-9 2e-9 1.8]
} -result {active off off}

test sensitise-3.3 {IN just past either limit, half-way, or inverted fails with both levels} -body {
    lmap {low high} {0.181 1.621  0.179 1.619  0.179 0.181  0.179 1.0  0.9 0.9  1.8 0} {
        catch {copadscan::sensitise::input_state $low $high 1.8} message
        set message
    }
} -result {{IN is 0.181 V with the pad at 0 and 1.621 V with the pad at VDDIO, neither following the pad nor off (VCCHIB 1.8 V)} {IN is 0.179 V with the pad at 0 and 1.619 V with the pad at VDDIO, neither following the pad nor off (VCCHIB 1.8 V)} {IN is 0.179 V with the pad at 0 and 0.181 V with the pad at VDDIO, neither following the pad nor off (VCCHIB 1.8 V)} {IN is 0.179 V with the pad at 0 and 1 V with the pad at VDDIO, neither following the pad nor off (VCCHIB 1.8 V)} {IN is 0.9 V with the pad at 0 and 0.9 V with the pad at VDDIO, neither following the pad nor off (VCCHIB 1.8 V)} {IN is 1.8 V with the pad at 0 and 0 V with the pad at VDDIO, neither following the pad nor off (VCCHIB 1.8 V)}}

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
    return [dict create pins $pins corners $corners members [list $pins] held 0 written {}]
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

test sensitise-6.7 {a held row never merges, though its neighbour is equivalent} -body {
    set held [dict replace [row {1 0 0} pull-up 5000] held 1 written {OUT 0}]
    list [llength [copadscan::sensitise::merge [list $held [row {1 0 1} pull-up 5000]]]] \
        [llength [copadscan::sensitise::merge [list [row {1 0 1} pull-up 5000] $held]]]
} -result {2 2}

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
    set good {setting {DM 6} enable_polarity Active-Low polarity Non-Inverting released 1}
    set bad {setting {DM 7} enable_polarity Active-High polarity Inverting released 1}
    list [dict get [copadscan::sensitise::polarity_mismatches $reference OE_N [list $good]] count] \
        [dict get [copadscan::sensitise::polarity_mismatches $reference OE_N [list $good $bad]] count] \
        [dict get [copadscan::sensitise::polarity_mismatches $reference ENABLE_H [list $bad $good]] count]
} -result {0 2 3}

test sensitise-7.7 {a mode whose enable does not release the pad is a polarity mismatch} -body {
    set reference {enable OE_N enable_polarity Active-Low polarity Non-Inverting}
    set stuck {setting {DM 6} enable_polarity none polarity Non-Inverting released 0}
    set result [copadscan::sensitise::polarity_mismatches $reference OE_N [list $stuck]]
    list [dict get $result count] [dict get $result notes]
} -result {1 {{DM=6: OE_N does not release the pad}}}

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

test sensitise-8.7 {holds split into one session per pin give the classes of one session} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} \
        {{OE_N 0 SLOW 0} {OE_N 0 SLOW 1}}]
    set states [copadscan::sensitise::hold_states $context]
    set whole [copadscan::sensitise::hold_classes $states \
        [run_session $context tran [copadscan::sensitise::hold_control $context $states]]]
    set controls [copadscan::sensitise::hold_controls $context $states]
    set results [dict create]
    foreach control $controls {
        set results [dict merge $results [run_session $context tran $control]]
    }
    set split [copadscan::sensitise::hold_classes $states $results]
    list [lmap control $controls {list [dict get $control part] [dict get $control tags]}] \
        [expr {$split eq $whole}]
} -result {{{OE_N {hold_OE_N_a hold_OE_N_b}} {HLD_H_N {hold_HLD_H_N_a hold_HLD_H_N_b}}} 1}

# The emitted run-deck lines give the order in which the pool would start
# the sessions. A temperature of 27 keeps these decks out of the cache.
test sensitise-8.8 {hold sessions start longest first by the times of their labels, in both input orders} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} \
        {{OE_N 0 SLOW 0} {OE_N 0 SLOW 1}}]
    dict set context temperature 27
    set states [copadscan::sensitise::hold_states $context]
    set controls [copadscan::sensitise::hold_controls $context $states]
    set spec [dict create cell sky130_test__pad]
    set saved $copadscan::pad::build
    set copadscan::pad::build [makeDirectory sessions_build]
    copadscan::write_file [copadscan::pad::build $spec deck_times.tsv] \
        "sensitise holds case HLD_H_N\t20.0\nsensitise holds case OE_N\t5.0\n"
    set orders {}
    try {
        foreach parts [list $controls [lreverse $controls]] {
            set emit [file join [makeDirectory sessions_emit] started.txt]
            catch {copadscan::steps::Sessions $spec [dict create typ $context] \
                [dict create typ $parts] tran holds $emit 0}
            set labels {}
            foreach line [split [string trim [copadscan::read_file $emit]] \n] {
                set folder [lindex $line end]
                if {[file pathtype $folder] ne "absolute"} {
                    set folder [file join $copadscan::root $folder]
                }
                lappend labels [dict get [copadscan::spice::read_expect [file join $folder expect.txt]] label]
            }
            lappend orders $labels
        }
    } finally {
        set copadscan::pad::build $saved
    }
    return $orders
} -result [lrepeat 2 {{sensitise holds case HLD_H_N} {sensitise holds case OE_N}}]

# Each vector solved from zero by .op, as a second simulation of the sweep
proc op_control {context settings} {
    set lines {}
    set tags {}
    foreach {tag setting} $settings {
        lappend tags $tag
        set levels [dict merge [dict get $context start] $setting]
        foreach pin [dict get $context inputs] {
            lappend lines "alter vc_$pin dc [expr {[dict get $levels $pin] ? 3.3 : 0.0}]"
        }
        lappend lines op "let ipad = i(vpad)" "echo \"@@ $tag ipad=\$&ipad\"" "destroy all"
    }
    return [dict create text [join $lines \n] tags $tags]
}

test sensitise-8.2 {.op under hold cannot see what was written} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} \
        {{OE_N 0 SLOW 0} {OE_N 0 SLOW 1}}]
    set results [run_session $context op [op_control $context {w1 {OUT 1 HLD_H_N 0} w0 {OUT 0 HLD_H_N 0}}]]
    expr {[copadscan::sensitise::state [dict get $results w1 ipad]] eq
          [copadscan::sensitise::state [dict get $results w0 ipad]]}
} -result 1

test sensitise-8.3 {a plain 5 kOhm pull gives 5 kOhm within 1%} -body {
    set context [case_context pull5k {OUT} {OUT} {}]
    set plan [dict create vectors [list [dict create tag up kind drive setting {OUT 1} pad half]]]
    set results [run_session $context sweep [copadscan::sensitise::vector_control $context $plan]]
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

proc mode_list {currents} {
    set result [corner_result $currents]
    set modes [copadscan::sensitise::corner_modes $::mode_context $::mode_plan $result]
    set found [copadscan::sensitise::drive_modes $::mode_context $::mode_plan [list $modes]]
    lmap mode [dict get $found modes] {
        list [dict get $mode setting] [dict get $mode enable_polarity] [dict get $mode released] \
            [dict get $mode high] [dict get $mode low]
    }
}

test sensitise-10.4 {an enable that does not release the pad has no sense} -body {
    lmap mode [mode_list {1 0 6 30e-3   0 0 6 -60e-3   1 1 6 30e-3   0 1 6 -60e-3}] {lrange $mode 0 2}
} -result {{{DM 6} none 0}}

test sensitise-10.5 {the enable sense comes from the simulated release, either way round} -body {
    list [lmap mode [mode_list {1 0 6 30e-3   0 0 6 -60e-3   1 1 6 1e-9   0 1 6 -1e-9}] {lrange $mode 0 2}] \
        [lmap mode [mode_list {1 1 6 30e-3   0 1 6 -60e-3   1 0 6 1e-9   0 0 6 -1e-9}] {lrange $mode 0 2}]
} -result {{{{DM 6} Active-Low 1}} {{{DM 6} Active-High 1}}}

test sensitise-10.6 {an enable that drives at one level and leaks a weak pull at the other has no sense} -body {
    lmap mode [mode_list {1 0 6 30e-3   0 0 6 -60e-3   1 1 6 1e-3   0 1 6 -1e-9}] {lrange $mode 0 2}
} -result {{{DM 6} none 0}}

test sensitise-10.7 {a mode that drives at some corners only counts at every corner} -body {
    set first [corner_result {1 0 6 30e-3   0 0 6 -60e-3   1 1 6 1e-9   0 1 6 -1e-9}]
    set second [corner_result {1 0 6 1e-9   0 0 6 -1e-9   1 1 6 1e-9   0 1 6 -1e-9}]
    set all [copadscan::sensitise::drive_modes $mode_context $mode_plan [list \
        [copadscan::sensitise::corner_modes $mode_context $mode_plan $first] \
        [copadscan::sensitise::corner_modes $mode_context $mode_plan $second]]]
    set counts {}
    foreach result [list $first $second] {
        set here [copadscan::sensitise::drive_modes $mode_context $mode_plan \
            [list [copadscan::sensitise::corner_modes $mode_context $mode_plan $result]]]
        lappend counts [dict get [copadscan::sensitise::mode_mismatches {{OE_N 0 DM 6}} OE_N \
            [dict get $here modes] [dict get $all unsteady]] count]
    }
    set counts
} -result {1 2}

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
    set base [drive_row {OUT 1 OE_N 0 DM 6 HLD_OVR 0} 30e-3]
    set notes {}
    foreach current {30.2e-3 30.4e-3 29.6e-3 1e-9} {
        set flip [dict create tag f kind flip pin HLD_OVR setting {OUT 1 OE_N 0 DM 6 HLD_OVR 1} \
            current $current state [copadscan::sensitise::state $current] \
            strength [copadscan::sensitise::strength $current 3.3] input active]
        lappend notes [copadscan::sensitise::flip_changes {drive {OUT OE_N DM}} [dict create rows [list $base $flip]]]
    }
    set notes
} -result {{} {{HLD_OVR flipped from OUT=1 OE_N=0 DM=6 changes the pad from pull-up to pull-up}} {{HLD_OVR flipped from OUT=1 OE_N=0 DM=6 changes the pad from pull-up to pull-up}} {{HLD_OVR flipped from OUT=1 OE_N=0 DM=6 changes the pad from pull-up to high-Z}}}

test sensitise-10.8 {a flip without its base vector fails} -body {
    set flip [dict create tag f9 kind flip pin HLD_OVR setting {OUT 1 OE_N 0 DM 6 HLD_OVR 1} \
        current 30e-3 state pull-up strength 55 input active]
    copadscan::sensitise::flip_changes {drive {OUT OE_N DM}} [dict create rows [list $flip]]
} -returnCodes error -result {flip f9 has no base vector}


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

# Receiver against the Liberty function and the declared settings

test sensitise-11.1 {the function's receiver state for each pair of values} -body {
    lmap function {(PAD&!INP_DIS) (PAD&INP_DIS) (!PAD) (PAD|INP_DIS)} {
        copadscan::sensitise::expected_input $function PAD {INP_DIS 0}
    }
} -result {active off inverted active}

proc receiver_context {declared} {
    return [dict create pad PAD function "(PAD&!INP_DIS)" \
        declared [copadscan::sensitise::declared_settings $declared {OUT DM INP_DIS HLD_H_N}]]
}

proc receiver_row {pins input {held 0} {written {}}} {
    return [dict create pins $pins corners [list [dict create state high-Z input $input least - greatest -]] \
        members {} held $held written $written]
}

test sensitise-11.2 {rows against the function, a declared setting and a held row} -body {
    set context [receiver_context {{setting {DM 0} reason {analog mode}}}]
    set rows [list \
        [receiver_row {1 1 0 1} active] \
        [receiver_row {1 1 1 1} off] \
        [receiver_row {1 0 0 1} off] \
        [receiver_row {1 0 1 1} off] \
        [receiver_row {1 1 0 0} off 1 {DM 0}]]
    set result [copadscan::sensitise::input_mismatches $context {OUT DM INP_DIS HLD_H_N} $rows]
    list [dict get $result count] [dict get $result notes] [llength [dict get $result declared]] \
        [dict get $result held]
} -result {0 {} 2 {{OUT=1 DM=1 INP_DIS=0 HLD_H_N=0, written before the hold: DM=0: receiver off}}}

test sensitise-11.3 {an undeclared off setting and a declared setting that follows the pad each count} -body {
    set rows [list [receiver_row {1 0 0 1} off] [receiver_row {1 1 1 1} active]]
    set undeclared [copadscan::sensitise::input_mismatches [receiver_context {}] {OUT DM INP_DIS HLD_H_N} $rows]
    set declared [copadscan::sensitise::input_mismatches [receiver_context {{setting {DM 0} reason {analog}}}] \
        {OUT DM INP_DIS HLD_H_N} [list [receiver_row {1 0 0 1} active]]]
    list [dict get $undeclared count] [dict get $undeclared notes] [dict get $declared count] [dict get $declared notes]
} -result {2 {{OUT=1 DM=0 INP_DIS=0 HLD_H_N=1: receiver off, expected active} {OUT=1 DM=1 INP_DIS=1 HLD_H_N=1: receiver active, expected off}} 1 {{OUT=1 DM=0 INP_DIS=0 HLD_H_N=1: receiver active, declared off}}}

test sensitise-11.4 {a merged row whose members expect different states counts once} -body {
    set result [copadscan::sensitise::input_mismatches [receiver_context {}] {OUT DM INP_DIS HLD_H_N} \
        [list [receiver_row {1 1 x 1} active]]]
    list [dict get $result count] [dict get $result notes]
} -result {1 {{OUT=1 DM=1 INP_DIS=x HLD_H_N=1: receiver active, expected active or expected off}}}

test sensitise-11.5 {a declared setting without a reason, on a pin that is no input, or at level 2 fails} -body {
    lmap entry {
        {setting {DM 0} reason {}}
        {setting {NOPIN 0} reason {named}}
        {setting {DM 2} reason {named}}
        {setting {DM} reason {named}}
        {DM 0}
    } {
        catch {copadscan::sensitise::declared_settings [list $entry] {OUT DM}} message
        set message
    }
} -result {{receiver_off setting DM 0 has no reason} {receiver_off names NOPIN, which is not an input of the pad} {receiver_off level of DM is '2', not 0 or 1} {receiver_off setting 'DM' is not pins and levels} {receiver_off entry 'DM 0' is not a setting and a reason}}

test sensitise-11.6 {a function that names a pin the table lacks fails} -body {
    copadscan::sensitise::input_mismatches [dict create pad PAD function "(PAD&!NOPIN)" declared {}] \
        {OUT DM} [list [receiver_row {1 1} active]]
} -returnCodes error -match glob -result {*no level for NOPIN}

# Corners must agree

test sensitise-12.1 {the IBIS enable and the classes must agree over corners, either way round} -body {
    set same {OE_N {hold 0 enable 1} HLD_H_N {hold 1 enable 0}}
    set other {OE_N {hold 0 enable 1} HLD_H_N {hold 0 enable 0}}
    set results [list [copadscan::sensitise::same_over_corners [dict create tt $same ss $same] {tt OE_N ss OE_N}]]
    foreach {classes enables} [list \
        [dict create tt $same ss $same] {tt OE_N ss ENABLE_H} \
        [dict create tt $same ss $same] {tt ENABLE_H ss OE_N} \
        [dict create tt $same ss $other] {tt OE_N ss OE_N} \
        [dict create tt $other ss $same] {tt OE_N ss OE_N}] {
        catch {copadscan::sensitise::same_over_corners $classes $enables} message
        lappend results $message
    }
    set results
} -result {OE_N {the IBIS enable differs between corners: OE_N at tt, ENABLE_H at ss} {the IBIS enable differs between corners: ENABLE_H at tt, OE_N at ss} {holds and enables differ between corners: OE_N 0 1 HLD_H_N 1 0 at tt, OE_N 0 1 HLD_H_N 0 0 at ss} {holds and enables differ between corners: OE_N 0 1 HLD_H_N 0 0 at tt, OE_N 0 1 HLD_H_N 1 0 at ss}}

# Flipped pins, receiver keys and the table's columns

test sensitise-13.1 {flips: cone pins that do not hold, and enables and disables outside the cone} -body {
    set context [dict create inputs {OUT OE_N DM SLOW HLD_H_N ENABLE_H HLD_EN ANALOG_EN INP_DIS ENABLE_VDDIO VTRIP_SEL} \
        cone {OUT OE_N DM SLOW HLD_H_N ENABLE_H HLD_EN ANALOG_EN} drive {OUT OE_N DM SLOW}]
    set classes {OE_N {hold 0 enable 1} HLD_H_N {hold 1 enable 0} ENABLE_H {hold 0 enable 1}
        HLD_EN {hold 1 enable 1} ANALOG_EN {hold 0 enable 0}}
    set flips [copadscan::sensitise::flip_pins $context {OUT OE_N DM SLOW} $classes]
    list $flips [copadscan::sensitise::table_columns $context [dict create flips $flips]]
} -result {{ENABLE_H ANALOG_EN INP_DIS ENABLE_VDDIO} {OUT OE_N DM SLOW ENABLE_H ANALOG_EN INP_DIS ENABLE_VDDIO HLD_H_N HLD_EN VTRIP_SEL}}

test sensitise-13.2 {the receiver key leaves out OUT and the enable only} -body {
    copadscan::sensitise::receiver_key [dict create inputs {OUT OE_N DM INP_DIS} input OUT] \
        {OUT 1 OE_N 0 DM 6 INP_DIS 1} OE_N
} -result {DM 6 INP_DIS 1}

test sensitise-13.3 {every half-rail vector has its receiver vectors, and a missing one fails} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} \
        {{OE_N 0 SLOW 0} {OE_N 0 SLOW 1}}]
    set classes {OE_N {hold 0 enable 1} HLD_H_N {hold 1 enable 0}}
    set plan [copadscan::sensitise::vector_plan $context OE_N $classes]
    set kinds [dict create]
    foreach vector [dict get $plan vectors] {
        dict incr kinds [dict get $vector kind]
    }
    set results [dict create]
    foreach vector [dict get $plan vectors] {
        dict set results [dict get $vector tag] [dict create ipad 1e-9 in [expr {[dict get $vector pad] eq "high" ? 3.3 : 0.0}]]
    }
    set rows [dict get [copadscan::sensitise::corner_rows $context $plan $results] rows]
    set short [dict replace $plan vectors [lrange [dict get $plan vectors] 0 end-2]]
    catch {copadscan::sensitise::corner_rows $context $short $results} message
    list $kinds [lsort -unique [lmap row $rows {dict get $row input}]] $message
} -match glob -result {{drive 16 input 8} active {vector d* has no input vector}}

test sensitise-13.4 {sessions of at most 100 vectors, in the plan's order} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} {}]
    set vectors {}
    for {set number 1} {$number <= 201} {incr number} {
        lappend vectors [dict create tag v$number kind drive setting {} pad half]
    }
    set controls [copadscan::sensitise::vector_controls $context [dict create vectors $vectors]]
    lmap control $controls {
        set tags [dict get $control tags]
        list [llength [lsearch -all -not $tags zero_*]] [lindex $tags 0] [lsearch -all -inline $tags zero_*]
    }
} -result {{100 v1 {zero_v1 zero_v100}} {100 v101 {zero_v101 zero_v200}} {1 v201 zero_v201}}

# Held rows from the hold transient

test sensitise-14.1 {held rows read the receiver in the transient, as latched before the hold} -body {
    set context [case_context holdinput {OUT OE_N M HLD_H_N} {OUT OE_N M HLD_H_N} \
        {{OE_N 0 M 0} {OE_N 0 M 1}} IN]
    set states [copadscan::sensitise::hold_states $context]
    set results [run_session $context tran [copadscan::sensitise::hold_control $context $states]]
    set classes [copadscan::sensitise::hold_classes $states $results]
    set held [copadscan::sensitise::held_rows $context $states $classes]
    set rows [copadscan::sensitise::table_rows {OUT OE_N M HLD_H_N} [dict get $context start] \
        [list [dict create rows $held]]]
    set counted [copadscan::sensitise::input_mismatches [dict replace $context function "(PAD&M)"] \
        {OUT OE_N M HLD_H_N} $rows]
    list [lmap row $held {list [dict get $row tag] [dict get $row setting] [dict get $row written] \
            [dict get $row state] [dict get $row input]}] \
        [dict get $counted count] [llength [dict get $counted held]]
} -result {{{hold_HLD_H_N_a {OUT 1 OE_N 0 M 1 HLD_H_N 0} {M 0} pull-up off} {hold_HLD_H_N_b {OUT 1 OE_N 0 M 1 HLD_H_N 0} {OUT 0 M 0} pull-down off}} 0 2}

# The sweep and its check against solves from zero

test sensitise-16.1 {the sweep gives the currents of .op from zero, each vector's own} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} {}]
    set settings {a {OUT 1} b {OUT 0} c {OUT 1 OE_N 1} d {OUT 0 SLOW 1} e {OUT 1 SLOW 1}}
    set vectors {}
    foreach {tag setting} $settings {
        lappend vectors [dict create tag $tag kind drive setting $setting pad half]
    }
    set swept [run_session $context sweep [copadscan::sensitise::vector_control $context [dict create vectors $vectors]]]
    set zero [run_session $context op [op_control $context $settings]]
    lmap {tag setting} $settings {
        set a [dict get $swept $tag ipad]
        set b [dict get $zero $tag ipad]
        list $tag [copadscan::sensitise::state $a] [expr {abs($a - $b) <= max(1e-3 * abs($b), 1e-9)}]
    }
} -result {{a pull-up 1} {b pull-down 1} {c high-Z 1} {d pull-down 1} {e pull-up 1}}

test sensitise-16.2 {a latch that the sweep leaves set, and that .op from zero finds half-way, fails naming the vector, either way round} -body {
    set context [case_context srlatch {S R} {S R} {}]
    lmap first {{S 1 R 0} {S 0 R 1}} {
        set vectors [list [dict create tag written kind drive setting $first pad half] \
            [dict create tag kept kind drive setting {S 0 R 0} pad half]]
        set results [run_session $context sweep [copadscan::sensitise::vector_control $context [dict create vectors $vectors]]]
        catch {copadscan::sensitise::continuation_check $vectors $results} message
        string range $message 0 [string first : $message]
    }
} -result {{vector kept:} {vector kept:}}

test sensitise-16.3 {currents just past 0.1% or 1 nA fail, and just inside pass} -body {
    set vectors [list [dict create tag v1]]
    lmap {swept zero} {
        10.009e-3 10e-3   10.011e-3 10e-3   9.989e-3 10e-3   9.991e-3 10e-3
        1.9e-9 1e-9   2.1e-9 1e-9   -0.1e-9 0.8e-9   -0.3e-9 0.8e-9
    } {
        set results [dict create v1 [list ipad $swept] zero_v1 [list ipad $zero]]
        expr {[catch {copadscan::sensitise::continuation_check $vectors $results}] ? "fail" : "pass"}
    }
} -result {pass fail fail pass pass fail pass fail}

test sensitise-16.4 {a garbled or missing current fails} -body {
    set vectors [list [dict create tag v1]]
    list [catch {copadscan::sensitise::continuation_check $vectors {v1 {ipad 1e-3} zero_v1 {ipad 1e-3x}}} first] $first \
        [catch {copadscan::sensitise::continuation_check $vectors {zero_v1 {ipad 1e-3}}} second] $second
} -result {1 {vector v1: current is not a number: '1e-3x'} 1 {no result ipad for v1}}

test sensitise-16.5 {solved from zero: the first, the last and the drive states with the enable on} -body {
    set context [case_context twolatch {OUT OE_N HLD_H_N SLOW} {OUT OE_N HLD_H_N SLOW} \
        {{OE_N 0 SLOW 0} {OE_N 0 SLOW 1}}]
    set plan [copadscan::sensitise::vector_plan $context OE_N {OE_N {hold 0 enable 1} HLD_H_N {hold 1 enable 0}}]
    set control [copadscan::sensitise::vector_control $context $plan]
    lsearch -all -inline [dict get $control tags] zero_*
} -result {zero_d1 zero_d2 zero_d3 zero_d4 zero_d9 zero_d10 zero_d11 zero_d12 zero_i4h}

# Context checks

proc gpio_context {change} {
    set cell sky130_fd_io__top_gpiov2
    set corner [copadscan::corners::column $cell typ {process tt condition tt_tt_025C_1v80_3v30}]
    set lib [copadscan::liberty::read [dict get $corner liberty]]
    set ports {}
    foreach {port direction} {OUT I OE_N I DM[2] I DM[1] I DM[0] I SLOW I INP_DIS I PAD B IN O
        VCCD B VCCHIB B VDDIO B VSSD B VSSIO B} {
        lappend ports [dict create port $port direction $direction]
    }
    set cone [lmap pin {OUT OE_N DM[2] DM[1] DM[0] SLOW} {dict create pin $pin}]
    set spec [dict create cell $cell pad PAD receiver IN start {} receiver_off {}]
    switch -- $change {
        extra_input { lappend ports [dict create port NOPIN direction I] }
        no_vcchib { dict unset corner rails VCCHIB }
        no_slow { set cone [lrange $cone 0 end-1] }
        no_out { set cone [lrange $cone 1 end] }
    }
    copadscan::sensitise::build_context $spec typ $corner $lib $ports $cone {} case.sp hash
}

test sensitise-15.1 {the context of the pad's own pins builds} -body {
    set context [gpio_context none]
    list [dict get $context drive] [dict get $context function] [dict get $context reference]
} -result {{OUT OE_N {DM[2]} {DM[1]} {DM[0]} SLOW} (PAD&!INP_DIS) {enable OE_N enable_polarity Active-Low polarity Non-Inverting}}

test sensitise-15.2 {an input without related_power_pin, a rail outside the voltage_map, or an arc pin outside the cone fails} -body {
    lmap change {extra_input no_vcchib no_slow no_out} {
        catch {gpio_context $change} message
        regsub {in /\S+} $message {in LIBERTY}
    }
} -result {{input NOPIN has no related_power_pin in LIBERTY} {related_power_pin VCCHIB of OUT is not in the voltage_map} {SLOW is named in the PAD arcs but is not in the control cone} {OUT is not in the control cone}}

test sensitise-15.3 {a port that is neither rail, input, pad, observed nor tied fails} -body {
    set context [gpio_context none]
    dict set context spec observe {}
    dict set context spec tie {}
    copadscan::sensitise::circuit $context op
} -returnCodes error -result {port IN is neither a rail, an input, the pad, observed nor tied}

# Garbled inputs

test sensitise-9.1 {a table line with a missing field fails with file and line} -body {
    set path [makeFile "pin\tdomain\nOUT\n" garbled.tsv]
    copadscan::read_table $path
} -returnCodes error -match glob -result {*garbled.tsv:2: 1 fields, the header has 2}

test sensitise-9.2 {a missing result fails} -body {
    copadscan::sensitise::result {d1 {ipad 1e-3}} d2 ipad
} -returnCodes error -result {no result ipad for d2}

cleanupTests
