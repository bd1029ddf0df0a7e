# Netgen comparison of a pad's unmerged layout extraction against its
# schematic. One netgen run compares the two under the kit's rules with the
# loose tolerances tightened to 1 %. Devices, nets and pins must match, and
# each property difference netgen reports must fall under a declared one.
namespace eval copadscan::compare {
    variable keys {model property schematic layout reason}

    # Unmatched nets, devices or classes named in a message, per side
    variable shown 6

    variable nomatch {{(no matching net)} {(no matching element)} {(no matching pin)}
        {(no matching parameter)} {(no matching instance)}}
}

proc copadscan::compare::run {layout schematic cell differences folder} {
    set declared [declarations $differences]
    foreach path [list $layout $schematic] {
        if {![file isfile $path]} {
            copadscan::fail compare "$path: no such file"
        }
    }
    set netgen [Netgen]

    file mkdir $folder
    set setup [file join $folder setup.tcl]
    set report [file join $folder comparison.out]
    set json [file join $folder comparison.json]
    set log [file join $folder netgen.log]
    file delete $report $json $log
    copadscan::write_file $setup [Setup]

    # netgen evaluates its command line as Tcl, so each file and cell pair
    # goes as a proper list.
    set failed [catch {
        exec $netgen -batch lvs [list $layout $cell] [list $schematic $cell] $setup $report -json 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output "" output
    copadscan::write_file $log $output\n
    if {$failed || ![regexp -line {^LVS Done\.$} $output]} {
        copadscan::fail compare "netgen ended in error comparing $layout with $schematic for $cell: [Error_line $output] (log $log)"
    }
    if {![file isfile $report]} {
        copadscan::fail compare "netgen wrote no report $report (log $log)"
    }

    set top [read_top $json $cell]
    Check_match $top $json [Final_result $report] "$layout does not match $schematic for $cell." $report
    set found [Differences $top $json]
    set sorted [Sort $found $declared]
    set unplaced [dict get $sorted unplaced]
    if {[llength $unplaced] > 0} {
        set first [lindex $unplaced 0]
        copadscan::fail compare "$layout against $schematic for $cell: [dict get $first schematic] has [dict get $first property] [dict get $first layout_value] in the layout against [dict get $first schematic_value] in the schematic, which no declared difference covers (layout device [dict get $first layout]). Other undeclared differences: [expr {[llength $unplaced] - 1}]. Report: $report"
    }

    set unused {}
    for {set index 0} {$index < [llength $declared]} {incr index} {
        if {$index ni [dict get $sorted used]} {
            lappend unused $index
        }
    }
    # Counts are equal on both sides by now, and each side's stays on record
    lassign [dict get $top counts] layoutDevices schematicDevices
    lassign [dict get $top nets] layoutNets schematicNets
    return [dict create cell $cell devices $layoutDevices nets $layoutNets \
        layout [dict create devices $layoutDevices nets $layoutNets] \
        schematic [dict create devices $schematicDevices nets $schematicNets] \
        pins [llength [lindex [dict get $top pins] 0]] \
        differences [dict get $sorted placed] unused $unused \
        setup $setup report $report json $json log $log]
}

# Declared differences

# Each declaration comes back with its bounds parsed. An optional key 'where'
# names its place in the pad spec and leads its messages.
proc copadscan::compare::declarations {differences} {
    variable keys
    set declared {}
    set index 0
    foreach item $differences {
        set name "declared difference at index $index"
        if {[catch {dict size $item}]} {
            copadscan::fail compare "$name is not a dict of keys and values: $item"
        }
        if {[dict exists $item where]} {
            set name "[dict get $item where]: $name"
        }
        foreach key $keys {
            if {![dict exists $item $key]} {
                copadscan::fail compare "$name has no $key"
            }
        }
        foreach key [dict keys $item] {
            if {$key ni $keys && $key ne "where"} {
                copadscan::fail compare "$name has the unknown key $key"
            }
        }

        set model [string trim [dict get $item model]]
        if {$model eq ""} {
            copadscan::fail compare "$name has an empty model"
        }
        set property [string tolower [dict get $item property]]
        if {$property ni {w l}} {
            copadscan::fail compare "$name has property '[dict get $item property]', which is neither w nor l"
        }
        set schematic [Decimal [dict get $item schematic]]
        if {$schematic eq ""} {
            copadscan::fail compare "$name has schematic value '[dict get $item schematic]', which is not a number"
        }
        set bounds [dict get $item layout]
        if {[catch {llength $bounds} size] || $size != 2} {
            copadscan::fail compare "$name has layout '$bounds', which is not a pair LOW HIGH"
        }
        lassign $bounds low high
        foreach bound [list $low $high] {
            if {[Decimal $bound] eq ""} {
                copadscan::fail compare "$name has layout bound '$bound', which is not a number"
            }
        }
        if {[Order [Decimal $low] [Decimal $high]] > 0} {
            copadscan::fail compare "$name has layout bounds $low above $high"
        }
        if {[string trim [dict get $item reason]] eq ""} {
            copadscan::fail compare "$name has an empty reason"
        }

        lappend declared [dict create model $model property $property \
            schematic $schematic low [Decimal $low] high [Decimal $high]]
        incr index
    }
    return $declared
}

# A plain decimal number as {digits exponent}, its value digits * 10**exponent,
# or "" for any other text. Values are compared in this form, so a bound holds
# exactly at the digits printed.
proc copadscan::compare::Decimal {text} {
    if {![regexp {^\s*([-+]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?\s*$} $text -> sign whole fraction exponent]
        || "$whole$fraction" eq ""} {
        return ""
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    set power [expr {($exponent eq "" ? 0 : [scan $exponent %d]) - [string length $fraction]}]
    if {abs($power) > 60} {
        return ""
    }
    return [list [expr {$sign eq "-" ? -$digits : $digits}] $power]
}

proc copadscan::compare::Order {left right} {
    lassign $left leftDigits leftPower
    lassign $right rightDigits rightPower
    set power [expr {min($leftPower, $rightPower)}]
    set a [expr {$leftDigits * 10**($leftPower - $power)}]
    set b [expr {$rightDigits * 10**($rightPower - $power)}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# Netgen run

# PATH is searched here rather than by auto_execok, which keeps its first
# answer for the life of the interpreter.
proc copadscan::compare::Netgen {} {
    set path [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    foreach directory [split $path :] {
        if {$directory eq ""} {
            continue
        }
        set candidate [file join $directory netgen]
        if {[file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    copadscan::fail compare "netgen is not on PATH ('$path')"
}

# The kit's setup, then tolerances of 1 % where the kit allows more
proc copadscan::compare::Setup {} {
    set kit [file join [copadscan::liberty::kit_root] sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file isfile $kit]} {
        copadscan::fail compare "$kit: no such file"
    }
    return [string map [list @KIT@ [list $kit]] {# Kit rules, then tolerances of 1 % where the kit allows more
source @KIT@

# Metal resistors
# The kit allows 1000 % on W and L, which hides the option tokens' widths.
# Merging is turned off so that each token is compared on its own.
foreach device {
    sky130_fd_pr__res_generic_l1 sky130_fd_pr__res_generic_m1
    sky130_fd_pr__res_generic_m2 sky130_fd_pr__res_generic_m3
    sky130_fd_pr__res_generic_m4 sky130_fd_pr__res_generic_m5
} {
    foreach circuit {1 2} {
        if {[lsearch [set cells$circuit] $device] >= 0} {
            property "-circuit$circuit $device" series disable
            property "-circuit$circuit $device" parallel disable
            property "-circuit$circuit $device" tolerance {w 0.01} {l 0.01}
        }
    }
}

# ESD transistors
# The kit allows 7 % on W, which hides 5.57 um against 5.4 um.
foreach device {sky130_fd_pr__esd_nfet_g5v0d10v5 sky130_fd_pr__esd_pfet_g5v0d10v5} {
    foreach circuit {1 2} {
        if {[lsearch [set cells$circuit] $device] >= 0} {
            property "-circuit$circuit $device" tolerance {w 0.01} {l 0.01}
        }
    }
}

# Diodes, 2 % on area and perimeter in the kit
foreach device {
    sky130_fd_pr__diode_pw2nd_05v5 sky130_fd_pr__diode_pw2nd_05v5_lvt
    sky130_fd_pr__diode_pw2nd_05v5_nvt sky130_fd_pr__diode_pd2nw_05v5
    sky130_fd_pr__diode_pd2nw_05v5_lvt sky130_fd_pr__diode_pd2nw_05v5_hvt
    sky130_fd_pr__diode_pw2nd_11v0 sky130_fd_pr__diode_pd2nw_11v0
} {
    foreach circuit {1 2} {
        if {[lsearch [set cells$circuit] $device] >= 0} {
            property "-circuit$circuit $device" tolerance {area 0.01} {perim 0.01}
        }
    }
}
}]
}

# The first line of netgen's output that reads as an error, else its last line
proc copadscan::compare::Error_line {output} {
    set last "no output"
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {error|cannot|no file|not found|same netlist} $line]} {
            return $line
        }
        if {$line ne ""} {
            set last $line
        }
    }
    return $last
}

proc copadscan::compare::Final_result {report} {
    set text [copadscan::read_file $report]
    if {![regexp -line {^Final result:\s*(.*)$} $text -> result]} {
        copadscan::fail compare "$report has no 'Final result' line"
    }
    return [string trim $result]
}

# Netgen's JSON

# The JSON text as a Tcl value. tcllib's parser skips text it cannot read as
# a token and stops after the first value, so both are checked here first,
# with tcllib's own token expression so that the two agree on tokens.
proc copadscan::compare::read_json {path} {
    package require json
    if {![file isfile $path]} {
        copadscan::fail compare "$path: no such file"
    }
    set text [copadscan::read_file $path]
    if {[string trim $text] eq ""} {
        copadscan::fail compare "$path: empty, no JSON"
    }
    set tokens [regexp -all -inline -indices -- $::json::tokenREv $text]
    set start 0
    set end [string length $text]
    foreach token [concat $tokens [list [list $end $end]]] {
        set gap [string range $text $start [expr {[lindex $token 0] - 1}]]
        if {[string trim $gap] ne ""} {
            set offset [expr {$start + [string length $gap] - [string length [string trimleft $gap]]}]
            set excerpt [lindex [split [string range $text $offset [expr {$offset + 19}]] \n] 0]
            copadscan::fail compare "$path:[Line $text $offset]: not valid JSON at '$excerpt'"
        }
        set start [expr {[lindex $token 1] + 1}]
    }
    if {[catch {json::many-json2dict $text} values]} {
        copadscan::fail compare "$path:[Error_token_line $text $tokens $values]: not valid JSON ($values)"
    }
    if {[llength $values] != 1} {
        copadscan::fail compare "$path: [llength $values] JSON values, netgen writes one"
    }
    return [lindex $values 0]
}

# The line of the token a parse error names. tcllib counts some errors at
# the token and some at the one after it, so both are tried against the
# token's text. An error at the end of the text is on its last line.
proc copadscan::compare::Error_token_line {text tokens message} {
    if {[regexp {unexpected token "(.*)" at position ([0-9]+)} $message -> token position]} {
        foreach index [list [expr {$position - 1}] $position] {
            if {$index >= 0 && $index < [llength $tokens]
                    && [string range $text {*}[lindex $tokens $index]] eq $token} {
                return [Line $text [lindex $tokens $index 0]]
            }
        }
    }
    return [Line $text [string length [string trimright $text]]]
}

proc copadscan::compare::Line {text offset} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# The comparison of the top cell, the last of netgen's list, with its device
# counts summed per side under the key counts. Each earlier comparison, of a
# device class, must have matched its pins.
proc copadscan::compare::read_top {path cell} {
    set circuits [read_json $path]
    if {[llength $circuits] == 0} {
        copadscan::fail compare "$path: no comparison"
    }
    set index 0
    foreach circuit $circuits {
        if {[catch {dict size $circuit}]} {
            copadscan::fail compare "$path: comparison $index is not an object"
        }
        incr index
    }
    set top [lindex $circuits end]
    foreach key {name devices nets badnets badelements pins} {
        if {![dict exists $top $key]} {
            copadscan::fail compare "$path: the last comparison has no '$key'"
        }
    }
    set names [dict get $top name]
    if {[llength $names] != 2 || [string tolower [lindex $names 0]] ne [string tolower $cell]
            || [string tolower [lindex $names 1]] ne [string tolower $cell]} {
        copadscan::fail compare "$path: the last comparison is of '[lindex $names 0]' against '[lindex $names 1]', not $cell"
    }

    set nets [dict get $top nets]
    if {[llength $nets] != 2 || ![string is integer -strict [lindex $nets 0]]
            || ![string is integer -strict [lindex $nets 1]]} {
        copadscan::fail compare "$path: nets '$nets' are not two counts"
    }
    if {[llength [dict get $top devices]] != 2} {
        copadscan::fail compare "$path: devices are not two lists"
    }
    set counts {}
    set classes {}
    foreach side [dict get $top devices] {
        set total 0
        set perClass [dict create]
        foreach entry $side {
            lassign $entry class count
            if {[llength $entry] != 2 || ![string is integer -strict $count]} {
                copadscan::fail compare "$path: device entry '$entry' is not a class and a count"
            }
            if {$class ne "(no matching element)"} {
                dict incr perClass $class $count
                incr total $count
            }
        }
        lappend counts $total
        lappend classes $perClass
    }
    dict set top counts $counts
    dict set top classes $classes

    foreach key {pins badnets badelements} {
        if {[catch {llength [dict get $top $key]}]} {
            copadscan::fail compare "$path: '$key' is not a list"
        }
    }
    if {[llength [dict get $top pins]] != 2} {
        copadscan::fail compare "$path: pins are not two lists"
    }
    dict set top earlier [lrange $circuits 0 end-1]
    return $top
}

# Devices, nets and pins

proc copadscan::compare::Check_match {top json result heading report} {
    set problems {}

    lassign [dict get $top counts] layoutDevices schematicDevices
    lassign [dict get $top classes] layoutClasses schematicClasses
    set uneven {}
    foreach class [lsort -unique [concat [dict keys $layoutClasses] [dict keys $schematicClasses]]] {
        set left [expr {[dict exists $layoutClasses $class] ? [dict get $layoutClasses $class] : 0}]
        set right [expr {[dict exists $schematicClasses $class] ? [dict get $schematicClasses $class] : 0}]
        if {$left != $right} {
            lappend uneven "$class $left against $right"
        }
    }
    if {[llength $uneven] > 0 || $layoutDevices != $schematicDevices} {
        lappend problems "Devices: $layoutDevices in the layout against $schematicDevices in the schematic ([Few $uneven])."
    }

    lassign [dict get $top nets] layoutNets schematicNets
    if {$layoutNets != $schematicNets} {
        lappend problems "Nets: $layoutNets in the layout against $schematicNets in the schematic."
    }

    # A pin counts as matched when its partner has the same name. Netgen
    # leaves some unmatched pins out of one side's list altogether.
    lassign [dict get $top pins] layoutPins schematicPins
    set unmatched [list {} {}]
    foreach left $layoutPins right $schematicPins {
        if {![string equal -nocase $left $right]} {
            foreach name [list $left $right] side {0 1} {
                if {$name ni {{(no matching pin)} {}}} {
                    lset unmatched $side end+1 $name
                }
            }
        }
    }
    set index 0
    foreach circuit [dict get $top earlier] {
        if {[dict exists $circuit pins]} {
            foreach side [dict get $circuit pins] {
                if {"(no matching pin)" in $side} {
                    lappend problems "Comparison $index before the top cell has unmatched pins: [join $side {, }]."
                    break
                }
            }
        }
        incr index
    }
    if {[llength [join $unmatched]] > 0} {
        lappend problems "Pins netgen could not match: [Sides $unmatched]."
    }

    set badnets [Names [dict get $top badnets] $json badnets]
    if {[llength [join $badnets]] > 0} {
        lappend problems "Nets netgen could not match: [Sides $badnets]."
    }
    set badelements [Names [dict get $top badelements] $json badelements]
    if {[llength [join $badelements]] > 0} {
        lappend problems "Devices netgen could not match: [Sides $badelements]."
    }

    if {[llength $problems] == 0 && $result eq "Circuits match uniquely."} {
        return
    }
    lappend problems "Netgen's result: $result"
    copadscan::fail compare "$heading [join $problems { }] Report: $report"
}

# Names of the nets or devices in netgen's bad groups, one list per side,
# in netgen's order and without repeats
proc copadscan::compare::Names {groups json key} {
    variable nomatch
    set names [list {} {}]
    foreach group $groups {
        if {[llength $group] != 2} {
            copadscan::fail compare "$json: a group of '$key' does not have two sides"
        }
        foreach side {0 1} {
            foreach entry [lindex $group $side] {
                set name [lindex $entry 0]
                if {$name ni $nomatch && $name ni [lindex $names $side]} {
                    lset names $side end+1 $name
                }
            }
        }
    }
    return $names
}

proc copadscan::compare::Sides {lists} {
    set parts {}
    foreach names $lists side {layout schematic} {
        if {[llength $names] > 0} {
            lappend parts "[Few $names] in the $side"
        }
    }
    return [join $parts ", "]
}

proc copadscan::compare::Few {names} {
    variable shown
    set text [join [lrange $names 0 [expr {$shown - 1}]] ", "]
    if {[llength $names] > $shown} {
        append text " and [expr {[llength $names] - $shown}] more"
    }
    return $text
}

# Property differences

# One entry per device pair and property, with netgen's printed values. A
# property that one side lacks has netgen's value '(no value)'.
proc copadscan::compare::Differences {top json} {
    if {![dict exists $top properties]} {
        return {}
    }
    set found {}
    set index 0
    foreach entry [dict get $top properties] {
        set where "$json: property entry $index"
        if {[llength $entry] != 2 || [llength [lindex $entry 0]] != 2 || [llength [lindex $entry 1]] != 2} {
            copadscan::fail compare "$where is not a pair of devices with their values"
        }
        lassign [lindex $entry 0] layoutDevice layoutValues
        lassign [lindex $entry 1] schematicDevice schematicValues
        if {[llength $layoutValues] != [llength $schematicValues]} {
            copadscan::fail compare "$where has [llength $layoutValues] layout values against [llength $schematicValues] schematic values"
        }
        set model [lindex [split [lindex [split $schematicDevice /] end] :] 0]
        foreach left $layoutValues right $schematicValues {
            if {[llength $left] != 2 || [llength $right] != 2} {
                copadscan::fail compare "$where has a value that is not a name and a number"
            }
            set property [lindex $left 0]
            if {$property eq "(no matching parameter)"} {
                set property [lindex $right 0]
            }
            lappend found [dict create layout $layoutDevice schematic $schematicDevice \
                model $model property [string tolower $property] \
                layout_value [lindex $left 1] schematic_value [lindex $right 1]]
        }
        incr index
    }
    return $found
}

# Differences under their first declaration, the indices of the declarations
# used, and the differences that none covers
proc copadscan::compare::Sort {found declared} {
    set placed {}
    set unplaced {}
    set used {}
    foreach difference $found {
        set schematic [Decimal [dict get $difference schematic_value]]
        set layout [Decimal [dict get $difference layout_value]]
        set match -1
        if {$schematic ne "" && $layout ne ""} {
            set index 0
            foreach declaration $declared {
                if {[string equal -nocase [dict get $declaration model] [dict get $difference model]]
                        && [dict get $declaration property] eq [dict get $difference property]
                        && [Order [dict get $declaration schematic] $schematic] == 0
                        && [Order [dict get $declaration low] $layout] <= 0
                        && [Order $layout [dict get $declaration high]] <= 0} {
                    set match $index
                    break
                }
                incr index
            }
        }
        if {$match < 0} {
            lappend unplaced $difference
            continue
        }
        dict set difference declaration $match
        lappend placed $difference
        if {$match ni $used} {
            lappend used $match
        }
    }
    return [dict create placed $placed unplaced $unplaced used $used]
}
