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
        dict get [copadscan::corners::column case_pad typ {process tt condition tt_tt_025C_1v80_3v30_even}] temperature
    }
} -result 25.0

test corners-2.2 {operating temperature just above nom_temperature fails} -body {
    case_kit {
        copadscan::corners::column case_pad typ {process tt condition tt_tt_025C_1v80_3v30}
    }
} -returnCodes error -match glob -result "*/case_pad_tt_tt_025C_1v80_3v30.lib: nom_temperature 25.0 differs from operating_conditions tt_case temperature 25.001"

test corners-2.3 {operating temperature just below nom_temperature fails} -body {
    case_kit {
        copadscan::corners::column case_pad typ {process tt condition tt_tt_025C_1v80_3v30_cold}
    }
} -returnCodes error -match glob -result "*/case_pad_tt_tt_025C_1v80_3v30_cold.lib: nom_temperature 25.001 differs from operating_conditions tt_case temperature 25.0"

test corners-2.4 {a condition the kit lacks fails naming the file} -body {
    copadscan::corners::column $cell typ {process tt condition nokit}
} -returnCodes error -match glob -result "*/sky130_fd_io__top_gpiov2_nokit.lib:0: no such file"

test corners-2.5 {an entry without a condition fails} -body {
    copadscan::corners::column $cell typ {process tt}
} -returnCodes error -result {column typ: no condition}

test corners-2.6 {an unknown key fails} -body {
    copadscan::corners::column $cell typ {process tt condition tt_tt_025C_1v80_3v30 res high}
} -returnCodes error -result {column typ: unknown key res}

test corners-2.7 {a column other than typ, min, max fails} -body {
    copadscan::corners::column $cell fast [dict get $map max]
} -returnCodes error -result {column fast is not one of typ, min, max}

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
