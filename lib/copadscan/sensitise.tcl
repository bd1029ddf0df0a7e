# Sensitiser: finds by simulation which control settings drive, release or
# clamp the pad. A transient session per corner flips each cone pin after a
# written state to find the holds and enables; an .op session then runs every
# drive vector, the input state of every mode setting and single-pin flips.
# The results of all corners are merged into the sensitisation table and the
# drive modes, and compared with the kit Liberty's polarity and arcs.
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

# Input state from IN with the pad at 0 and at VDDIO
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
    return off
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
    set three_state [string map {( "" ) "" " " ""} [dict get $attributes three_state]]
    if {[regexp {^!([A-Za-z0-9_\[\]]+)$} $three_state -> pin]} {
        set enable_polarity Active-High
    } elseif {[regexp {^([A-Za-z0-9_\[\]]+)$} $three_state -> pin]} {
        set enable_polarity Active-Low
    } else {
        copadscan::fail sensitise "three_state '$three_state' of $pad is not a single pin"
    }
    set function [string map {( "" ) "" " " ""} [dict get $attributes function]]
    if {$function eq $input} {
        set polarity Non-Inverting
    } elseif {$function eq "!$input"} {
        set polarity Inverting
    } else {
        copadscan::fail sensitise "function '$function' of $pad is not $input or !$input"
    }
    return [dict create enable $pin enable_polarity $enable_polarity polarity $polarity]
}

# Corner context

proc copadscan::sensitise::context {spec column} {
    set cell [dict get $spec cell]
    set entry [dict get $spec columns $column]
    set corner [copadscan::corners::column $cell $column $entry]
    set process [dict get $corner process]
    set lib [copadscan::liberty::read [dict get $corner liberty]]
    set netlist_dir [copadscan::pad::build $spec netlist]
    set ports [copadscan::read_table [file join $netlist_dir ports.tsv]]
    set cone [copadscan::read_table [file join $netlist_dir cone.tsv]]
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
        models [copadscan::corners::model_lines $process] \
        netlist [file join $netlist_dir $cell.sp] \
        hash [string trim [copadscan::read_file [file join $netlist_dir flat.sha256]]] \
        ports $ports inputs $inputs high $high cone $cone_pins drive $drive \
        start [start_vector $inputs [dict get $spec start]] \
        arcs $arcs reference $reference pad $pad input $input receiver [dict get $spec receiver] \
        liberty [dict get $corner liberty]]
}

# Deck text

proc copadscan::sensitise::Level {context pin logical} {
    return [expr {$logical ? [dict get $context high $pin] : 0.0}]
}

# Sources for rails, controls, the pad and tied pins, and the pad instance.
# The pad source holds VDDIO/2 unless its nodes and value are given.
proc copadscan::sensitise::circuit {context kind {pad_source ""}} {
    set spec [dict get $context spec]
    set rails [dict get $context rails]
    set start [dict get $context start]
    set pad [dict get $context pad]
    set lines {}
    set nodes {}
    foreach row [dict get $context ports] {
        set port [dict get $row port]
        set node [node $port]
        lappend nodes $node
        if {[dict exists $rails $port]} {
            lappend lines "V[node $port] $node 0 [dict get $rails $port]"
        } elseif {$port eq $pad} {
            if {$pad_source eq ""} {
                set pad_source "0 [expr {[dict get $context vddio] / 2.0}]"
            }
            lappend lines "Vpad $node $pad_source"
        } elseif {$port in [dict get $context inputs]} {
            set level [Level $context $port [dict get $start $port]]
            if {$kind eq "tran"} {
                lappend lines "Vc_$node $node 0 pwl(0 $level 1 $level)"
            } else {
                lappend lines "Vc_$node $node 0 $level"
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
    return [copadscan::spice::render decks/sensitise.sp [dict create \
        cell [dict get $context cell] \
        corner [dict get $context corner] \
        kind $kind \
        models [join [dict get $context models] \n] \
        temperature [dict get $context temperature] \
        netlist [dict get $context netlist] \
        circuit [circuit $context $kind] \
        control $control]]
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

proc copadscan::sensitise::hold_control {context states} {
    variable flip_time
    variable write_time
    variable end_time
    variable settle_time
    variable edge
    variable step
    set start [dict get $context start]
    set lines [list "save vpad#branch"]
    set tags {}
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
            lappend lines "tran [Time $step] [Time $end_time]"
            # The end current is averaged over the last 50 ns. The last point
            # alone carried microamps of integration noise at a 1 ns step,
            # against nanoamps of leakage.
            lappend lines "meas tran ipad avg vpad#branch from=[Time [expr {$end_time - $settle_time}]] to=[Time $end_time]"
            lappend lines "echo \"@@ $tag ipad=\$&ipad\""
            lappend lines "destroy all"
        }
    }
    return [dict create text [join $lines \n] tags $tags]
}

# Hold if the two written states stay apart; enable if both end released
proc copadscan::sensitise::hold_classes {states results} {
    set found [dict create]
    foreach pin [dict get $states flips] {
        set current_a [result $results "hold_[node $pin]_a" ipad]
        set current_b [result $results "hold_[node $pin]_b" ipad]
        set a [state $current_a]
        set b [state $current_b]
        dict set found $pin [dict create \
            a $a b $b current_a $current_a current_b $current_b \
            hold [expr {$a ne $b}] \
            enable [expr {$a eq "high-Z" && $b eq "high-Z"}]]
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

proc copadscan::sensitise::vector_plan {context enable classes} {
    set input [dict get $context input]
    set drive [dict get $context drive]
    if {$enable ni $drive} {
        copadscan::fail sensitise "the IBIS enable $enable is not named in the pad's arcs"
    }
    set modes {}
    foreach pin $drive {
        if {$pin ne $input && $pin ne $enable} {
            lappend modes $pin
        }
    }
    set on [dict get $context start $enable]
    set held {}
    dict for {pin class} $classes {
        if {[dict get $class hold] || [dict get $class enable]} {
            lappend held $pin
        }
    }
    set remaining {}
    foreach pin [dict get $context cone] {
        if {$pin ni $drive && $pin ni $held} {
            lappend remaining $pin
        }
    }

    set vectors {}
    set number 0
    foreach setting [settings $drive] {
        lappend vectors [dict create tag d[incr number] kind drive setting $setting pad half]
    }
    set number 0
    foreach setting [settings $modes] {
        set base [dict merge $setting [list $input 0 $enable [expr {!$on}]]]
        incr number
        lappend vectors [dict create tag i${number}l kind input setting $base pad low]
        lappend vectors [dict create tag i${number}h kind input setting $base pad high]
    }
    set number 0
    foreach pin $remaining {
        foreach setting [settings $modes] {
            set flipped [expr {![dict get $context start $pin]}]
            lappend vectors [dict create tag f[incr number] kind flip pin $pin \
                setting [dict merge $setting [list $input 1 $enable $on $pin $flipped]] pad half]
        }
    }
    return [dict create vectors $vectors modes $modes enable $enable on $on remaining $remaining held $held]
}

proc copadscan::sensitise::vector_control {context plan} {
    set start [dict get $context start]
    set vddio [dict get $context vddio]
    set pads [dict create low 0 half [expr {$vddio / 2.0}] high $vddio]
    set lines {}
    set tags {}
    foreach vector [dict get $plan vectors] {
        set tag [dict get $vector tag]
        lappend tags $tag
        set setting [dict merge $start [dict get $vector setting]]
        foreach pin [dict get $context inputs] {
            lappend lines "alter vc_[node $pin] dc [Level $context $pin [dict get $setting $pin]]"
        }
        lappend lines "alter vpad dc [dict get $pads [dict get $vector pad]]"
        lappend lines op
        lappend lines "let ipad = i(vpad)"
        lappend lines "let vin = v([node [dict get $context receiver]])"
        lappend lines "echo \"@@ $tag ipad=\$&ipad in=\$&vin\""
        lappend lines "destroy all"
    }
    return [dict create text [join $lines \n] tags $tags]
}

# Per-corner results of the vector session
proc copadscan::sensitise::corner_rows {context plan results} {
    set vddio [dict get $context vddio]
    set vcchib [dict get $context vcchib]
    set modes [dict get $plan modes]

    # Input state of each mode setting, with the driver off
    set inputs [dict create]
    set low [dict create]
    foreach vector [dict get $plan vectors] {
        if {[dict get $vector kind] ne "input"} {
            continue
        }
        set key [dict values [dict filter [dict get $vector setting] script {pin level} {expr {$pin in $modes}}]]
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
        set setting [dict get $vector setting]
        set key {}
        foreach pin $modes {
            lappend key [dict get $setting $pin]
        }
        set pin {}
        if {[dict exists $vector pin]} {
            set pin [dict get $vector pin]
        }
        lappend rows [dict create \
            tag [dict get $vector tag] kind [dict get $vector kind] setting $setting pin $pin \
            current $current state [state $current] \
            strength [strength $current $vddio] \
            input [dict get $inputs $key]]
    }
    return [dict create rows $rows margin [margin_check $currents]]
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

# Table rows over all corners, on the columns given
proc copadscan::sensitise::table_rows {columns start corner_results} {
    set first [lindex $corner_results 0]
    set rows {}
    set index 0
    foreach row [dict get $first rows] {
        set pins {}
        set setting [dict merge $start [dict get $row setting]]
        foreach pin $columns {
            lappend pins [dict get $setting $pin]
        }
        set corners {}
        foreach result $corner_results {
            set other [lindex [dict get $result rows] $index]
            if {[dict get $other tag] ne [dict get $row tag]} {
                copadscan::fail sensitise "vector [dict get $row tag] does not line up across corners"
            }
            set strength [dict get $other strength]
            lappend corners [dict create state [dict get $other state] input [dict get $other input] \
                least $strength greatest $strength]
        }
        lappend rows [dict create pins $pins corners $corners members [list [dict get $row tag]]]
        incr index
    }
    return $rows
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

# For each mode setting at one corner: the two states under OUT with the
# enable on, and the released pad with it off
proc copadscan::sensitise::corner_modes {context plan corner_result} {
    set input [dict get $context input]
    set enable [dict get $plan enable]
    set on [dict get $plan on]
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
        set which [expr {[dict get $setting $enable] == $on ? "on" : "off"}]
        dict set found $key $which [dict get $setting $input] $row
    }
    set result [dict create]
    dict for {key entry} $found {
        set high [dict get $entry on 1]
        set low [dict get $entry on 0]
        set released [expr {[dict get $entry off 1 state] eq "high-Z" && [dict get $entry off 0 state] eq "high-Z"}]
        set drives [expr {[dict get $high state] ne [dict get $low state]}]
        dict set result $key [dict create high $high low $low released $released drives $drives]
    }
    return $result
}

# Modes over all corners, with R_up and R_down per corner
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
        }
        set setting [dict create]
        foreach pin $modes level $key {
            dict set setting $pin $level
        }
        lappend result [dict create setting $setting \
            high $high low $low \
            model_type [lsort -unique $types] polarity [lsort -unique $polarities] \
            enable_polarity [enable_polarity [dict get $plan on]] \
            released [expr {[lsort -unique [lmap m $corner_modes_list {dict get $m $key released}]] eq "1"}] \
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
        if {[dict get $mode enable_polarity] ne [dict get $reference enable_polarity]} {
            incr count
            lappend notes "[setting_text [dict get $mode setting]]: enable [dict get $mode enable_polarity], Liberty [dict get $reference enable_polarity]"
        }
        if {[dict get $mode polarity] ne [dict get $reference polarity]} {
            incr count
            lappend notes "[setting_text [dict get $mode setting]]: [dict get $mode polarity], Liberty [dict get $reference polarity]"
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
        set key [lsort -stride 2 [dict remove $setting $pin]]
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
            lappend notes "$pin flipped from [setting_text $key] changes the pad from [dict get $reference state] to [dict get $row state]"
        }
    }
    return $notes
}
