package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set referenceLiberty [file join [file dirname [file normalize [info script]]] cases liberty reference.lib]

proc referenceCase {cell} {
    set lib [copadscan::liberty::read $::referenceLiberty]
    return [copadscan::sensitise::liberty_reference $lib $cell PAD OUT]
}

# Start levels of disable pins

test reference-1.1 {a disable pin active low starts at 1} -body {
    lmap pin {DIS_N DISABLE_N} {copadscan::sensitise::start_level $pin}
} -result {1 1}

test reference-1.2 {a disable pin active high starts at 0} -body {
    lmap pin {DIS DISABLE} {copadscan::sensitise::start_level $pin}
} -result {0 0}

# Liberty polarity reference

test reference-2.1 {a PAD pin without function fails naming it} -body {
    referenceCase case_no_function
} -returnCodes error -match glob -result {*reference.lib: pin PAD of case_no_function has no function}

test reference-2.2 {a PAD pin without three_state fails naming it} -body {
    referenceCase case_no_three_state
} -returnCodes error -match glob -result {*reference.lib: pin PAD of case_no_three_state has no three_state}

test reference-2.3 {a three_state of two pins fails} -body {
    referenceCase case_two_pin_enable
} -returnCodes error -match glob -result {three_state '*OE_N*HLD*' of PAD is not a single pin}

test reference-2.4 {a function other than the input fails} -body {
    referenceCase case_input_function
} -returnCodes error -match glob -result {function 'IN' of PAD is not OUT or !OUT}

test reference-2.5 {three_state OE_N is active low, function (OUT) non-inverting} -body {
    referenceCase case_low_enable
} -result {enable OE_N enable_polarity Active-Low polarity Non-Inverting}

test reference-2.6 {three_state !OE is active high, function !OUT inverting} -body {
    referenceCase case_high_enable
} -result {enable OE enable_polarity Active-High polarity Inverting}

test reference-2.7 {reference errors carry the sensitise error code} -body {
    catch {referenceCase case_two_pin_enable} - options
    dict get $options -errorcode
} -result {COPADSCAN sensitise}

test reference-2.8 {grouped and open expressions are read by value, not by text} -body {
    lmap {three_state function} {{(OE_N)} {!(OUT)}  {!(!OE)} {(OUT)}  {(OE_N} {OUT}  {OE_N} {OUT & !OUT}} {
        set attributes [dict create three_state $three_state function $function]
        if {[catch {copadscan::sensitise::Reference_from $attributes PAD OUT} result]} {
            set result
        } else {
            dict values $result
        }
    }
} -result {{OE_N Active-Low Inverting} {OE Active-Low Non-Inverting} {function "(OE_N": unbalanced '('} {function 'OUT & !OUT' of PAD is not OUT or !OUT}}

cleanupTests
