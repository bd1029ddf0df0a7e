# Sensitiser: finds by simulation which control settings drive, release or
# clamp the pad. A transient session per corner flips each cone pin after a
# written state to find the holds and enables, and reads the receiver under
# hold. Sweep sessions then run every drive vector, single-pin flips and the
# receiver of each setting as one continued DC sweep each. The results of all
# corners are merged into the sensitisation table and the drive modes, and
# compared with the kit Liberty's polarity, arcs and receiver function.
namespace eval copadscan::sensitise {
    variable threshold 10e-6
    variable margin 3.0
    variable strength_tolerance 0.01
    variable input_low 0.1
    variable input_high 0.9

    # Hold and enable transients, in seconds
    variable flip_time 30e-9
    variable write_time 80e-9
    variable end_time 300e-9
    variable settle_time 50e-9
    variable edge 1e-9
    variable step 5e-9

    # After the end current is read, the pad is stepped to 0 and then to
    # VDDIO for this long each, and IN is averaged over the second half.
    variable input_time 40e-9

    # Vectors of one sweep session
    variable vectors_per_session 100

    # Continued against from-zero solutions: 0.1% or 1 nA, whichever is larger
    variable continuation_relative 1e-3
    variable continuation_absolute 1e-9
}

# Pad state at VDDIO/2, from the current out of the pad into the source
proc copadscan::sensitise::state {current} {
    variable threshold
    if {![string is double -strict $current]} {
        copadscan::fail sensitise "pad current is not a number: '$current'"
    }
    if {$current > $threshold} {
        return pull-up
    }
    if {$current < -$threshold} {
        return pull-down
    }
    return high-Z
}

# Drive strength in ohms, or "-" for a released pad
proc copadscan::sensitise::strength {current vddio} {
    if {[state $current] eq "high-Z"} {
        return -
    }
    return [expr {($vddio / 2.0) / abs($current)}]
}

# The class of a vector must not depend on the threshold: the weakest drive
# and the largest released current each keep a factor of 3 from it.
proc copadscan::sensitise::margin_check {currents} {
    variable threshold
    variable margin
    if {[llength $currents] == 0} {
        copadscan::fail sensitise "no pad currents to check the threshold margin on"
    }
    set weakest {}
    set leakiest {}
    foreach current $currents {
        set magnitude [expr {abs($current)}]
        if {[state $current] eq "high-Z"} {
            if {$leakiest eq "" || $magnitude > $leakiest} {
                set leakiest $magnitude
            }
        } elseif {$weakest eq "" || $magnitude < $weakest} {
            set weakest $magnitude
        }
    }
    if {$weakest ne "" && $weakest < $margin * $threshold} {
        copadscan::fail sensitise [format "weakest drive %.3g A is within a factor of %g of the %.3g A threshold" $weakest $margin $threshold]
    }
    if {$leakiest ne "" && $leakiest > $threshold / $margin} {
        copadscan::fail sensitise [format "largest released current %.3g A is within a factor of %g of the %.3g A threshold" $leakiest $margin $threshold]
    }
    return [dict create weakest $weakest leakiest $leakiest]
}

# Input state from IN with the pad at 0 and at VDDIO: active when IN follows
# the pad, off when IN stays low at both levels. Any other reading fails, since
# an inverted, floating or half-way receiver fits neither.
proc copadscan::sensitise::input_state {low high vcchib} {
    variable input_low
    variable input_high
    foreach value [list $low $high] {
        if {![string is double -strict $value]} {
            copadscan::fail sensitise "input level is not a number: '$value'"
        }
    }
    if {$low < $input_low * $vcchib && $high > $input_high * $vcchib} {
        return active
    }
    if {$low < $input_low * $vcchib && $high < $input_low * $vcchib} {
        return off
    }
    copadscan::fail sensitise [format "IN is %.4g V with the pad at 0 and %.4g V with the pad at VDDIO, neither following the pad nor off (VCCHIB %.4g V)" $low $high $vcchib]
}

# Pin roles by name
proc copadscan::sensitise::role {pin} {
    set words [split [string toupper [string map {[ _ ] _ < _ > _} $pin]] _]
    if {[lsearch -regexp $words {^(HLD|HOLD)$}] >= 0} {
        return hold
    }
    if {[lsearch -regexp $words {^(ENABLE|EN|OE|ENB)$}] >= 0} {
        return enable
    }
    if {[lsearch -regexp $words {^(DIS|DISABLE)$}] >= 0} {
        return disable
    }
    return other
}

# Start level of a pin: hold inactive, enable active, disable inactive, else 0.
# A trailing _N makes the pin active low.
proc copadscan::sensitise::start_level {pin} {
    set active_low [regexp {_N$} $pin]
    switch -- [role $pin] {
        hold - disable {
            return [expr {$active_low ? 1 : 0}]
        }
        enable {
            return [expr {$active_low ? 0 : 1}]
        }
    }
    return 0
}

proc copadscan::sensitise::start_vector {pins overrides} {
    set vector [dict create]
    foreach pin $pins {
        dict set vector $pin [start_level $pin]
    }
    dict for {pin level} $overrides {
        if {![dict exists $vector $pin]} {
            copadscan::fail sensitise "start level given for $pin, which is not a control pin"
        }
        if {$level ni {0 1}} {
            copadscan::fail sensitise "start level of $pin is '$level', not 0 or 1"
        }
        dict set vector $pin $level
    }
    return $vector
}

# SPICE node name of a port
proc copadscan::sensitise::node {port} {
    return [string map {[ _ ] _ < _ > _} $port]
}

# Control settings from the Liberty's OUT to PAD arcs
proc copadscan::sensitise::arc_settings {lib cell pad input} {
    set settings {}
    set combinational {}
    foreach arc [copadscan::liberty::arcs $lib $cell $pad $input] {
        set when [dict get $arc when]
        if {$when eq ""} {
            continue
        }
        set setting [copadscan::liberty::when_settings $when]
        if {$setting ni $settings} {
            lappend settings $setting
        }
        if {[dict get $arc timing_type] eq "combinational" && $setting ni $combinational} {
            lappend combinational $setting
        }
    }
    return [dict create all $settings combinational $combinational]
}

# Liberty reference: the enable pin and its active level from three_state,
# and the data sense from function
proc copadscan::sensitise::liberty_reference {lib cell pad input} {
    set attributes [copadscan::liberty::pin $lib $cell $pad]
    foreach key {function three_state} {
        if {![dict exists $attributes $key]} {
            copadscan::fail sensitise "[dict get $lib path]: pin $pad of $cell has no $key"
        }
    }
    return [Reference_from $attributes $pad $input]
}

proc copadscan::sensitise::Reference_from {attributes pad input} {
    # Each expression is evaluated at both levels of its one pin, so that a
    # grouping the old text match let through, such as !(OUT), is read right.
    set three_state [dict get $attributes three_state]
    set pins [Expression_pins $three_state]
    if {[llength $pins] != 1} {
        copadscan::fail sensitise "three_state '$three_state' of $pad is not a single pin"
    }
    set pin [lindex $pins 0]
    switch -- [Truth $three_state $pin] {
        {0 1} { set enable_polarity Active-Low }
        {1 0} { set enable_polarity Active-High }
        default { copadscan::fail sensitise "three_state '$three_state' of $pad does not depend on $pin" }
    }
    set function [dict get $attributes function]
    if {[Expression_pins $function] ne [list $input]} {
        copadscan::fail sensitise "function '$function' of $pad is not $input or !$input"
    }
    switch -- [Truth $function $input] {
        {0 1} { set polarity Non-Inverting }
        {1 0} { set polarity Inverting }
        default { copadscan::fail sensitise "function '$function' of $pad is not $input or !$input" }
    }
    return [dict create enable $pin enable_polarity $enable_polarity polarity $polarity]
}

proc copadscan::sensitise::Expression_pins {expression} {
    set pins {}
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?} $expression] {
        if {$name ni $pins} {
            lappend pins $name
        }
    }
    return $pins
}

# Values of an expression of one pin with the pin at 0 and at 1
proc copadscan::sensitise::Truth {expression pin} {
    return [list [copadscan::liberty::evaluate $expression [list $pin 0]] \
        [copadscan::liberty::evaluate $expression [list $pin 1]]]
}

# Function of the receiver pin, which names the pad and the pins that switch
# the receiver
proc copadscan::sensitise::receiver_function {lib cell receiver} {
    set attributes [copadscan::liberty::pin $lib $cell $receiver]
    if {![dict exists $attributes function]} {
        copadscan::fail sensitise "[dict get $lib path]: pin $receiver of $cell has no function"
    }
    return [dict get $attributes function]
}

# Settings whose receiver the pad spec declares off, checked against the inputs
proc copadscan::sensitise::declared_settings {entries inputs} {
    set declared {}
    foreach entry $entries {
        if {[llength $entry] % 2 != 0 || ![dict exists $entry setting] || ![dict exists $entry reason]} {
            copadscan::fail sensitise "receiver_off entry '$entry' is not a setting and a reason"
        }
        if {[string trim [dict get $entry reason]] eq ""} {
            copadscan::fail sensitise "receiver_off setting [dict get $entry setting] has no reason"
        }
        set setting [dict get $entry setting]
        if {[llength $setting] == 0 || [llength $setting] % 2 != 0} {
            copadscan::fail sensitise "receiver_off setting '$setting' is not pins and levels"
        }
        dict for {pin level} $setting {
            if {$pin ni $inputs} {
                copadscan::fail sensitise "receiver_off names $pin, which is not an input of the pad"
            }
            if {$level ni {0 1}} {
                copadscan::fail sensitise "receiver_off level of $pin is '$level', not 0 or 1"
            }
        }
        lappend declared [dict create setting $setting state off reason [dict get $entry reason]]
    }
    return $declared
}

# Receiver state that the function gives for a setting: active when IN
# follows the pad, off when it stays 0
proc copadscan::sensitise::expected_input {function pad levels} {
    set values {}
    foreach level {0 1} {
        lappend values [copadscan::liberty::evaluate $function [dict merge $levels [list $pad $level]]]
    }
    return [dict get {{0 1} active {0 0} off {1 1} high {1 0} inverted} $values]
}

# Receiver states expected of a table row, over every level its x pins can
# take: the declared state where the setting lies in a declared one, else the
# function's. Each is a pair of state and source.
proc copadscan::sensitise::row_expectations {context columns pins} {
    set assignments [list [dict create]]
    foreach pin $columns level $pins {
        set next {}
        foreach assignment $assignments {
            if {$level eq "x"} {
                lappend next [dict merge $assignment [list $pin 0]] [dict merge $assignment [list $pin 1]]
            } else {
                lappend next [dict merge $assignment [list $pin $level]]
            }
        }
        set assignments $next
    }
    set expectations {}
    foreach levels $assignments {
        set expectation {}
        foreach entry [dict get $context declared] {
            if {[Setting_within [dict get $entry setting] $levels]} {
                set expectation [list [dict get $entry state] declared]
                break
            }
        }
        if {$expectation eq ""} {
            set expectation [list [expected_input [dict get $context function] [dict get $context pad] $levels] function]
        }
        if {$expectation ni $expectations} {
            lappend expectations $expectation
        }
    }
    return $expectations
}

# True when every pin of setting has its level in levels
proc copadscan::sensitise::Setting_within {setting levels} {
    dict for {pin level} $setting {
        if {![dict exists $levels $pin] || [dict get $levels $pin] != $level} {
            return 0
        }
    }
    return 1
}

# Rows of one corner's table whose receiver differs from the expected state.
# Held rows stand outside the function, which has no hold term, and are
# listed with the rows of declared settings.
proc copadscan::sensitise::input_mismatches {context columns rows {corner 0}} {
    set count 0
    set notes {}
    set declared {}
    set held {}
    foreach row $rows {
        set measured [dict get [lindex [dict get $row corners] $corner] input]
        set text [Row_text $columns [dict get $row pins]]
        if {[dict get $row held]} {
            lappend held "$text, written before the hold: [setting_text [dict get $row written]]: receiver $measured"
            continue
        }
        set expectations [row_expectations $context $columns [dict get $row pins]]
        set states [lsort -unique [lmap expectation $expectations {lindex $expectation 0}]]
        set wanted [join [lmap expectation $expectations {
            lassign $expectation state source
            expr {$source eq "declared" ? "declared $state" : "expected $state"}
        }] " or "]
        if {"declared" in [lmap expectation $expectations {lindex $expectation 1}]} {
            lappend declared "$text: receiver $measured, $wanted"
        }
        if {[llength $states] != 1 || $states ne $measured} {
            incr count
            lappend notes "$text: receiver $measured, $wanted"
        }
    }
    return [dict create count $count notes $notes declared $declared held $held]
}

proc copadscan::sensitise::Row_text {columns pins} {
    return [setting_text [concat {*}[lmap pin $columns level $pins {list $pin $level}]]]
}

# Corner context

proc copadscan::sensitise::context {spec column} {
    copadscan::steps::check_sources $spec
    set cell [dict get $spec cell]
    set entry [dict get $spec columns $column]
    set corner [copadscan::corners::column $cell $column $entry]
    set lib [copadscan::liberty::read [dict get $corner liberty]]
    set netlist_dir [copadscan::pad::build $spec netlist]
    set ports [copadscan::read_table [file join $netlist_dir ports.tsv]]
    set cone [copadscan::read_table [file join $netlist_dir cone.tsv]]
    return [build_context $spec $column $corner $lib $ports $cone \
        [copadscan::corners::model_lines [dict get $corner process]] \
        [file join $netlist_dir $cell.sp] \
        [string trim [copadscan::read_file [file join $netlist_dir flat.sha256]]]]
}

# The context from what was read: the corner, its Liberty, the ports and the
# control cone of the netlist step
proc copadscan::sensitise::build_context {spec column corner lib ports cone models netlist hash} {
    set cell [dict get $spec cell]
    set process [dict get $corner process]
    set domains [copadscan::liberty::input_domains $lib $cell]
    set rails [dict get $corner rails]

    # Inputs and their high levels
    set inputs {}
    set high [dict create]
    foreach row $ports {
        if {[dict get $row direction] ne "I"} {
            continue
        }
        set pin [dict get $row port]
        lappend inputs $pin
        if {![dict exists $domains $pin]} {
            copadscan::fail sensitise "input $pin has no related_power_pin in [dict get $corner liberty]"
        }
        set rail [dict get $domains $pin]
        if {![dict exists $rails $rail]} {
            copadscan::fail sensitise "related_power_pin $rail of $pin is not in the voltage_map"
        }
        dict set high $pin [dict get $rails $rail]
    }
    set cone_pins {}
    foreach row $cone {
        lappend cone_pins [dict get $row pin]
    }

    set pad [dict get $spec pad]
    set input OUT
    set arcs [arc_settings $lib $cell $pad $input]
    set reference [liberty_reference $lib $cell $pad $input]

    # Drive pins: OUT and the cone pins the arcs name
    set drive [list $input]
    foreach setting [dict get $arcs all] {
        foreach pin [dict keys $setting] {
            if {$pin ni $drive} {
                if {$pin ni $cone_pins} {
                    copadscan::fail sensitise "$pin is named in the $pad arcs but is not in the control cone"
                }
                lappend drive $pin
            }
        }
    }
    if {$input ni $cone_pins} {
        copadscan::fail sensitise "$input is not in the control cone"
    }

    return [dict create \
        spec $spec cell $cell column $column corner $process \
        temperature [dict get $corner temperature] rails $rails \
        vddio [dict get $corner vddio] vcchib [dict get $rails VCCHIB] \
        models $models netlist $netlist hash $hash \
        ports $ports inputs $inputs high $high cone $cone_pins drive $drive \
        start [start_vector $inputs [dict get $spec start]] \
        arcs $arcs reference $reference pad $pad input $input receiver [dict get $spec receiver] \
        function [receiver_function $lib $cell [dict get $spec receiver]] \
        declared [declared_settings [dict get $spec receiver_off] $inputs] \
        liberty [dict get $corner liberty]]
}

# Deck text

proc copadscan::sensitise::Level {context pin logical} {
    return [expr {$logical ? [dict get $context high $pin] : 0.0}]
}

# Sources for rails, controls, the pad and tied pins, and the pad instance.
# The pad source holds VDDIO/2 unless its nodes and value are given. A sweep
# session gives each control and the pad a B source that follows the index
# source Vsweep through a pwl() table, and reads the pad current through a
# 0 V source.
proc copadscan::sensitise::circuit {context kind {pad_source ""} {tables {}}} {
    set spec [dict get $context spec]
    set rails [dict get $context rails]
    set start [dict get $context start]
    set pad [dict get $context pad]
    set lines {}
    set nodes {}
    if {$kind eq "sweep"} {
        lappend lines "Vsweep sweep_index 0 1"
    }
    foreach row [dict get $context ports] {
        set port [dict get $row port]
        set node [node $port]
        lappend nodes $node
        if {[dict exists $rails $port]} {
            lappend lines "V[node $port] $node 0 [dict get $rails $port]"
        } elseif {$port eq $pad} {
            if {$kind eq "sweep"} {
                lappend lines "Vpad $node pad_source 0" "Bpad pad_source 0 V = [dict get $tables $port]"
                continue
            }
            if {$pad_source eq ""} {
                set pad_source "0 [expr {[dict get $context vddio] / 2.0}]"
            }
            lappend lines "Vpad $node $pad_source"
        } elseif {$port in [dict get $context inputs]} {
            set level [Level $context $port [dict get $start $port]]
            switch -- $kind {
                tran { lappend lines "Vc_$node $node 0 pwl(0 $level 1 $level)" }
                sweep { lappend lines "Bc_$node $node 0 V = [dict get $tables $port]" }
                default { lappend lines "Vc_$node $node 0 $level" }
            }
        } elseif {$port in [dict get $spec tie]} {
            lappend lines "Rtie_$node $node VSSA 1G"
        } elseif {$port ni [dict get $spec observe]} {
            copadscan::fail sensitise "port $port is neither a rail, an input, the pad, observed nor tied"
        }
    }
    lappend lines "Xpad [join $nodes] [dict get $context cell]"
    return [join $lines \n]
}

proc copadscan::sensitise::deck {context kind control} {
    set pad_source ""
    if {$kind eq "tran"} {
        set pad_source [hold_pad_source $context]
    }
    set tables {}
    if {[dict exists $control tables]} {
        set tables [dict get $control tables]
    }
    return [copadscan::spice::render decks/sensitise.sp [dict create \
        cell [dict get $context cell] \
        corner [dict get $context corner] \
        kind $kind \
        models [join [dict get $context models] \n] \
        temperature [dict get $context temperature] \
        netlist [dict get $context netlist] \
        circuit [circuit $context $kind $pad_source $tables] \
        control [dict get $control text]]]
}

# Hold and enable transients

# Written states: OUT high and low under the first combinational arc setting,
# then OUT high under the setting that differs from it in the most pins.
proc copadscan::sensitise::hold_states {context} {
    set settings [dict get $context arcs combinational]
    if {[llength $settings] < 2} {
        copadscan::fail sensitise "the Liberty has fewer than two combinational settings to write"
    }
    set first [lindex $settings 0]
    set second {}
    set most -1
    foreach setting [lrange $settings 1 end] {
        set differ 0
        dict for {pin level} $setting {
            if {[dict get $first $pin] != $level} {
                incr differ
            }
        }
        if {$differ > $most} {
            set most $differ
            set second $setting
        }
    }
    set input [dict get $context input]
    set written [list $input]
    dict for {pin level} $first {
        if {[dict get $second $pin] != $level} {
            lappend written $pin
        }
    }
    set flips {}
    foreach pin [dict get $context cone] {
        if {$pin ni $written} {
            lappend flips $pin
        }
    }
    return [dict create \
        a [dict merge $first [list $input 1]] \
        b [dict merge $first [list $input 0]] \
        c [dict merge $second [list $input 1]] \
        written $written flips $flips]
}

proc copadscan::sensitise::Time {seconds} {
    return [format %.4gn [expr {$seconds * 1e9}]]
}

# Pad source of the hold transients: VDDIO/2 until the end current is read,
# then 0 and VDDIO for the receiver
proc copadscan::sensitise::hold_pad_source {context} {
    variable end_time
    variable input_time
    variable edge
    set half [expr {[dict get $context vddio] / 2.0}]
    set vddio [dict get $context vddio]
    set low_end [expr {$end_time + $input_time}]
    set points [list 0 $half [Time $end_time] $half [Time [expr {$end_time + $edge}]] 0 \
        [Time $low_end] 0 [Time [expr {$low_end + $edge}]] $vddio 1 $vddio]
    return "0 pwl($points)"
}

proc copadscan::sensitise::hold_control {context states} {
    variable flip_time
    variable write_time
    variable end_time
    variable settle_time
    variable edge
    variable step
    variable input_time
    set start [dict get $context start]
    set receiver [node [dict get $context receiver]]
    set lines [list "save vpad#branch v($receiver)"]
    set tags {}
    set low_end [expr {$end_time + $input_time}]
    set high_end [expr {$low_end + $input_time}]
    foreach pin [dict get $states flips] {
        foreach run {a b} {
            set tag "hold_[node $pin]_$run"
            lappend tags $tag
            foreach control [dict get $context inputs] {
                set first [dict get $start $control]
                if {[dict exists $states $run $control]} {
                    set first [dict get $states $run $control]
                }
                set points [list 0 [Level $context $control $first]]
                if {$control eq $pin} {
                    set flipped [expr {!$first}]
                    lappend points [Time $flip_time] [Level $context $control $first] \
                        [Time [expr {$flip_time + $edge}]] [Level $context $control $flipped]
                    set first $flipped
                }
                if {[dict exists $states c $control] && $control ne $pin} {
                    set last [dict get $states c $control]
                } else {
                    set last $first
                }
                if {$last != $first} {
                    lappend points [Time $write_time] [Level $context $control $first] \
                        [Time [expr {$write_time + $edge}]] [Level $context $control $last]
                }
                lappend points 1 [Level $context $control $last]
                lappend lines "alter @vc_[node $control]\[pwl\] = \[ [join $points] \]"
            }
            lappend lines "tran [Time $step] [Time $high_end]"
            # The end current is averaged over the last 50 ns. The last point
            # alone carried microamps of integration noise at a 1 ns step,
            # against nanoamps of leakage.
            lappend lines "meas tran ipad avg vpad#branch from=[Time [expr {$end_time - $settle_time}]] to=[Time $end_time]"
            lappend lines "meas tran inlow avg v($receiver) from=[Time [expr {$low_end - $input_time / 2.0}]] to=[Time $low_end]"
            lappend lines "meas tran inhigh avg v($receiver) from=[Time [expr {$high_end - $input_time / 2.0}]] to=[Time $high_end]"
            lappend lines "echo \"@@ $tag ipad=\$&ipad inlow=\$&inlow inhigh=\$&inhigh\""
            lappend lines "destroy all"
        }
    }
    return [dict create text [join $lines \n] tags $tags]
}

# One session of hold transients per flipped pin, so that the pool spreads a
# corner's holds over every core. Each transient starts from its own
# operating point, so the split changes no result.
proc copadscan::sensitise::hold_controls {context states} {
    set controls {}
    foreach pin [dict get $states flips] {
        set control [hold_control $context [dict replace $states flips [list $pin]]]
        lappend controls [dict replace $control part $pin]
    }
    return $controls
}

# Hold if the two written states stay apart; enable if both end released.
# IN is kept as read, and classified only for held rows.
proc copadscan::sensitise::hold_classes {states results} {
    set found [dict create]
    foreach pin [dict get $states flips] {
        set entry [dict create]
        foreach run {a b} {
            set tag "hold_[node $pin]_$run"
            dict set entry current_$run [result $results $tag ipad]
            dict set entry $run [state [dict get $entry current_$run]]
            dict set entry inlow_$run [result $results $tag inlow]
            dict set entry inhigh_$run [result $results $tag inhigh]
        }
        set a [dict get $entry a]
        set b [dict get $entry b]
        dict set entry hold [expr {$a ne $b}]
        dict set entry enable [expr {$a eq "high-Z" && $b eq "high-Z"}]
        dict set found $pin $entry
    }
    return $found
}

proc copadscan::sensitise::result {results tag name} {
    if {![dict exists $results $tag $name]} {
        copadscan::fail sensitise "no result $name for $tag"
    }
    return [dict get $results $tag $name]
}

# The IBIS enable: the one core-domain enable that is not also a hold
proc copadscan::sensitise::ibis_enable {classes domains} {
    set candidates {}
    dict for {pin class} $classes {
        if {[dict get $class enable] && ![dict get $class hold] && [dict get $domains $pin] eq "core"} {
            lappend candidates $pin
        }
    }
    if {[llength $candidates] != 1} {
        copadscan::fail sensitise "expected one core-domain enable that is not a hold, found [llength $candidates]: $candidates"
    }
    return [lindex $candidates 0]
}

# The IBIS enable and the hold and enable classes must agree over the corners
# run. Returns the enable.
proc copadscan::sensitise::same_over_corners {classes enables} {
    set first [lindex [dict keys $enables] 0]
    set enable [dict get $enables $first]
    dict for {column this} $enables {
        if {$this ne $enable} {
            copadscan::fail sensitise "the IBIS enable differs between corners: $enable at $first, $this at $column"
        }
    }
    set reference [Class_list [dict get $classes $first]]
    dict for {column found} $classes {
        set held [Class_list $found]
        if {$held ne $reference} {
            copadscan::fail sensitise "holds and enables differ between corners: $reference at $first, $held at $column"
        }
    }
    return $enable
}

proc copadscan::sensitise::Class_list {classes} {
    set result {}
    dict for {pin class} $classes {
        lappend result $pin [dict get $class hold] [dict get $class enable]
    }
    return $result
}

# Columns of the table: every input of the pad, the drive pins first, then
# the flipped pins, then those held or fixed, in port order
proc copadscan::sensitise::table_columns {context plan} {
    set columns [concat [dict get $context drive] [dict get $plan flips]]
    foreach pin [dict get $context inputs] {
        if {$pin ni $columns} {
            lappend columns $pin
        }
    }
    return $columns
}

# Vector session

# All settings of a list of pins, the first pin changing slowest
proc copadscan::sensitise::settings {pins} {
    set all [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach setting $all {
            foreach level {0 1} {
                lappend next [dict merge $setting [list $pin $level]]
            }
        }
        set all $next
    }
    return $all
}

# Pins flipped alone from every mode setting: the cone pins that do not hold,
# enables other than the IBIS one included, and the enables and disables
# outside the cone, which reach only the receiver. A hold leaves undriven
# latches that .op may solve either way, so its rows come from the hold
# transient instead.
proc copadscan::sensitise::flip_pins {context drive classes} {
    set flips {}
    foreach pin [dict get $context inputs] {
        if {$pin in $drive} {
            continue
        }
        if {[dict exists $classes $pin]} {
            if {![dict get $classes $pin hold]} {
                lappend flips $pin
            }
        } elseif {$pin in [dict get $context cone] || [role $pin] in {enable disable}} {
            lappend flips $pin
        }
    }
    return $flips
}

# The pins that set the receiver: all but OUT and the enable, whose effect on
# IN is through the pad alone once the pad is held by the source
proc copadscan::sensitise::receiver_key {context setting enable} {
    set key {}
    foreach pin [dict get $context inputs] {
        if {$pin ne [dict get $context input] && $pin ne $enable} {
            lappend key $pin [dict get $setting $pin]
        }
    }
    return $key
}

proc copadscan::sensitise::vector_plan {context enable classes} {
    set input [dict get $context input]
    set drive [dict get $context drive]
    set start [dict get $context start]
    if {$enable ni $drive} {
        copadscan::fail sensitise "the IBIS enable $enable is not named in the pad's arcs"
    }
    set modes {}
    foreach pin $drive {
        if {$pin ne $input && $pin ne $enable} {
            lappend modes $pin
        }
    }
    set on [dict get $start $enable]
    set held {}
    dict for {pin class} $classes {
        if {[dict get $class hold]} {
            lappend held $pin
        }
    }
    set flips [flip_pins $context $drive $classes]

    # Drive vectors and single-pin flips at VDDIO/2
    set vectors {}
    set number 0
    foreach setting [settings $drive] {
        set vector [dict create tag d[incr number] kind drive setting $setting pad half]
        if {[dict get $setting $enable] == $on} {
            dict set vector zero 1
        }
        lappend vectors $vector
    }
    set number 0
    foreach pin $flips {
        foreach setting [settings $modes] {
            set flipped [expr {![dict get $start $pin]}]
            lappend vectors [dict create tag f[incr number] kind flip pin $pin \
                setting [dict merge $setting [list $input 1 $enable $on $pin $flipped]] pad half]
        }
    }

    # Receiver of every setting above, with the driver off and the pad at 0
    # and at VDDIO
    set keys {}
    foreach vector $vectors {
        set key [receiver_key $context [dict merge $start [dict get $vector setting]] $enable]
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    set number 0
    foreach key $keys {
        set base [dict merge $key [list $input 0 $enable [expr {!$on}]]]
        incr number
        lappend vectors [dict create tag i${number}l kind input setting $base pad low]
        lappend vectors [dict create tag i${number}h kind input setting $base pad high]
    }
    return [dict create vectors $vectors drive $drive modes $modes enable $enable on $on flips $flips held $held]
}

# The plan's vectors cut into sessions of at most vectors_per_session each.
# The count is fixed, not taken from the cores, so that the decks and their
# cache keys are the same on every machine.
proc copadscan::sensitise::vector_controls {context plan} {
    variable vectors_per_session
    set vectors [dict get $plan vectors]
    set controls {}
    for {set first 0} {$first < [llength $vectors]} {incr first $vectors_per_session} {
        set part [lrange $vectors $first [expr {$first + $vectors_per_session - 1}]]
        lappend controls [vector_control $context [dict replace $plan vectors $part]]
    }
    return $controls
}

# One session's vectors as a DC sweep of the index source: each control and
# the pad take the vector's level at each integer index, and Newton starts
# from the previous vector's solution. The first and last vectors and each
# drive state with the enable on are also solved from zero by .op, for
# continuation_check.
proc copadscan::sensitise::vector_control {context plan} {
    set start [dict get $context start]
    set vddio [dict get $context vddio]
    set pads [dict create low 0 half [expr {$vddio / 2.0}] high $vddio]
    set vectors [dict get $plan vectors]
    set count [llength $vectors]
    set levels [dict create]
    foreach vector $vectors {
        set setting [dict merge $start [dict get $vector setting]]
        foreach pin [dict get $context inputs] {
            dict lappend levels $pin [Level $context $pin [dict get $setting $pin]]
        }
        dict lappend levels [dict get $context pad] [dict get $pads [dict get $vector pad]]
    }

    # A pwl() table needs two points and a one-point sweep gives scalars, so
    # the last level is repeated one index further on and swept too.
    set tables [dict create]
    dict for {pin values} $levels {
        set points {}
        set index 0
        foreach value [concat $values [lindex $values end]] {
            lappend points [incr index] $value
        }
        dict set tables $pin "pwl(V(sweep_index), [join $points {, }])"
    }

    set receiver [node [dict get $context receiver]]
    set lines [split [copadscan::spice::compatibility_reset] \n]
    lappend lines "dc vsweep 1 [expr {$count + 1}] 1" "let ipad = i(vpad)" "let vin = v($receiver)"
    set tags {}
    set index 0
    foreach vector $vectors {
        set tag [dict get $vector tag]
        lappend tags $tag
        lappend lines "let ipad_point = ipad\[$index\]" "let vin_point = vin\[$index\]" \
            "echo \"@@ $tag ipad=\$&ipad_point in=\$&vin_point\""
        incr index
    }
    lappend lines "destroy all"
    set index 0
    foreach vector $vectors {
        incr index
        if {$index == 1 || $index == $count || [dict exists $vector zero]} {
            set tag zero_[dict get $vector tag]
            lappend tags $tag
            lappend lines "alter vsweep dc $index" op "let ipad_zero = i(vpad)" \
                "echo \"@@ $tag ipad=\$&ipad_zero\"" "destroy all"
        }
    }
    return [dict create text [join $lines \n] tags $tags tables $tables]
}

# A continued solution could land on the other side of a bistable node, so
# each vector solved from zero as well must give the sweep's current within
# 0.1% or 1 nA, whichever is larger.
proc copadscan::sensitise::continuation_check {vectors results} {
    variable continuation_relative
    variable continuation_absolute
    set checked 0
    foreach vector $vectors {
        set tag [dict get $vector tag]
        if {![dict exists $results zero_$tag]} {
            continue
        }
        set swept [result $results $tag ipad]
        set zero [result $results zero_$tag ipad]
        foreach value [list $swept $zero] {
            if {![string is double -strict $value]} {
                copadscan::fail sensitise "vector $tag: current is not a number: '$value'"
            }
        }
        set limit [expr {max($continuation_relative * abs($zero), $continuation_absolute)}]
        if {abs($swept - $zero) > $limit} {
            copadscan::fail sensitise [format "vector %s: the continued sweep gives %.6g A and the solve from zero %.6g A, %.3g A apart (limit %.3g A)" $tag $swept $zero [expr {abs($swept - $zero)}] $limit]
        }
        incr checked
    }
    return $checked
}

# Per-corner results of the vector session, and the held rows of the hold
# transients
proc copadscan::sensitise::corner_rows {context plan results {states {}} {classes {}}} {
    set vddio [dict get $context vddio]
    set vcchib [dict get $context vcchib]
    set start [dict get $context start]
    set enable [dict get $plan enable]

    # Input state of each receiver setting, with the driver off
    set inputs [dict create]
    set low [dict create]
    foreach vector [dict get $plan vectors] {
        if {[dict get $vector kind] ne "input"} {
            continue
        }
        set key [receiver_key $context [dict merge $start [dict get $vector setting]] $enable]
        set level [result $results [dict get $vector tag] in]
        if {[dict get $vector pad] eq "low"} {
            dict set low $key $level
        } else {
            dict set inputs $key [input_state [dict get $low $key] $level $vcchib]
        }
    }

    set rows {}
    set currents {}
    foreach vector [dict get $plan vectors] {
        if {[dict get $vector kind] eq "input"} {
            continue
        }
        set current [result $results [dict get $vector tag] ipad]
        lappend currents $current
        set setting [dict merge $start [dict get $vector setting]]
        set key [receiver_key $context $setting $enable]
        if {![dict exists $inputs $key]} {
            copadscan::fail sensitise "vector [dict get $vector tag] has no input vector"
        }
        set pin {}
        if {[dict exists $vector pin]} {
            set pin [dict get $vector pin]
        }
        lappend rows [dict create \
            tag [dict get $vector tag] kind [dict get $vector kind] setting $setting pin $pin \
            written {} current $current state [state $current] \
            strength [strength $current $vddio] \
            input [dict get $inputs $key]]
    }
    if {[dict size $states] > 0} {
        lappend rows {*}[held_rows $context $states $classes]
    }
    return [dict create rows $rows margin [margin_check $currents]]
}

# Rows of the hold transients whose pin holds: the control levels at the end,
# the levels written before the hold that differ from them, and the pad and
# receiver as read at the end
proc copadscan::sensitise::held_rows {context states classes} {
    set start [dict get $context start]
    set vddio [dict get $context vddio]
    set rows {}
    foreach pin [dict get $states flips] {
        set class [dict get $classes $pin]
        if {![dict get $class hold]} {
            continue
        }
        foreach run {a b} {
            set written [dict merge $start [dict get $states $run]]
            set setting [dict merge $written [dict get $states c]]
            dict set setting $pin [expr {![dict get $written $pin]}]
            set differ [dict create]
            dict for {name level} $written {
                if {$name ne $pin && [dict get $setting $name] != $level} {
                    dict set differ $name $level
                }
            }
            set current [dict get $class current_$run]
            lappend rows [dict create \
                tag hold_[node $pin]_$run kind held setting $setting pin $pin \
                written $differ current $current state [state $current] \
                strength [strength $current $vddio] \
                input [input_state [dict get $class inlow_$run] [dict get $class inhigh_$run] \
                    [dict get $context vcchib]]]
        }
    }
    return $rows
}

# Merging

# Two rows are equivalent when pad and input states agree and strengths lie
# within 1% at every corner. Each row keeps its least and greatest strength,
# so a chain of merges cannot drift further than 1%.
proc copadscan::sensitise::equivalent {first second} {
    variable strength_tolerance
    foreach a [dict get $first corners] b [dict get $second corners] {
        if {[dict get $a state] ne [dict get $b state] || [dict get $a input] ne [dict get $b input]} {
            return 0
        }
        if {[dict get $a state] eq "high-Z"} {
            continue
        }
        set least [expr {min([dict get $a least], [dict get $b least])}]
        set greatest [expr {max([dict get $a greatest], [dict get $b greatest])}]
        if {$greatest > $least * (1.0 + $strength_tolerance)} {
            return 0
        }
    }
    return 1
}

proc copadscan::sensitise::Differ_once {first second} {
    set position -1
    set index 0
    foreach a $first b $second {
        if {$a ne $b} {
            if {$position >= 0 || $a eq "x" || $b eq "x"} {
                return -1
            }
            set position $index
        }
        incr index
    }
    return $position
}

proc copadscan::sensitise::merge {rows} {
    set merged 1
    while {$merged} {
        set merged 0
        set count [llength $rows]
        for {set i 0} {$i < $count && !$merged} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count && !$merged} {incr j} {
                set first [lindex $rows $i]
                set second [lindex $rows $j]
                if {[dict get $first held] || [dict get $second held]} {
                    continue
                }
                set position [Differ_once [dict get $first pins] [dict get $second pins]]
                if {$position < 0 || ![equivalent $first $second]} {
                    continue
                }
                set corners {}
                foreach a [dict get $first corners] b [dict get $second corners] {
                    if {[dict get $a state] ne "high-Z"} {
                        dict set a least [expr {min([dict get $a least], [dict get $b least])}]
                        dict set a greatest [expr {max([dict get $a greatest], [dict get $b greatest])}]
                    }
                    lappend corners $a
                }
                dict set first pins [lreplace [dict get $first pins] $position $position x]
                dict set first corners $corners
                dict set first members [concat [dict get $first members] [dict get $second members]]
                set rows [lreplace $rows $j $j]
                set rows [lreplace $rows $i $i $first]
                set merged 1
            }
        }
    }
    return $rows
}

# Table rows over all corners, on the columns given. Held rows keep the
# levels written before the hold, and never merge.
proc copadscan::sensitise::table_rows {columns start corner_results} {
    set first [lindex $corner_results 0]
    set rows {}
    set index 0
    foreach row [dict get $first rows] {
        set pins {}
        set setting [dict merge $start [dict get $row setting]]
        foreach pin $columns {
            if {![dict exists $setting $pin]} {
                copadscan::fail sensitise "vector [dict get $row tag] sets no level for $pin"
            }
            lappend pins [dict get $setting $pin]
        }
        set corners {}
        foreach result $corner_results {
            set other [lindex [dict get $result rows] $index]
            if {$other eq "" || [dict get $other tag] ne [dict get $row tag]} {
                copadscan::fail sensitise "vector [dict get $row tag] does not line up across corners"
            }
            set strength [dict get $other strength]
            lappend corners [dict create state [dict get $other state] input [dict get $other input] \
                least $strength greatest $strength]
        }
        lappend rows [dict create pins $pins corners $corners members [list [dict get $row tag]] \
            held [expr {[dict get $row kind] eq "held"}] written [dict get $row written]]
        incr index
    }
    return $rows
}

# Pad state as the table gives it: a released pad whose receiver follows it
# is input-active
proc copadscan::sensitise::table_state {state input} {
    if {$state eq "high-Z" && $input eq "active"} {
        return input-active
    }
    return $state
}

# Drive modes

proc copadscan::sensitise::Order {state} {
    return [dict get {pull-down 0 high-Z 1 pull-up 2} $state]
}

proc copadscan::sensitise::model_type {high low input} {
    set pair [list $high $low]
    if {$pair in {{pull-up pull-down} {pull-down pull-up}}} {
        return [expr {$input eq "active" ? "I/O" : "3-state"}]
    }
    if {$pair in {{high-Z pull-down} {pull-down high-Z}}} {
        return [expr {$input eq "active" ? "I/O_open_drain" : "Output_open_drain"}]
    }
    if {$pair in {{pull-up high-Z} {high-Z pull-up}}} {
        return [expr {$input eq "active" ? "I/O_open_source" : "Output_open_source"}]
    }
    copadscan::fail sensitise "no IBIS model type drives from $high to $low"
}

proc copadscan::sensitise::data_polarity {high low} {
    if {[Order $high] > [Order $low]} {
        return Non-Inverting
    }
    return Inverting
}

proc copadscan::sensitise::enable_polarity {on} {
    if {$on == 0} {
        return Active-Low
    }
    return Active-High
}

# For each mode setting at one corner: the two states under OUT at each enable
# level. The enable's driving level is the one at which OUT moves the pad
# while the other level releases it. A mode that drives at both levels, or at
# one without the other releasing, has no enable sense, and its states are
# taken at the name rule's level.
proc copadscan::sensitise::corner_modes {context plan corner_result} {
    set input [dict get $context input]
    set enable [dict get $plan enable]
    set named [dict get $plan on]
    set modes [dict get $plan modes]
    set found [dict create]
    foreach row [dict get $corner_result rows] {
        if {[dict get $row kind] ne "drive"} {
            continue
        }
        set setting [dict get $row setting]
        set key {}
        foreach pin $modes {
            lappend key [dict get $setting $pin]
        }
        dict set found $key [dict get $setting $enable] [dict get $setting $input] $row
    }
    set result [dict create]
    dict for {key entry} $found {
        foreach level {0 1} {
            foreach out {0 1} {
                if {![dict exists $entry $level $out]} {
                    copadscan::fail sensitise "mode $key has no drive vector with $enable=$level and $input=$out"
                }
            }
            set states [list [dict get $entry $level 1 state] [dict get $entry $level 0 state]]
            set drives($level) [expr {[lindex $states 0] ne [lindex $states 1]}]
            set released($level) [expr {$states eq {high-Z high-Z}}]
        }
        set on {}
        foreach level {0 1} {
            set other [expr {!$level}]
            if {$drives($level) && $released($other)} {
                set on $level
            }
        }
        if {$on ne ""} {
            set sense [enable_polarity $on]
            set level $on
        } else {
            set sense none
            set level $named
            if {!$drives($named)} {
                set level [expr {!$named}]
            }
        }
        dict set result $key [dict create \
            high [dict get $entry $level 1] low [dict get $entry $level 0] \
            released [expr {$on ne ""}] enable_polarity $sense \
            drives [expr {$drives(0) || $drives(1)}]]
    }
    return $result
}

# Modes over the corners given, with R_up and R_down per corner. A mode that
# drives at some corners only is listed as unsteady.
proc copadscan::sensitise::drive_modes {context plan corner_modes_list} {
    set modes [dict get $plan modes]
    set first [lindex $corner_modes_list 0]
    set result {}
    set unsteady {}
    foreach key [dict keys $first] {
        set drives {}
        foreach corner_modes $corner_modes_list {
            lappend drives [dict get $corner_modes $key drives]
        }
        if {[lsort -unique $drives] eq "0"} {
            continue
        }
        if {[lsort -unique $drives] ne "1"} {
            lappend unsteady $key
            continue
        }
        set entry [dict get $first $key]
        set high [dict get $entry high state]
        set low [dict get $entry low state]
        set up {}
        set down {}
        set types {}
        set polarities {}
        set senses {}
        set released 1
        foreach corner_modes $corner_modes_list {
            set this [dict get $corner_modes $key]
            foreach side {high low} {
                set row [dict get $this $side]
                switch -- [dict get $row state] {
                    pull-up { lappend up [dict get $row strength] }
                    pull-down { lappend down [dict get $row strength] }
                }
            }
            lappend types [model_type [dict get $this high state] [dict get $this low state] [dict get $this high input]]
            lappend polarities [data_polarity [dict get $this high state] [dict get $this low state]]
            lappend senses [dict get $this enable_polarity]
            set released [expr {$released && [dict get $this released]}]
        }
        set setting [dict create]
        foreach pin $modes level $key {
            dict set setting $pin $level
        }
        lappend result [dict create setting $setting \
            high $high low $low \
            model_type [lsort -unique $types] polarity [lsort -unique $polarities] \
            enable_polarity [lsort -unique $senses] released $released \
            r_up $up r_down $down]
    }
    return [dict create modes $result unsteady $unsteady]
}

# Figures against the Liberty at one corner

proc copadscan::sensitise::polarity_mismatches {reference enable modes} {
    set count 0
    set notes {}
    if {$enable ne [dict get $reference enable]} {
        incr count
        lappend notes "enable $enable, Liberty three_state names [dict get $reference enable]"
    }
    foreach mode $modes {
        set text [setting_text [dict get $mode setting]]
        if {![dict get $mode released]} {
            incr count
            lappend notes "$text: $enable does not release the pad"
        } elseif {[dict get $mode enable_polarity] ne [dict get $reference enable_polarity]} {
            incr count
            lappend notes "$text: enable [dict get $mode enable_polarity], Liberty [dict get $reference enable_polarity]"
        }
        if {[dict get $mode polarity] ne [dict get $reference polarity]} {
            incr count
            lappend notes "$text: [dict get $mode polarity], Liberty [dict get $reference polarity]"
        }
    }
    return [dict create count $count notes $notes]
}

proc copadscan::sensitise::mode_mismatches {arc_settings enable modes unsteady} {
    set found {}
    foreach mode $modes {
        lappend found [dict get $mode setting]
    }
    set named {}
    foreach setting $arc_settings {
        set setting [dict remove $setting $enable]
        if {$setting ni $named} {
            lappend named $setting
        }
    }
    set count 0
    set notes {}
    foreach setting $found {
        if {![Setting_in $setting $named]} {
            incr count
            lappend notes "[setting_text $setting] drives, but no arc names it"
        }
    }
    foreach setting $named {
        if {![Setting_in $setting $found]} {
            incr count
            lappend notes "[setting_text $setting] is named by an arc, but does not drive"
        }
    }
    foreach key $unsteady {
        incr count
        lappend notes "mode $key drives at some corners only"
    }
    return [dict create count $count notes $notes]
}

proc copadscan::sensitise::Setting_in {setting list} {
    foreach other $list {
        if {[dict size $other] == [dict size $setting]} {
            set same 1
            dict for {pin level} $setting {
                if {![dict exists $other $pin] || [dict get $other $pin] != $level} {
                    set same 0
                    break
                }
            }
            if {$same} {
                return 1
            }
        }
    }
    return 0
}

proc copadscan::sensitise::setting_text {setting} {
    set words {}
    dict for {pin level} $setting {
        lappend words $pin=$level
    }
    return [join $words " "]
}

# Single-pin flips that change the drive against their base vector
proc copadscan::sensitise::flip_changes {plan corner_result} {
    variable strength_tolerance
    set base [dict create]
    foreach row [dict get $corner_result rows] {
        if {[dict get $row kind] eq "drive"} {
            dict set base [lsort -stride 2 [dict get $row setting]] $row
        }
    }
    set notes {}
    foreach row [dict get $corner_result rows] {
        if {[dict get $row kind] ne "flip"} {
            continue
        }
        set setting [dict get $row setting]
        set pin [dict get $row pin]
        set key [lsort -stride 2 [dict replace $setting $pin [expr {![dict get $setting $pin]}]]]
        if {![dict exists $base $key]} {
            copadscan::fail sensitise "flip [dict get $row tag] has no base vector"
        }
        set reference [dict get $base $key]
        set changed [expr {[dict get $row state] ne [dict get $reference state]}]
        if {!$changed && [dict get $row state] ne "high-Z"} {
            set ratio [expr {[dict get $row strength] / [dict get $reference strength]}]
            set changed [expr {abs($ratio - 1.0) > $strength_tolerance}]
        }
        if {$changed} {
            set from [concat {*}[lmap name [dict get $plan drive] {list $name [dict get $key $name]}]]
            lappend notes "$pin flipped from [setting_text $from] changes the pad from [dict get $reference state] to [dict get $row state]"
        }
    }
    return $notes
}
