# Pad branch currents of gpiov2 for the DM = 111 on-high and disabled sweeps
#
# Writes a copy of the prepared netlist with a 0 V source in series with each
# branch on the pad net, runs the onhigh and disabled sweeps of the built deck
# on it, one ngspice session each, and writes each branch's on-high minus
# disabled difference and the Kirchhoff sums into the folder OUT.
#
#   tclsh doc/probes/weak_branches.tcl OUT ?DECK? ?STEP?
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require copadscan

namespace eval weak_branches {
    variable deck [file join $::root build cache \
        015241b31b025cf009389aaadf543bda2469d48ec51052f4f3de640863f18989 deck.sp]
    variable step 0.05
    variable states {onhigh disabled}
    variable vddio 3.3
    variable spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

    # Instances moved off the pad-side node: subcircuit, instance, node, new node
    variable moves {
        sky130_fd_io__gpiov2_amux         XI26     PAD       br_amux_switch
        sky130_fd_io__gpiov2_amux         XI27     PAD       br_amux_switch
        sky130_fd_io__gpiov2_amux         XI54     PAD       br_amux_switch
        sky130_fd_io__gpiov2_amux         XI57     PAD       br_amux_switch
        sky130_fd_io__gpiov2_amux         XI39     PAD       br_amux_csd
        sky130_fd_io__gpiov2_amux         XI40     PAD       br_amux_csd
        sky130_fd_io__gpiov2_odrvr_sub    Xpddrvr_strong_q0       PAD  br_pd_strong
        sky130_fd_io__gpiov2_odrvr_sub    Xpudrvr_strong_q0       PAD  br_pu_strong
        sky130_fd_io__gpiov2_odrvr_sub    Xresd_q0                PAD  br_r250
        sky130_fd_io__gpiov2_odrvr_sub    Xres_weak_q0            pad_r250  br_weak
        sky130_fd_io__gpiov2_odrvr_sub    Xres_q0                 pad_r250  br_slow
        sky130_fd_io__gpiov2_odrvr_sub    Xpudrvr_weak_q0         weak_pad  br_weak_pu
        sky130_fd_io__gpiov2_odrvr_sub    Xpddrvr_weak_q0         weak_pad  br_weak_pd
        sky130_fd_io__gpiov2_odrvr_sub    Xstrong_slow_pudrvr_q0  strong_slow_pad  br_slow_pu
        sky130_fd_io__gpiov2_odrvr_sub    Xstrong_slow_pddrvr_q0  strong_slow_pad  br_slow_pd
        sky130_fd_io__top_gpiov2          Xipath_q0  PAD     br_input
        sky130_fd_io__gpio_ovtv2_buf_localesd  Xesd_res_q0   OUT_H  esd_r250
        sky130_fd_io__gpio_ovtv2_buf_localesd  Xggnfet6_q0   OUT_H  br_esd
        sky130_fd_io__gpio_ovtv2_buf_localesd  Xggnfet1_q0   OUT_H  br_esd
        sky130_fd_io__top_gpiov2          Xresd1_q0  PAD     br_pins
        sky130_fd_io__top_gpiov2          Xresd4_q0  PAD     br_pins
        sky130_fd_io__top_gpiov2          RS0<2>     PAD     br_pins
        sky130_fd_io__top_gpiov2          RS0<1>     PAD     br_pins
        sky130_fd_io__top_gpiov2          RS0<0>     PAD     br_pins
    }

    # Sources: name, subcircuit, pad-side node, branch node, the branch it
    # lies behind (pad for the pad net itself) and what it carries
    variable sources {
        amux_switch  sky130_fd_io__gpiov2_amux       PAD  br_amux_switch  pad
            {analog mux pass gates, four 75 Ohm resistors}
        amux_csd     sky130_fd_io__gpiov2_amux       PAD  br_amux_csd     pad
            {analog mux pull-up and pull-down, two 75 Ohm resistors}
        pins         sky130_fd_io__top_gpiov2        PAD  br_pins         pad
            {PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H resistors}
        pd_strong    sky130_fd_io__gpiov2_odrvr_sub  PAD  br_pd_strong    pad
            {strong pull-down, 28 legs}
        pu_strong    sky130_fd_io__gpiov2_odrvr_sub  PAD  br_pu_strong    pad
            {strong pull-up, 28 legs}
        r250         sky130_fd_io__gpiov2_odrvr_sub  PAD  br_r250         pad
            {shared 250 Ohm resistor Xresd_q0 (res250only_small)}
        input        sky130_fd_io__top_gpiov2        PAD  br_input        pad
            {input path, its own 250 Ohm resistor}
        weak         sky130_fd_io__gpiov2_odrvr_sub  pad_r250  br_weak    r250
            {weak driver and its resistor com_res_weak}
        slow         sky130_fd_io__gpiov2_odrvr_sub  pad_r250  br_slow    r250
            {slow driver and its resistor com_res_strong_slow}
        weak_pu      sky130_fd_io__gpiov2_odrvr_sub  weak_pad  br_weak_pu weak
            {weak pull-up FETs}
        weak_pd      sky130_fd_io__gpiov2_odrvr_sub  weak_pad  br_weak_pd weak
            {weak pull-down FET}
        slow_pu      sky130_fd_io__gpiov2_odrvr_sub  strong_slow_pad  br_slow_pu  slow
            {slow pull-up FET}
        slow_pd      sky130_fd_io__gpiov2_odrvr_sub  strong_slow_pad  br_slow_pd  slow
            {slow pull-down FET}
        esd          sky130_fd_io__gpio_ovtv2_buf_localesd  esd_r250  br_esd  input
            {two grounded-gate NFET clamps}
        receiver     sky130_fd_io__gpio_ovtv2_buf_localesd  esd_r250  OUT_H   input
            {pass gate and input buffer}
    }
}

proc weak_branches::fail {message} {
    copadscan::fail weak_branches $message
}

# Netlist

# Line ranges of the subcircuits of a netlist, name to {first last}
proc weak_branches::subcircuits {lines} {
    set ranges [dict create]
    set name ""
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set name $found
            set first $index
        } elseif {$name ne "" && [regexp -nocase {^\.ends} $line]} {
            dict set ranges $name [list $first $index]
            set name ""
        }
        incr index
    }
    return $ranges
}

# Node tokens of an instance line: everything between the name and the
# subcircuit or model name, which is the last token without '='
proc weak_branches::node_span {tokens} {
    set last [expr {[llength $tokens] - 1}]
    while {$last > 0 && [string first = [lindex $tokens $last]] >= 0} {
        incr last -1
    }
    return [list 1 [expr {$last - 1}]]
}

# Instance path of the one instance of a subcircuit, as ngspice names it
proc weak_branches::path_of {lines ranges top cell path} {
    if {$cell eq $top} {
        return ""
    }
    set found {}
    dict for {parent range} $ranges {
        lassign $range first last
        for {set index $first} {$index < $last} {incr index} {
            set tokens [regexp -all -inline {\S+} [lindex $lines $index]]
            if {[string match -nocase x* [lindex $tokens 0]]} {
                lassign [node_span $tokens] from to
                if {[lindex $tokens [expr {$to + 1}]] eq $cell} {
                    lappend found $parent [lindex $tokens 0]
                }
            }
        }
    }
    if {[llength $found] != 2} {
        fail "$path: expected one instance of $cell, found [expr {[llength $found] / 2}]"
    }
    lassign $found parent instance
    set above [path_of $lines $ranges $top $parent $path]
    return [string tolower [expr {$above eq "" ? $instance : "$above.$instance"}]]
}

proc weak_branches::write_netlist {path copy} {
    variable moves
    variable sources
    set lines [split [copadscan::read_file $path] \n]
    set ranges [subcircuits $lines]

    # Moves, each on one node token of one instance
    foreach {cell instance node new} $moves {
        if {![dict exists $ranges $cell]} {
            fail "$path: no subcircuit $cell"
        }
        lassign [dict get $ranges $cell] first last
        set hits {}
        for {set index $first} {$index < $last} {incr index} {
            if {[lindex [regexp -all -inline {\S+} [lindex $lines $index]] 0] eq $instance} {
                lappend hits $index
            }
        }
        if {[llength $hits] != 1} {
            fail "$path: expected one instance $instance in $cell, found [llength $hits]"
        }
        set index [lindex $hits 0]
        set tokens [regexp -all -inline {\S+} [lindex $lines $index]]
        lassign [node_span $tokens] from to
        set at [lsearch -all -exact [lrange $tokens $from $to] $node]
        if {[llength $at] != 1} {
            fail "$path:[expr {$index + 1}]: expected node $node once on $instance, found it [llength $at] times"
        }
        lset tokens [expr {$from + [lindex $at 0]}] $new
        lset lines $index [join $tokens " "]
    }

    # Sources before each .ends, last subcircuit first so ranges hold
    set added [dict create]
    foreach {name cell node branch behind text} $sources {
        dict lappend added $cell "Vbr_$name $node $branch 0"
    }
    set order [lsort -integer -decreasing -index 1 [lmap cell [dict keys $added] {
        list $cell [lindex [dict get $ranges $cell] 1]
    }]]
    foreach item $order {
        lassign $item cell last
        set lines [linsert $lines $last {*}[dict get $added $cell]]
    }
    lset lines 0 "[lindex $lines 0], with 0 V sources in series with the pad branches"
    copadscan::write_file $copy [join $lines \n]

    # Instance path of each source below the pad cell
    set ranges [subcircuits $lines]
    set top sky130_fd_io__top_gpiov2
    if {![dict exists $ranges $top]} {
        fail "$path: no subcircuit $top"
    }
    set paths [dict create]
    foreach {name cell node branch behind text} $sources {
        set inner [path_of $lines $ranges $top $cell $path]
        dict set paths $name [expr {$inner eq "" ? "vbr_$name" : "$inner.vbr_$name"}]
    }
    return $paths
}

# Deck

# Header of the deck up to .control with the netlist include replaced, the
# control lines before the first sweep, and each state's alter lines
proc weak_branches::read_deck {path} {
    set lines [split [copadscan::read_file $path] \n]
    set control [lsearch -exact $lines .control]
    if {$control < 0} {
        fail "$path: no .control line"
    }
    set header [lrange $lines 0 [expr {$control - 1}]]
    set at [lsearch -regexp $header {^\.include\s+\S+sky130_fd_io__top_gpiov2\.sp\s*$}]
    if {$at < 0} {
        fail "$path: no .include of the prepared netlist sky130_fd_io__top_gpiov2.sp"
    }
    set netlist [lindex [regexp -all -inline {\S+} [lindex $header $at]] 1]

    set start {}
    set alters {}
    set sweep ""
    set states [dict create]
    set number $control
    foreach line [lrange $lines [expr {$control + 1}] end] {
        incr number
        if {[string match "alter *" $line]} {
            lappend alters $line
        } elseif {[regexp {^dc vpad (\S+) (\S+) (\S+)$} $line -> first last size]} {
            set sweep [list $first $last]
        } elseif {[regexp {^wrdata (\w+)\.txt i\(vpad\)$} $line -> state]} {
            if {$sweep eq "" || [llength $alters] == 0} {
                fail "$path:[expr {$number + 1}]: wrdata of $state without alter and dc lines before it"
            }
            dict set states $state [list $alters $sweep]
            set alters {}
            set sweep ""
        } elseif {[dict size $states] == 0 && [llength $alters] == 0} {
            lappend start $line
        }
    }
    return [list $header $at $netlist $start $states]
}

proc weak_branches::write_deck {folder header start alters sweep names state} {
    variable step
    variable spiceinit
    set vectors [list i(vpad)]
    dict for {name vector} $names {
        lappend vectors "i($vector)"
    }
    lassign $sweep first last
    set lines $header
    lappend lines .control {*}$start
    lappend lines "set wr_singlescale" "set wr_vecnames" "set numdgt=15"
    lappend lines {*}$alters
    lappend lines "dc vpad $first $last $step"
    lappend lines "wrdata $state.txt [join $vectors]"
    lappend lines "let points = length(vpad#branch)"
    lappend lines "echo \"@@ $state points=\$&points\""
    lappend lines .endc .end
    copadscan::write_file [file join $folder deck.sp] [join $lines \n]\n
    copadscan::write_file [file join $folder .spiceinit] $spiceinit
    return $vectors
}

# ngspice in the state's folder, one session at a time. bash's times gives
# its CPU time, which Tcl cannot read from a child.
proc weak_branches::run {folder} {
    set script {
        cd "$0" || exit 2
        env OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null
        status=$?
        times > times.txt
        exit $status
    }
    set started [clock milliseconds]
    if {[catch {exec bash -c $script $folder} message]} {
        fail "ngspice in $folder failed: $message, see [file join $folder ngspice.log]"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set times [file join $folder times.txt]
    set lines [split [string trim [copadscan::read_file $times]] \n]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        fail "$times: expected two lines of bash times output"
    }
    set log [file join $folder ngspice.log]
    foreach line [split [copadscan::read_file $log] \n] {
        if {[regexp -nocase {error|no convergence|singular matrix|stepping failed|aborted|timestep too small} $line]} {
            fail "$log: $line"
        }
    }
    return [list [format %.1f [expr {60 * $um + $us + 60 * $sm + $ss}]] [format %.1f $seconds]]
}

# Results

# Columns of a wrdata file with one scale column and a header line
proc weak_branches::read_columns {path vectors} {
    set lines [split [string trim [copadscan::read_file $path]] \n]
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$head ne [list v-sweep {*}$vectors]} {
        fail "$path:1: expected the columns v-sweep $vectors, found $head"
    }
    set columns [lrepeat [llength $head] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $head]} {
            fail "$path:$number: expected [llength $head] numbers, found [llength $fields]"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path:$number: '$field' is not a number"
            }
            lset columns $index [list {*}[lindex $columns $index] $field]
            incr index
        }
    }
    return $columns
}

# Pad sweep of the built deck's 10 mV run, pad voltage to current
proc weak_branches::read_cached {path} {
    set points [dict create]
    set number 0
    foreach line [split [string trim [copadscan::read_file $path]] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path:$number: expected a sweep value and a current"
        }
        dict set points [expr {round([lindex $fields 0] * 100)}] [lindex $fields 1]
    }
    return $points
}

proc weak_branches::at {volts currents voltage} {
    foreach v $volts current $currents {
        if {abs($v - $voltage) < 1e-6} {
            return $current
        }
    }
    fail "no point at $voltage V"
}

# Largest magnitude of a list over the points whose voltage lies in low..high
proc weak_branches::largest {volts values {low -1e9} {high 1e9}} {
    set best 0.0
    set where ""
    foreach v $volts value $values {
        if {$v >= $low - 1e-9 && $v <= $high + 1e-9 && abs($value) >= abs($best)} {
            set best $value
            set where $v
        }
    }
    return [list $best $where]
}

proc weak_branches::against {values sign} {
    set count 0
    set worst 0.0
    foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
        set change [expr {$sign * ($after - $before)}]
        if {$change < -1e-12} {
            incr count
            set worst [expr {min($worst, $change)}]
        }
    }
    return [list $count [expr {-$worst}]]
}

proc weak_branches::subtract {a b} {
    lmap x $a y $b {expr {$x - $y}}
}

proc weak_branches::add {lists} {
    set sum [lrepeat [llength [lindex $lists 0]] 0.0]
    foreach values $lists {
        set sum [lmap s $sum x $values {expr {$s + $x}}]
    }
    return $sum
}

proc weak_branches::ma {value} {
    format %.4f [expr {$value * 1e3}]
}

proc weak_branches::pa {value} {
    format %.2f [expr {$value * 1e12}]
}

proc weak_branches::volt {value} {
    format %.2f [expr {abs($value) < 1e-9 ? 0.0 : $value}]
}

proc weak_branches::main {argv} {
    variable deck
    variable step
    variable states
    variable sources
    variable vddio
    variable spiceinit

    if {[llength $argv] < 1 || [llength $argv] > 3} {
        fail "usage: tclsh doc/probes/weak_branches.tcl OUT ?DECK? ?STEP?"
    }
    set out [file normalize [lindex $argv 0]]
    if {[llength $argv] > 1} {
        set deck [file normalize [lindex $argv 1]]
    }
    if {[llength $argv] > 2} {
        set step [lindex $argv 2]
        if {![string is double -strict $step] || $step <= 0} {
            fail "step must be a positive number of volts, not '$step'"
        }
    }
    if {$out eq $::root || [string match $::root/* $out]} {
        fail "$out lies in the repository $::root; give a folder outside it"
    }
    file mkdir $out

    # Copies
    lassign [read_deck $deck] header at netlist start deck_states
    set copy [file join $out branches.sp]
    set paths [write_netlist $netlist $copy]
    lset header $at ".include $copy"
    set pad [lsearch -inline -regexp $header {^[Xx]\S+\s.*\ssky130_fd_io__top_gpiov2\s*$}]
    if {$pad eq ""} {
        fail "$deck: no instance of sky130_fd_io__top_gpiov2"
    }
    set instance [string tolower [lindex $pad 0]]
    set names [dict map {name inner} $paths {string cat v. $instance . $inner}]

    # One session per state
    set results [dict create]
    set cpu [dict create]
    foreach state $states {
        if {![dict exists $deck_states $state]} {
            fail "$deck: no $state sweep"
        }
        lassign [dict get $deck_states $state] alters sweep
        set folder [file join $out $state]
        file mkdir $folder
        set vectors [write_deck $folder $header $start $alters $sweep $names $state]
        puts "running $state in $folder"
        dict set cpu $state [run $folder]
        dict set results $state [read_columns [file join $folder $state.txt] $vectors]
    }

    # Currents into the pad and into each branch from its pad side
    set volts [lindex [dict get $results onhigh] 0]
    if {[lindex [dict get $results disabled] 0] ne $volts} {
        fail "the onhigh and disabled sweeps have different pad voltages"
    }
    lassign [lindex [dict get $deck_states onhigh] 1] first last
    set expected [expr {round(($last - $first) / $step) + 1}]
    if {[llength $volts] != $expected} {
        fail "[file join $out onhigh onhigh.txt]: [llength $volts] points, expected $expected"
    }
    set current [dict create]
    foreach state $states {
        set columns [dict get $results $state]
        dict set current $state pad [lmap i [lindex $columns 1] {expr {-$i}}]
        set index 2
        foreach {name cell node branch behind text} $sources {
            dict set current $state $name [lindex $columns $index]
            incr index
        }
    }
    set names_all [list pad {*}[dict keys $names]]
    set difference [dict create]
    foreach name $names_all {
        dict set difference $name [subtract [dict get $current onhigh $name] [dict get $current disabled $name]]
    }

    set difference_pad [dict get $difference pad]

    # Kirchhoff sums: each node against the branches behind it
    set children [dict create]
    set texts [dict create]
    foreach {name cell node branch behind text} $sources {
        dict lappend children $behind $name
        dict set texts $name $text
    }
    set report {}
    lappend report "deck $deck" "netlist $copy" "step $step V, [llength $volts] points, date [clock format [clock seconds]]"
    foreach state $states {
        lassign [dict get $cpu $state] seconds wall
        lappend report "ngspice $state: $seconds s CPU, $wall s wall"
    }
    lappend report "" "Kirchhoff: largest |parent - sum of branches behind it|, whole sweep and 0 to $vddio V"
    foreach state $states {
        dict for {parent kids} $children {
            set sum [add [lmap kid $kids {dict get $current $state $kid}]]
            set residual [subtract [dict get $current $state $parent] $sum]
            lassign [largest $volts $residual] whole where
            lassign [largest $volts $residual 0 $vddio] window inside
            lappend report "  $state $parent = [join $kids " + "]: [pa $whole] pA at [volt $where] V, [pa $window] pA in the window"
        }
    }
    lappend report "" "Kirchhoff at single points, current into the pad against the sum of the branches on it (mA)"
    foreach state $states {
        foreach voltage {-8 -0.6 0 1.65 3.3 11} {
            set pad [at $volts [dict get $current $state pad] $voltage]
            set sum 0.0
            foreach kid [dict get $children pad] {
                set sum [expr {$sum + [at $volts [dict get $current $state $kid] $voltage]}]
            }
            lappend report "  $state $voltage V: pad [ma $pad], sum [ma $sum], difference [pa [expr {$pad - $sum}]] pA"
        }
    }

    # Built deck's 10 mV sweeps at the shared points
    set cached [file dirname $deck]
    lappend report "" "against the built deck's 10 mV sweeps at the shared points"
    set built [dict create]
    foreach state $states {
        set path [file join $cached $state.txt]
        if {![file isfile $path]} {
            lappend report "  $state: $path is missing, not compared"
            continue
        }
        set points [read_cached $path]
        dict set built $state [lmap v $volts {
            set key [expr {round($v * 100)}]
            if {![dict exists $points $key]} {
                fail "$path: no point at [volt $v] V"
            }
            expr {-[dict get $points $key]}
        }]
        set change [subtract [dict get $current $state pad] [dict get $built $state]]
        lassign [largest $volts $change] worst where
        set there [at $volts [dict get $built $state] $where]
        lappend report "  $state pad current: largest difference [ma $worst] mA at [volt $where] V, where the pad carries [ma $there] mA"
    }
    if {[dict size $built] == [llength $states]} {
        set change [subtract $difference_pad [subtract [dict get $built onhigh] [dict get $built disabled]]]
        lassign [largest $volts $change] worst where
        lassign [largest $volts $change 0 $vddio] window inside
        lappend report "  pad difference: largest change [ma $worst] mA at [volt $where] V, [pa $window] pA in 0 to $vddio V"
        foreach voltage {-8 -0.6} {
            lappend report "  built pad difference at $voltage V: [ma [expr {[at $volts [dict get $built onhigh] $voltage] - [at $volts [dict get $built disabled] $voltage]}]] mA"
        }
    }

    # Figures
    lappend report ""
    foreach {name label} {weak "weak branch" weak_pu "weak pull-up FETs"} {
        set on [dict get $current onhigh $name]
        lassign [against $on 1] steps size
        lappend report "$label on-high at -8 V: [ma [at $volts $on -8]] mA, at 0 V: [ma [at $volts $on 0]] mA; steps against rising current: $steps (largest [pa $size] pA)"
    }
    lappend report "weak pull-down FET disabled at -8 V: [ma [at $volts [dict get $current disabled weak_pd] -8]] mA, on-high [ma [at $volts [dict get $current onhigh weak_pd] -8]] mA"
    set weak [dict get $difference weak]
    lassign [against $weak 1] steps size
    lassign [largest $volts $weak -1e9 0] peak where
    lappend report "weak branch on-high minus disabled: [ma [at $volts $weak -8]] mA at -8 V, [ma $peak] mA at [volt $where] V (largest below 0 V); steps against: $steps (largest [pa $size] pA)"
    lassign [largest $volts [dict get $difference slow] -1e9 0] slow where
    lappend report "slow branch difference below 0 V: largest [ma $slow] mA at [volt $where] V, [ma [at $volts [dict get $difference slow] -8]] mA at -8 V"
    foreach voltage {-8 -0.6 0 1.65 3.3 11} {
        set line "at $voltage V, on-high minus disabled (mA):"
        foreach name {pad r250 weak slow weak_pu weak_pd slow_pu slow_pd} {
            append line " $name [ma [at $volts [dict get $difference $name] $voltage]]"
        }
        lappend report $line
    }
    set sum [add [lmap kid [dict get $children pad] {dict get $difference $kid}]]
    foreach {label others} [list "sum of branches on the pad" $sum \
            "weak branch" [dict get $difference weak] \
            "weak and slow branches" [add [list [dict get $difference weak] [dict get $difference slow]]]] {
        set rest [subtract $difference_pad $others]
        lassign [largest $volts $rest 0 $vddio] worst where
        lassign [largest $volts $rest] whole there
        lappend report "pad difference minus $label: largest [pa $worst] pA at [volt $where] V in 0 to $vddio V, [ma $whole] mA at [volt $there] V over the sweep"
    }

    # The pull-up's current into the pad rises with the pad voltage, so each
    # curve is fitted nondecreasing on the 50 mV points
    lappend report "" "nondecreasing least-squares fit of on-high minus disabled: largest change, as a share of the curve's largest current"
    foreach {label values} [list pad $difference_pad weak [dict get $difference weak] \
            "pad less the slow branch" [subtract $difference_pad [dict get $difference slow]]] {
        lassign [largest $volts $values] peak
        lassign [largest $volts [subtract [copadscan::iv::monotone_fit $values 1] $values]] change where
        lappend report [format "  %-24s %.4f mA at %s V, %.2f%% of %.4f mA" $label [expr {$change * 1e3}] [volt $where] [expr {100 * abs($change / $peak)}] [expr {abs($peak) * 1e3}]]
    }

    # Per branch: the largest difference, the branch's own current there, the
    # largest difference relative to the branch's current, and the largest
    # difference between 0 and VDDIO. ngspice's RELTOL of 1e-3 bounds the
    # relative change of two solutions of one circuit.
    lappend report "" "on-high minus disabled per branch: largest (mA) where, on-high current there (mA), largest relative to the branch's current (over 1 uA), largest in 0 to $vddio V (pA)"
    foreach name $names_all {
        set values [dict get $difference $name]
        lassign [largest $volts $values] whole where
        lassign [largest $volts $values 0 $vddio] window inside
        set ratio 0.0
        foreach value $values on [dict get $current onhigh $name] off [dict get $current disabled $name] {
            set size [expr {max(abs($on), abs($off))}]
            if {$size > 1e-6} {
                set ratio [expr {max($ratio, abs($value) / $size)}]
            }
        }
        set own [at $volts [dict get $current onhigh $name] $where]
        set text [expr {$name eq "pad" ? "current into the pad" : [dict get $texts $name]}]
        lappend report [format "  %-12s %11.4g at %6s V  %12s  %9.2e  %14s  %s" $name [expr {$whole * 1e3}] [volt $where] [ma $own] $ratio [pa $window] $text]
    }

    # Table of every point
    set head [list volts {*}[lmap n $names_all {string cat $n _onhigh}] {*}[lmap n $names_all {string cat $n _disabled}] {*}[lmap n $names_all {string cat $n _difference}]]
    set rows [list [join $head \t]]
    set index 0
    foreach v $volts {
        set row [list $v]
        foreach table [list [dict get $current onhigh] [dict get $current disabled] $difference] {
            foreach name $names_all {
                lappend row [lindex [dict get $table $name] $index]
            }
        }
        lappend rows [join $row \t]
        incr index
    }
    copadscan::write_file [file join $out branches.tsv] [join $rows \n]\n
    copadscan::write_file [file join $out summary.txt] [join $report \n]\n
    puts [join $report \n]
}

if {[catch {weak_branches::main $argv} message]} {
    puts stderr $message
    exit 1
}
