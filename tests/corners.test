package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set here [file dirname [file normalize [info script]]]
set cell sky130_fd_io__top_gpiov2
set map {
    typ {process tt condition tt_tt_025C_1v80_3v30}
    min {process ss condition ss_ss_100C_1v60_3v00}
    max {process ff condition ff_ff_n40C_1v95_5v50}
}

# signoff corners as process -> {vdd temp vddio}
set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    spec = tomllib.load(handle)
for corner in spec["corner"]:
    print(corner["process"], corner["vdd"], corner["temp"], corner["params"]["vddio"])
}
set signoff [dict create]
foreach {process vdd temp vddio} [exec python3 -c $script [file join [file dirname $here] signoff copadscan.limits.toml]] {
    dict set signoff $process [list $vdd $temp $vddio]
}

# Columns on the kit files
set number 0
dict for {name entry} $map {
    incr number
    test corners-1.$number "column $name rails and temperature equal the signoff corner" -body {
        set column [copadscan::corners::column $cell $name $entry]
        set rails [dict get $column rails]
        lassign [dict get $signoff [dict get $entry process]] vdd temp vddio
        list [expr {[dict get $column vcc] == $vdd}] \
            [expr {[dict get $column vddio] == $vddio}] \
            [expr {[dict get $column temperature] == $temp}] \
            [expr {[dict get $rails VCCHIB] == $vdd}] \
            [lmap rail {VDDIO_Q VDDA VSWITCH} {expr {[dict get $rails $rail] == $vddio}}]
    } -result {1 1 1 1 {1 1 1}}
}

test corners-1.4 {column names its process, condition and file} -body {
    set column [copadscan::corners::column $cell typ [dict get $map typ]]
    list [dict get $column column] [dict get $column process] [dict get $column condition] \
        [file tail [dict get $column liberty]]
} -result {typ tt tt_tt_025C_1v80_3v30 sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib}

# Column errors
proc case_kit {body} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::here cases liberty pdk]
    try {
        uplevel 1 $body
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

test corners-2.1 {equal temperatures pass on the case kit} -body {
    case_kit {
        dict get [copadscan::corners::column case_even typ {process tt condition tt_tt_025C_1v80_3v30}] temperature
    }
} -result 25.0

test corners-2.2 {operating temperature just above nom_temperature fails} -body {
    case_kit {
        copadscan::corners::column case_pad typ {process tt condition tt_tt_025C_1v80_3v30}
    }
} -returnCodes error -match glob -result "*/case_pad_tt_tt_025C_1v80_3v30.lib:8: nom_temperature 25.0 differs from operating_conditions tt_case temperature 25.001"

test corners-2.3 {operating temperature just below nom_temperature fails} -body {
    case_kit {
        copadscan::corners::column case_cold typ {process tt condition tt_tt_025C_1v80_3v30}
    }
} -returnCodes error -match glob -result "*/case_cold_tt_tt_025C_1v80_3v30.lib:8: nom_temperature 25.001 differs from operating_conditions tt_tt_case temperature 25.0"

test corners-2.4 {a condition the kit lacks fails naming the file} -body {
    copadscan::corners::column $cell typ {process tt condition tt_tt_030C_1v80_3v30}
} -returnCodes error -match glob -result "*/sky130_fd_io__top_gpiov2_tt_tt_030C_1v80_3v30.lib:0: no such file"

test corners-2.5 {an entry without a condition fails} -body {
    copadscan::corners::column $cell typ {process tt}
} -returnCodes error -result {column typ: no condition}

test corners-2.6 {an unknown key fails} -body {
    copadscan::corners::column $cell typ {process tt condition tt_tt_025C_1v80_3v30 res high}
} -returnCodes error -result {column typ: unknown key res}

test corners-2.7 {a column other than typ, min, max fails} -body {
    copadscan::corners::column $cell fast [dict get $map max]
} -returnCodes error -result {column fast is not one of typ, min, max}

# Values against the condition name
proc case_column {name condition} {
    case_kit {
        copadscan::corners::column $name typ [list process [string range $condition 0 1] condition $condition]
    }
}

test corners-6.1 {a 25 C file with 125 C in both temperatures fails} -body {
    case_column case_hot tt_tt_025C_1v80_3v30
} -returnCodes error -match glob -result "*/case_hot_tt_tt_025C_1v80_3v30.lib:2: nom_temperature is 125.0, but condition tt_tt_025C_1v80_3v30 gives temperature 25.0 C"

test corners-6.2 {both temperatures just above the condition's fail} -body {
    case_column case_nom_past tt_tt_025C_1v80_3v30
} -returnCodes error -match glob -result "*/case_nom_past_tt_tt_025C_1v80_3v30.lib:2: nom_temperature is 25.0000011, but condition tt_tt_025C_1v80_3v30 gives temperature 25.0 C"

test corners-6.3 {both temperatures just inside below the condition's pass} -body {
    dict get [case_column case_nom_inside tt_tt_025C_1v80_3v30] temperature
} -result 24.9999991

test corners-6.4 {operating temperature alone just above the condition's fails} -body {
    case_column case_operating_past tt_tt_025C_1v80_3v30
} -returnCodes error -match glob -result "*/case_operating_past_tt_tt_025C_1v80_3v30.lib:8: operating_conditions tt_tt_case temperature is 25.0000011, but condition tt_tt_025C_1v80_3v30 gives temperature 25.0 C"

test corners-6.5 {operating temperature just inside above the condition's passes} -body {
    dict get [case_column case_operating_inside tt_tt_025C_1v80_3v30] temperature
} -result 25.0

test corners-6.6 {VCCD just below the condition's fails} -body {
    case_column case_vccd_past tt_tt_025C_1v80_3v30
} -returnCodes error -match glob -result "*/case_vccd_past_tt_tt_025C_1v80_3v30.lib:4: voltage_map VCCD is 1.7999989, but condition tt_tt_025C_1v80_3v30 gives VCCD 1.8 V"

test corners-6.7 {VCCD just inside above the condition's passes} -body {
    dict get [case_column case_vccd_inside tt_tt_025C_1v80_3v30] vcc
} -result 1.8000009

test corners-6.8 {VDDIO just above the condition's fails} -body {
    case_column case_vddio_past tt_tt_025C_1v80_3v30
} -returnCodes error -match glob -result "*/case_vddio_past_tt_tt_025C_1v80_3v30.lib:5: voltage_map VDDIO is 3.3000011, but condition tt_tt_025C_1v80_3v30 gives VDDIO 3.3 V"

test corners-6.9 {VDDIO just inside below the condition's passes} -body {
    dict get [case_column case_vddio_inside tt_tt_025C_1v80_3v30] vddio
} -result 3.2999991

test corners-6.10 {operating voltage just above the condition's VCCD fails} -body {
    case_column case_voltage_past tt_tt_025C_1v80_3v30
} -returnCodes error -match glob -result "*/case_voltage_past_tt_tt_025C_1v80_3v30.lib:9: operating_conditions tt_tt_case voltage is 1.8000011, but condition tt_tt_025C_1v80_3v30 gives VCCD 1.8 V"

test corners-6.11 {operating voltage just inside below the condition's VCCD passes} -body {
    dict get [case_column case_voltage_inside tt_tt_025C_1v80_3v30] vcc
} -result 1.8

test corners-6.12 {an operating voltage of VDDIO against VCCD 1.8 V fails} -body {
    case_column case_voltage_vddio tt_tt_025C_1v80_3v30
} -returnCodes error -match glob -result "*/case_voltage_vddio_tt_tt_025C_1v80_3v30.lib:9: operating_conditions tt_tt_case voltage is 3.3, but condition tt_tt_025C_1v80_3v30 gives VCCD 1.8 V"

test corners-6.13 {n40C is -40 C, so a file at +40 C fails} -body {
    case_column case_sign ff_ff_n40C_1v95_5v50
} -returnCodes error -match glob -result "*/case_sign_ff_ff_n40C_1v95_5v50.lib:2: nom_temperature is 40.0, but condition ff_ff_n40C_1v95_5v50 gives temperature -40.0 C"

# Garbled condition names
set number 0
foreach condition {tt_tt_025C_1v80_3v30_even tt_tt_025_1v80_3v30 tt_tt_025C_1p80_3v30 tt_025C_1v80_3v30 nokit} {
    incr number
    test corners-7.$number "condition $condition fails naming it" -body {
        case_kit {
            copadscan::corners::column case_pad typ [list process tt condition $condition]
        }
    } -returnCodes error -match glob -result "*/case_pad_$condition.lib: condition $condition is not of the form PROCESS_PROCESS_TEMPC_VvVV_VvVV, as tt_tt_025C_1v80_3v30"
}

# Model lines against signoff's headers
set number 0
foreach process {tt ss ff} {
    incr number
    set header [copadscan::read_file [file join $here fixtures signoff header.$process.spice]]

    test corners-3.$number "include list for $process equals signoff's header" -body {
        copadscan::corners::includes [join [copadscan::corners::model_lines $process] \n]
    } -result [copadscan::corners::includes $header]

    # The header adds the deck's own rails as .param lines after the models.
    test corners-4.$number "model lines for $process equal the header's model lines" -body {
        copadscan::corners::model_lines $process
    } -result [lsearch -all -inline -regexp [split $header \n] {^\.(include|param MC|param corner|param process|param mismatch)}]
}

test corners-3.4 {a process the kit lacks fails} -body {
    copadscan::corners::model_lines nokit
} -returnCodes error -match glob -result "*/sky130.lib.spice:0: no .lib section nokit"

# Include lists
test corners-5.1 {includes in order, quotes removed, case ignored} -body {
    copadscan::corners::includes "* deck\n.include /a.spice\n.INC \"/b.spice\"\n.param x=1\n.include /c.spice"
} -result {/a.spice /b.spice /c.spice}

test corners-5.2 {an include without a file fails} -body {
    copadscan::corners::includes "* deck\n.include"
} -returnCodes error -result {line 2: .include takes one file: .include}

cleanupTests
