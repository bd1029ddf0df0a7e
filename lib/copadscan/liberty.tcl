# Liberty reader for the kit's pad timing files
#
# A file is cut into tokens by one regular expression and parsed into a tree
# of groups, simple attributes and complex attributes, each with its line.
# The queries below walk that tree. Every node is a list
# {kind name value line children}, kind being group, simple or complex; value
# holds a simple attribute's value or the argument list of the other two, with
# surrounding quotes removed.
namespace eval copadscan::liberty {
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|/\*|"[^"]*"|"|\\\n|\n|[(){};:,]|(?:[^\s(){};:,"\\/]|/(?!\*))+|\S}
}

proc copadscan::liberty::read {path} {
    if {![file isfile $path]} {
        copadscan::fail liberty "$path:0: no such file"
    }
    if {[catch {copadscan::read_file $path} text]} {
        copadscan::fail liberty "$path:0: cannot read: $text"
    }
    set tokens [tokenize $path $text]
    set library [parse $path $tokens]
    return [dict create path $path tree $library]
}

# Tokens
# The result is a flat list of token and line pairs, with layout gone.
proc copadscan::liberty::tokenize {path text} {
    variable token_pattern
    set tokens {}
    set line 1
    foreach token [regexp -all -inline $token_pattern $text] {
        set first [string index $token 0]
        if {$token eq "\n" || $token eq "\\\n"} {
            incr line
        } elseif {$first eq "\""} {
            if {$token eq "\""} {
                copadscan::fail liberty "$path:$line: string never closed"
            }
            lappend tokens $token $line
            incr line [regexp -all {\n} $token]
        } elseif {[string match {/\**} $token]} {
            if {$token eq "/*"} {
                copadscan::fail liberty "$path:$line: comment never closed"
            }
            incr line [regexp -all {\n} $token]
        } else {
            lappend tokens $token $line
        }
    }
    return $tokens
}

# Parser
proc copadscan::liberty::parse {path tokens} {
    set position 0
    set count [llength $tokens]
    set stack {}
    set children {}

    while {$position < $count} {
        set token [lindex $tokens $position]
        set line [lindex $tokens $position+1]
        incr position 2

        if {$token eq "\}"} {
            if {[llength $stack] == 0} {
                copadscan::fail liberty "$path:$line: '\}' with no group open"
            }
            lassign [lindex $stack end] name arguments opened outer
            set stack [lrange $stack 0 end-1]
            set node [list group $name $arguments $opened $children]
            set children $outer
            lappend children $node
            continue
        }

        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $token]} {
            copadscan::fail liberty "$path:$line: expected a statement, found '[string trim $token]'"
        }
        set name $token
        set next [lindex $tokens $position]

        # Simple attribute
        if {$next eq ":"} {
            set value [lindex $tokens $position+2]
            set end [lindex $tokens $position+4]
            if {![value_token $value] || $end ne ";"} {
                copadscan::fail liberty "$path:$line: attribute $name is not 'name : value ;'"
            }
            lappend children [list simple $name [unquote $value] $line {}]
            incr position 6
            continue
        }

        # Complex attribute or group
        if {$next ne "("} {
            copadscan::fail liberty "$path:$line: expected ':' or '(' after $name"
        }
        incr position 2
        set arguments {}
        if {[lindex $tokens $position] eq ")"} {
            incr position 2
        } else {
            while 1 {
                set argument [lindex $tokens $position]
                set separator [lindex $tokens $position+2]
                if {![value_token $argument] || $separator ni {, )}} {
                    copadscan::fail liberty "$path:$line: arguments of $name are not a comma-separated list"
                }
                lappend arguments [unquote $argument]
                incr position 4
                if {$separator eq ")"} {
                    break
                }
            }
        }
        set next [lindex $tokens $position]
        if {$next eq ";"} {
            lappend children [list complex $name $arguments $line {}]
            incr position 2
        } elseif {$next eq "\{"} {
            lappend stack [list $name $arguments $line $children]
            set children {}
            incr position 2
        } else {
            copadscan::fail liberty "$path:$line: $name (...) is followed by neither ';' nor '\{'"
        }
    }

    if {[llength $stack] > 0} {
        set last [expr {$count > 0 ? [lindex $tokens end] : 1}]
        lassign [lindex $stack end] name - opened
        copadscan::fail liberty "$path:$last: end of file inside group $name opened at line $opened"
    }
    if {[llength $children] != 1 || [lindex $children 0 0] ne "group" || [lindex $children 0 1] ne "library"} {
        copadscan::fail liberty "$path:1: the file is not one library group"
    }
    return [lindex $children 0]
}

proc copadscan::liberty::value_token {token} {
    return [expr {$token ne "" && [string first $token "(){};:,"] < 0}]
}

# Quoted values lose their quotes, and a backslash and newline inside a
# string is a continuation, not text.
proc copadscan::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string map [list \\\n ""] [string range $token 1 end-1]]
    }
    return $token
}

# Tree access
proc copadscan::liberty::groups {node name} {
    set found {}
    foreach child [lindex $node 4] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] eq $name} {
            lappend found $child
        }
    }
    return $found
}

# Simple attributes of one group as a dict name -> {value line}. A name set
# twice in one group fails.
proc copadscan::liberty::simple_attributes {path node} {
    set attributes [dict create]
    foreach child [lindex $node 4] {
        lassign $child kind name value line
        if {$kind ne "simple"} {
            continue
        }
        if {[dict exists $attributes $name]} {
            copadscan::fail liberty "$path:$line: $name set twice in [lindex $node 1] at line [lindex $node 3]"
        }
        dict set attributes $name [list $value $line]
    }
    return $attributes
}

proc copadscan::liberty::number {path line name value} {
    if {![string is double -strict $value]} {
        copadscan::fail liberty "$path:$line: $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc copadscan::liberty::required {path node attributes name} {
    if {![dict exists $attributes $name]} {
        copadscan::fail liberty "$path:[lindex $node 3]: [lindex $node 1] has no $name"
    }
    return [dict get $attributes $name]
}

# Library
proc copadscan::liberty::library {lib} {
    set path [dict get $lib path]
    set tree [dict get $lib tree]
    set attributes [simple_attributes $path $tree]
    set result [dict create name [lindex $tree 2 0]]

    foreach name {nom_temperature nom_voltage} {
        lassign [required $path $tree $attributes $name] value line
        dict set result $name [number $path $line $name $value]
    }

    set rails [dict create]
    foreach child [lindex $tree 4] {
        lassign $child kind name arguments line
        if {$kind ne "complex" || $name ne "voltage_map"} {
            continue
        }
        if {[llength $arguments] != 2} {
            copadscan::fail liberty "$path:$line: voltage_map takes a rail and a voltage"
        }
        lassign $arguments rail volts
        if {[dict exists $rails $rail]} {
            copadscan::fail liberty "$path:$line: voltage_map of $rail given twice"
        }
        dict set rails $rail [number $path $line "voltage_map of $rail" $volts]
    }
    if {[dict size $rails] == 0} {
        copadscan::fail liberty "$path:[lindex $tree 3]: library has no voltage_map"
    }
    dict set result voltage_map $rails

    set conditions [dict create]
    foreach group [groups $tree operating_conditions] {
        set name [lindex $group 2 0]
        if {[llength [lindex $group 2]] != 1} {
            copadscan::fail liberty "$path:[lindex $group 3]: operating_conditions takes one name"
        }
        if {[dict exists $conditions $name]} {
            copadscan::fail liberty "$path:[lindex $group 3]: operating_conditions $name given twice"
        }
        set attributes [simple_attributes $path $group]
        foreach key {process temperature voltage} {
            lassign [required $path $group $attributes $key] value line
            dict set conditions $name $key [number $path $line $key $value]
        }
    }
    if {[dict size $conditions] == 0} {
        copadscan::fail liberty "$path:[lindex $tree 3]: library has no operating_conditions"
    }
    dict set result operating_conditions $conditions
    return $result
}

# Cells and pins
proc copadscan::liberty::cell {lib name} {
    set path [dict get $lib path]
    set tree [dict get $lib tree]
    set found [lsearch -all -inline -exact -index 2 [groups $tree cell] [list $name]]
    if {[llength $found] == 0} {
        copadscan::fail liberty "$path:[lindex $tree 3]: library has no cell $name"
    }
    if {[llength $found] > 1} {
        copadscan::fail liberty "$path:[lindex $found 1 3]: cell $name given twice"
    }
    return [lindex $found 0]
}

# Names in a pin group, with a bus range such as DM[2:0] expanded
proc copadscan::liberty::expand {name} {
    if {![regexp {^(.*)\[([0-9]+):([0-9]+)\]$} $name -> base from to]} {
        return [list $name]
    }
    set step [expr {$from <= $to ? 1 : -1}]
    set names {}
    for {set bit $from} {$bit != $to + $step} {incr bit $step} {
        lappend names $base\[$bit\]
    }
    return $names
}

# Every pin of a cell in file order, as a list of name and record pairs. A
# record holds the pin group, its line, and the enclosing bus or bundle group
# (empty for a plain pin). pg_pin groups are not pins.
proc copadscan::liberty::pin_records {lib cellname} {
    set path [dict get $lib path]
    set cell [cell $lib $cellname]
    set records {}
    foreach child [lindex $cell 4] {
        lassign $child kind name arguments line
        if {$kind ne "group"} {
            continue
        }
        switch -- $name {
            pin {
                foreach argument $arguments {
                    foreach pin [expand $argument] {
                        lappend records $pin [list $child $line {}]
                    }
                }
            }
            bus - bundle {
                set inner [groups $child pin]
                if {[llength $inner] == 0} {
                    copadscan::fail liberty "$path:$line: $name [lindex $arguments 0] has no pin groups"
                }
                foreach group $inner {
                    foreach argument [lindex $group 2] {
                        foreach pin [expand $argument] {
                            lappend records $pin [list $group [lindex $group 3] $child]
                        }
                    }
                }
            }
        }
    }

    set seen [dict create]
    foreach {pin record} $records {
        if {[dict exists $seen $pin]} {
            copadscan::fail liberty "$path:[lindex $record 1]: pin $pin of $cellname given twice, first at line [dict get $seen $pin]"
        }
        dict set seen $pin [lindex $record 1]
    }
    return $records
}

proc copadscan::liberty::pin_record {lib cellname pin} {
    set records [pin_records $lib $cellname]
    if {![dict exists $records $pin]} {
        set path [dict get $lib path]
        set line [lindex [cell $lib $cellname] 3]
        copadscan::fail liberty "$path:$line: cell $cellname has no pin $pin"
    }
    return [dict get $records $pin]
}

proc copadscan::liberty::pins {lib cellname} {
    return [dict keys [pin_records $lib $cellname]]
}

# A bus bit takes the attributes of its bus, then its own.
proc copadscan::liberty::pin {lib cellname pin} {
    set path [dict get $lib path]
    lassign [pin_record $lib $cellname $pin] group line container
    set result [dict create]
    if {$container ne ""} {
        dict for {name entry} [simple_attributes $path $container] {
            if {$name ne "bus_type"} {
                dict set result $name [lindex $entry 0]
            }
        }
    }
    dict for {name entry} [simple_attributes $path $group] {
        dict set result $name [lindex $entry 0]
    }
    return $result
}

proc copadscan::liberty::input_domains {lib cellname} {
    set path [dict get $lib path]
    set domains [dict create]
    foreach {pin record} [pin_records $lib $cellname] {
        set attributes [pin $lib $cellname $pin]
        if {![dict exists $attributes direction]} {
            copadscan::fail liberty "$path:[lindex $record 1]: pin $pin has no direction"
        }
        if {[dict get $attributes direction] ne "input"} {
            continue
        }
        if {![dict exists $attributes related_power_pin]} {
            copadscan::fail liberty "$path:[lindex $record 1]: input $pin has no related_power_pin"
        }
        dict set domains $pin [dict get $attributes related_power_pin]
    }
    return $domains
}

# Timing arcs
# related_pin may name several pins separated by spaces, and the filter
# matches any of them. A missing timing_sense is returned as "".
proc copadscan::liberty::arcs {lib cellname pin {related ""}} {
    set path [dict get $lib path]
    lassign [pin_record $lib $cellname $pin] group line container
    set timings {}
    if {$container ne ""} {
        set timings [groups $container timing]
    }
    lappend timings {*}[groups $group timing]

    set arcs {}
    foreach timing $timings {
        set attributes [simple_attributes $path $timing]
        set line [lindex $timing 3]
        set arc [dict create related_pin [lindex [required $path $timing $attributes related_pin] 0]]
        foreach {name absent} {timing_type combinational timing_sense "" when ""} {
            if {[dict exists $attributes $name]} {
                dict set arc $name [lindex [dict get $attributes $name] 0]
            } else {
                dict set arc $name $absent
            }
        }
        dict set arc line $line
        if {$related ne "" && $related ni [dict get $arc related_pin]} {
            continue
        }
        lappend arcs $arc
    }
    return $arcs
}

# When conditions
# Only a conjunction of pins and negated pins is accepted, since a caller
# turns it into one setting per pin.
proc copadscan::liberty::when_settings {when} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?|\S} $when]
    if {[llength $tokens] == 0} {
        copadscan::fail liberty "when \"$when\": empty condition"
    }
    set settings [dict create]
    set depth 0
    set expect literal
    set negated 0
    foreach token $tokens {
        if {$expect eq "literal"} {
            if {$token eq "("} {
                if {$negated} {
                    copadscan::fail liberty "when \"$when\": a negated group is not a conjunction of pins"
                }
                incr depth
                continue
            }
            if {$token eq "!"} {
                if {$negated} {
                    copadscan::fail liberty "when \"$when\": double negation"
                }
                set negated 1
                continue
            }
            if {![regexp {^[A-Za-z_]} $token]} {
                copadscan::fail liberty "when \"$when\": expected a pin, found '$token'"
            }
            set level [expr {$negated ? 0 : 1}]
            if {[dict exists $settings $token] && [dict get $settings $token] != $level} {
                copadscan::fail liberty "when \"$when\": $token is required both high and low"
            }
            dict set settings $token $level
            set negated 0
            set expect operator
        } else {
            switch -- $token {
                & {
                    set expect literal
                }
                ) {
                    if {[incr depth -1] < 0} {
                        copadscan::fail liberty "when \"$when\": unbalanced ')'"
                    }
                }
                | - + - ^ {
                    copadscan::fail liberty "when \"$when\": '$token' makes it more than a conjunction of pins"
                }
                default {
                    copadscan::fail liberty "when \"$when\": expected '&', found '$token'"
                }
            }
        }
    }
    if {$expect eq "literal"} {
        copadscan::fail liberty "when \"$when\": ends without a pin"
    }
    if {$depth != 0} {
        copadscan::fail liberty "when \"$when\": unbalanced '('"
    }
    return $settings
}

# Function values
# A recursive descent over the Liberty operators: ! and ' negate, & * and a
# space are AND, ^ is XOR, | and + are OR, in that order of binding.
proc copadscan::liberty::evaluate {function levels} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?|[01]|\S} $function]
    if {[llength $tokens] == 0} {
        copadscan::fail liberty "function \"$function\": empty"
    }
    set position 0
    set value [Or $function $tokens position $levels]
    if {$position < [llength $tokens]} {
        copadscan::fail liberty "function \"$function\": unexpected '[lindex $tokens $position]'"
    }
    return $value
}

proc copadscan::liberty::Or {function tokens positionVar levels} {
    upvar 1 $positionVar position
    set value [Xor $function $tokens position $levels]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set value [expr {$value | [Xor $function $tokens position $levels]}]
    }
    return $value
}

proc copadscan::liberty::Xor {function tokens positionVar levels} {
    upvar 1 $positionVar position
    set value [And $function $tokens position $levels]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set value [expr {$value ^ [And $function $tokens position $levels]}]
    }
    return $value
}

proc copadscan::liberty::And {function tokens positionVar levels} {
    upvar 1 $positionVar position
    set value [Unary $function $tokens position $levels]
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token in {| + ^ ) '}} {
            break
        }
        set value [expr {$value & [Unary $function $tokens position $levels]}]
    }
    return $value
}

proc copadscan::liberty::Unary {function tokens positionVar levels} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [expr {![Unary $function $tokens position $levels]}]
    }
    if {$token eq "("} {
        set value [Or $function $tokens position $levels]
        if {[lindex $tokens $position] ne ")"} {
            copadscan::fail liberty "function \"$function\": unbalanced '('"
        }
        incr position
    } elseif {$token in {0 1}} {
        set value $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $levels $token]} {
            copadscan::fail liberty "function \"$function\": no level for $token"
        }
        set value [dict get $levels $token]
        if {$value ni {0 1}} {
            copadscan::fail liberty "function \"$function\": level of $token is '$value', not 0 or 1"
        }
    } elseif {$token eq ""} {
        copadscan::fail liberty "function \"$function\": ends where a pin is expected"
    } else {
        copadscan::fail liberty "function \"$function\": expected a pin, found '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set value [expr {!$value}]
    }
    return $value
}

# Kit paths
proc copadscan::liberty::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        copadscan::fail liberty "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc copadscan::liberty::path {cellname condition} {
    return [file join [kit_root] sky130A libs.ref sky130_fd_io lib ${cellname}_$condition.lib]
}
