package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases liberty]
set good [copadscan::liberty::read [file join $cases good.lib]]
set cell sky130_fd_io__top_gpiov2
set conditions {tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00 ff_ff_n40C_1v95_5v50}

proc case {name} {
    return [file join $::cases $name]
}

# Reading
test liberty-1.1 {a good file reads, with its path} -body {
    dict get $good path
} -result [case good.lib]

test liberty-1.2 {a missing file fails naming it} -body {
    copadscan::liberty::read [case absent.lib]
} -returnCodes error -result "[case absent.lib]:0: no such file"

test liberty-1.3 {end of file inside a group fails at the last line} -body {
    copadscan::liberty::read [case truncated.lib]
} -returnCodes error -result "[case truncated.lib]:6: end of file inside group cell opened at line 3"

test liberty-1.4 {a garbled attribute line fails naming its line} -body {
    copadscan::liberty::read [case garbled.lib]
} -returnCodes error -result "[case garbled.lib]:5: expected ':' or '(' after direction"

test liberty-1.5 {a closing brace with no group open fails} -body {
    copadscan::liberty::read [case stray_brace.lib]
} -returnCodes error -result "[case stray_brace.lib]:4: '\}' with no group open"

test liberty-1.6 {a comment never closed fails at its start} -body {
    copadscan::liberty::read [case unclosed_comment.lib]
} -returnCodes error -result "[case unclosed_comment.lib]:3: comment never closed"

test liberty-1.7 {reader errors carry the liberty error code} -body {
    catch {copadscan::liberty::read [case garbled.lib]} - options
    dict get $options -errorcode
} -result {COPADSCAN liberty}

test liberty-1.8 {a string never closed fails at the line it opens} -body {
    copadscan::liberty::read [case unclosed_string.lib]
} -returnCodes error -result "[case unclosed_string.lib]:2: string never closed"

test liberty-1.9 {a garbled line after a two-line string fails at its own line} -body {
    copadscan::liberty::read [case string_lines.lib]
} -returnCodes error -result "[case string_lines.lib]:5: expected ':' or '(' after direction"

test liberty-1.10 {a garbled token on the closing line of a two-line string fails at that line} -body {
    copadscan::liberty::read [case string_end.lib]
} -returnCodes error -result "[case string_end.lib]:3: expected a statement, found '7up'"

test liberty-1.11 {a string keeps its opening line, and its newlines count for what follows} -body {
    copadscan::liberty::tokenize case.lib "a : \"b\nc\" ;\nd : \"e\\\nf\" ;\ng"
} -result [list a 1 : 1 "\"b\nc\"" 1 \; 2 d 3 : 3 "\"e\\\nf\"" 3 \; 4 g 5]

# Library attributes
test liberty-2.1 {library name, nominal values and rails} -body {
    set library [copadscan::liberty::library $good]
    list [dict get $library name] [dict get $library nom_temperature] \
        [dict get $library nom_voltage] [dict get $library voltage_map]
} -result {case_pad_tt 25.0 1.8 {VCCD 1.8 VDDIO 3.3 VSSD 0.0}}

test liberty-2.2 {operating conditions by name} -body {
    dict get [copadscan::liberty::library $good] operating_conditions
} -result {tt_case {process 1.0 temperature 25.0 voltage 1.8}}

test liberty-2.3 {a value that is not a number fails naming its line} -body {
    copadscan::liberty::library [copadscan::liberty::read [case bad_number.lib]]
} -returnCodes error -result "[case bad_number.lib]:2: nom_temperature is not a number: 'warm'"

test liberty-2.4 {a missing attribute fails naming the group's line} -body {
    copadscan::liberty::library [copadscan::liberty::read [case no_voltage.lib]]
} -returnCodes error -result "[case no_voltage.lib]:1: library has no nom_voltage"

# Pins
test liberty-3.1 {pins in file order, bus bits expanded, pg_pin left out} -body {
    copadscan::liberty::pins $good case_pad
} -result {{DM[1]} {DM[0]} OE_N OUT PAD}

test liberty-3.2 {pin attributes lose their quotes} -body {
    set pad [copadscan::liberty::pin $good case_pad PAD]
    list [dict get $pad function] [dict get $pad three_state] [dict get $pad direction]
} -result {(OUT) OE_N inout}

test liberty-3.3 {a bus bit takes its bus attributes and may override them} -body {
    list [copadscan::liberty::pin $good case_pad {DM[1]}] \
        [dict get [copadscan::liberty::pin $good case_pad {DM[0]}] related_power_pin]
} -result {{direction input related_power_pin VCCD capacitance 0.0065} VDDIO}

test liberty-3.4 {a missing pin fails} -body {
    copadscan::liberty::pin $good case_pad DM
} -returnCodes error -result "[case good.lib]:25: cell case_pad has no pin DM"

test liberty-3.5 {a missing cell fails} -body {
    copadscan::liberty::pins $good nocell
} -returnCodes error -result "[case good.lib]:3: library has no cell nocell"

test liberty-3.6 {input domains} -body {
    copadscan::liberty::input_domains $good case_pad
} -result {{DM[1]} VCCD {DM[0]} VDDIO OE_N VCCD OUT VCCD}

# Timing arcs
test liberty-4.1 {arcs of a pin, with Liberty's defaults for type and when} -body {
    copadscan::liberty::arcs $good case_pad PAD
} -result [list \
    {related_pin OUT timing_type combinational timing_sense positive_unate when {(  !OE_N & !DM[1] & DM[0] )} line 56} \
    {related_pin OE_N timing_type three_state_enable_rise timing_sense {} when {( DM[1] & DM[0] )} line 67} \
    {related_pin OUT timing_type combinational timing_sense {} when {} line 72}]

test liberty-4.2 {arcs filtered by related pin} -body {
    lmap arc [copadscan::liberty::arcs $good case_pad PAD OE_N] {dict get $arc line}
} -result 67

test liberty-4.3 {arcs of a missing pin fail} -body {
    copadscan::liberty::arcs $good case_pad NOPIN
} -returnCodes error -result "[case good.lib]:25: cell case_pad has no pin NOPIN"

test liberty-4.4 {a bus's timing group is an arc of every bit, before the bit's own} -body {
    set bus [copadscan::liberty::read [case bus_timing.lib]]
    lmap pin {{Y[1]} {Y[0]}} {
        lmap arc [copadscan::liberty::arcs $bus case_bus $pin] {
            list [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc line]
        }
    }
} -result {{{EN three_state_enable 30} {A combinational 36}} {{EN three_state_enable 30}}}

test liberty-4.5 {the related pin filter finds a bus arc and a bit arc} -body {
    set bus [copadscan::liberty::read [case bus_timing.lib]]
    list [lmap arc [copadscan::liberty::arcs $bus case_bus {Y[1]} EN] {dict get $arc line}] \
        [lmap arc [copadscan::liberty::arcs $bus case_bus {Y[1]} A] {dict get $arc line}] \
        [copadscan::liberty::arcs $bus case_bus {Y[0]} A]
} -result {30 36 {}}

# When conditions
test liberty-5.1 {a conjunction of pins} -body {
    copadscan::liberty::when_settings "(  !OE_N & DM\[2\] & !DM\[1\] & DM\[0\] & !SLOW )"
} -result {OE_N 0 {DM[2]} 1 {DM[1]} 0 {DM[0]} 1 SLOW 0}

test liberty-5.2 {a pin named twice at one level is kept} -body {
    copadscan::liberty::when_settings "A & (A & !B)"
} -result {A 1 B 0}

test liberty-5.3 {an or fails} -body {
    copadscan::liberty::when_settings "( A | !B )"
} -returnCodes error -result {when "( A | !B )": '|' makes it more than a conjunction of pins}

test liberty-5.4 {a pin named at both levels fails} -body {
    copadscan::liberty::when_settings "!A & B & A"
} -returnCodes error -result {when "!A & B & A": A is required both high and low}

test liberty-5.5 {a negated group fails} -body {
    copadscan::liberty::when_settings "!(A & B)"
} -returnCodes error -result {when "!(A & B)": a negated group is not a conjunction of pins}

test liberty-5.6 {a bad token fails} -body {
    copadscan::liberty::when_settings "A & 1'b1"
} -returnCodes error -result {when "A & 1'b1": expected a pin, found '1'}

test liberty-5.7 {an unbalanced group fails} -body {
    copadscan::liberty::when_settings "( A & B"
} -returnCodes error -result {when "( A & B": unbalanced '('}

test liberty-5.8 {an empty condition fails} -body {
    copadscan::liberty::when_settings "  "
} -returnCodes error -result {when "  ": empty condition}

# Kit paths
test liberty-6.1 {kit Liberty path} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /kit
} -body {
    copadscan::liberty::path case_pad tt_case
} -cleanup {
    set env(PDK_ROOT) $saved
} -result /kit/sky130A/libs.ref/sky130_fd_io/lib/case_pad_tt_case.lib

test liberty-6.2 {no PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    copadscan::liberty::path case_pad tt_case
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# Kit files
foreach condition $conditions {
    set kit($condition) [copadscan::liberty::read [copadscan::liberty::path $cell $condition]]
}

set number 0
foreach condition $conditions {
    incr number
    test liberty-7.$number "PAD polarity references at $condition" -body {
        set pad [copadscan::liberty::pin $kit($condition) $cell PAD]
        list [dict get $pad function] [dict get $pad three_state]
    } -result {(OUT) OE_N}
}

# Function values

test liberty-9.1 {the IN function of every condition follows PAD only while INP_DIS is low} -body {
    set result {}
    foreach condition $conditions {
        set function [dict get [copadscan::liberty::pin $kit($condition) $cell IN] function]
        foreach {pad disable} {0 0 1 0 0 1 1 1} {
            lappend result [copadscan::liberty::evaluate $function [list PAD $pad INP_DIS $disable]]
        }
    }
    lsort -unique [lmap {a b c d} $result {list $a $b $c $d}]
} -result {{0 1 0 0}}

test liberty-9.2 {operators and their binding: ! and ' first, then AND, XOR, OR} -body {
    lmap {function levels} {
        {A B + C'} {A 1 B 0 C 0}
        {A * B | C} {A 0 B 1 C 1}
        {A & B ^ C} {A 1 B 1 C 1}
        {A | B ^ C} {A 1 B 1 C 1}
        {!(A | B)} {A 0 B 0}
        {!A'} {A 1}
        {(D[2] & !D[0]) + 0} {D[2] 1 D[0] 0}
        {1 & A} {A 0}
    } {
        copadscan::liberty::evaluate $function $levels
    }
} -result {1 1 0 1 1 1 1 0}

test liberty-9.3 {a garbled or open function, or a pin without a level, fails} -body {
    lmap {function levels} {
        {A & (B} {A 1 B 1}
        {A &} {A 1}
        {A & X} {A 1}
        {A & ) B} {A 1 B 1}
        {A $ B} {A 1 B 1}
        {} {}
        {A} {A 2}
    } {
        catch {copadscan::liberty::evaluate $function $levels} message
        set message
    }
} -result {{function "A & (B": unbalanced '('} {function "A &": ends where a pin is expected} {function "A & X": no level for X} {function "A & ) B": expected a pin, found ')'} {function "A $ B": expected a pin, found '$'} {function "": empty} {function "A": level of A is '2', not 0 or 1}}

# The DM and SLOW settings of the OUT to PAD arcs, each as DM bits then SLOW
set twelve {}
foreach dm {010 011 100 101 110 111} {
    foreach slow {0 1} {
        lappend twelve "$dm $slow"
    }
}
set number 0
foreach condition $conditions {
    incr number
    test liberty-8.$number "OUT to PAD arcs name twelve DM and SLOW settings at $condition" -body {
        set settings {}
        foreach arc [copadscan::liberty::arcs $kit($condition) $cell PAD OUT] {
            set levels [copadscan::liberty::when_settings [dict get $arc when]]
            lappend settings "[dict get $levels DM\[2\]][dict get $levels DM\[1\]][dict get $levels DM\[0\]] [dict get $levels SLOW]"
        }
        lsort -unique $settings
    } -result $twelve
}

cleanupTests
