package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

# Setup
set cases [file join [file dirname [file normalize [info script]]] cases compare]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] copadscan-compare-[pid]]
file delete -force $scratch
file mkdir $scratch

set legsCell sky130_test__legs
set legsLayout [file join $cases legs_layout.spice]
set legsSchematic [file join $cases legs_schematic.spice]
set esdDeclared {
    {model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout {5.5 5.57} reason {receiver clamps drawn wider}}
}

# A copy of the test layout with each key of the map replaced, which must
# occur exactly once
proc legsVariant {name map} {
    set text [copadscan::read_file $::legsLayout]
    foreach {from to} $map {
        if {[regexp -all -- "***=$from" $text] != 1} {
            error "'$from' does not occur once in $::legsLayout"
        }
    }
    set path [file join $::scratch $name.spice]
    copadscan::write_file $path [string map $map $text]
    return $path
}

proc legs {layout declared name} {
    return [copadscan::compare::run $layout $::legsSchematic $::legsCell $declared \
        [file join $::scratch $name]]
}

proc placed {result} {
    set rows {}
    foreach difference [dict get $result differences] {
        lappend rows [list [dict get $difference schematic] [dict get $difference property] \
            [dict get $difference schematic_value] [dict get $difference layout_value] \
            [dict get $difference declaration]]
    }
    return $rows
}

proc endsWith {text tail} {
    return [expr {[string range $text end-[expr {[string length $tail] - 1}] end] eq $tail}]
}

# Pad extraction and schematic
set padCell sky130_fd_io__top_gpiov2
set padSpec [copadscan::pad::read [file join $copadscan::root pads sky130_fd_io__top_gpiov2.tcl]]
set padDeclared [dict get $padSpec differences]

# The pad's unmerged extraction, made once in the scratch build, and its
# schematic tree as the netlist step writes it
proc padExtraction {} {
    set path [file join $::scratch pad unmerged.spice]
    if {![file exists $path]} {
        copadscan::spice::configure -build [file join $::scratch build]
        set files [copadscan::extract::netlists [dict get $::padSpec layout] [dict get $::padSpec mag_path] \
            [file join $::scratch extraction]]
        file mkdir [file dirname $path]
        file copy [dict get $files unmerged] $path
    }
    return $path
}

proc padSchematic {} {
    set path [file join $::scratch pad schematic.sp]
    if {![file exists $path]} {
        set parsed [copadscan::netlist::parse [dict get $::padSpec netlist]]
        copadscan::write_file $path [copadscan::netlist::write $parsed $::padCell {}]
    }
    return $path
}

# The pad's extraction with the gates of two pull-down legs exchanged. A
# leg is the 5 um fingers on VSSIO whose gate net ends in the name given.
# Every finger of both legs is changed, since exchanging single fingers of
# two legs with the same drain and source leaves the same circuit.
proc padSwappedLegs {first second} {
    set lines [split [copadscan::read_file [padExtraction]] \n]
    set fingers {}
    set gates [dict create $first {} $second {}]
    set index 0
    foreach line $lines {
        set fields [split $line " "]
        if {[string match X* $line] && [lindex $fields 5] eq "sky130_fd_pr__nfet_g5v0d10v5"
                && "VSSIO" in [list [lindex $fields 1] [lindex $fields 3]] && "w=5" in $fields} {
            foreach leg [list $first $second] {
                if {[endsWith [lindex $fields 2] /$leg]} {
                    lappend fingers $index
                    if {[lindex $fields 2] ni [dict get $gates $leg]} {
                        dict lappend gates $leg [lindex $fields 2]
                    }
                }
            }
        }
        incr index
    }
    if {[llength [dict get $gates $first]] != 1 || [llength [dict get $gates $second]] != 1} {
        error "the legs' gates are not one net each: $gates"
    }
    set nets [list [lindex [dict get $gates $first] 0] [lindex [dict get $gates $second] 0]]
    set exchange [list {*}$nets {*}[lreverse $nets]]
    foreach index $fingers {
        set fields [split [lindex $lines $index] " "]
        lset fields 2 [string map $exchange [lindex $fields 2]]
        lset lines $index [join $fields " "]
    }
    set path [file join $::scratch pad swapped_legs.spice]
    copadscan::write_file $path [join $lines \n]
    return [list $path [llength $fingers] $nets]
}

# The pad's extraction with a short metal token made open: the second of
# the two resistors on the token's middle net is given a net of its own
proc padOpenToken {middle} {
    set lines [split [copadscan::read_file [padExtraction]] \n]
    set found {}
    set index 0
    foreach line $lines {
        set fields [split $line " "]
        if {[string match R* $line] && ([endsWith [lindex $fields 1] /$middle] || [endsWith [lindex $fields 2] /$middle])} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 2} {
        error "net $middle is on [llength $found] resistors, not 2"
    }
    set fields [split [lindex $lines [lindex $found 1]] " "]
    set end [expr {[endsWith [lindex $fields 1] /$middle] ? 1 : 2}]
    lset fields $end [lindex $fields $end]_open
    lset lines [lindex $found 1] [join $fields " "]
    set path [file join $::scratch pad open_token.spice]
    copadscan::write_file $path [join $lines \n]
    return $path
}

# Declared differences

test compare-1.1 {a declaration without a reason fails} -body {
    legs $legsLayout {{model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout {5.5 5.57}}} bad
} -returnCodes error -result {declared difference at index 0 has no reason}

test compare-1.2 {a low bound above the high one fails} -body {
    legs $legsLayout {{model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout {5.58 5.57} reason r}} bad
} -returnCodes error -result {declared difference at index 0 has layout bounds 5.58 above 5.57}

test compare-1.3 {equal bounds pass the check of declarations} -body {
    llength [copadscan::compare::declarations {{model m property W schematic 1 layout {0.5 0.5} reason r}}]
} -result 1

test compare-1.4 {a schematic value that is not a number fails} -body {
    legs $legsLayout {{model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4u layout {5.5 5.57} reason r}} bad
} -returnCodes error -result {declared difference at index 0 has schematic value '5.4u', which is not a number}

test compare-1.5 {a layout bound that is not a number fails} -body {
    legs $legsLayout {{model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout {5.5 wide} reason r}} bad
} -returnCodes error -result {declared difference at index 0 has layout bound 'wide', which is not a number}

test compare-1.6 {a single layout value fails} -body {
    legs $legsLayout {{model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout 5.57 reason r}} bad
} -returnCodes error -result {declared difference at index 0 has layout '5.57', which is not a pair LOW HIGH}

test compare-1.7 {a property other than w or l fails} -body {
    legs $legsLayout {{model sky130_fd_pr__diode_pw2nd_05v5 property area schematic 1 layout {1 1.1} reason r}} bad
} -returnCodes error -result {declared difference at index 0 has property 'area', which is neither w nor l}

test compare-1.8 {a misspelt key fails and the second declaration is named with its place} -body {
    legs $legsLayout [list [lindex $esdDeclared 0] \
        {model m property w schematc 1 layout {1 2} reason r where pads/gpiov2.tcl:14}] bad
} -returnCodes error -result {pads/gpiov2.tcl:14: declared difference at index 1 has no schematic}

test compare-1.9 {a declaration that is not a dict fails} -body {
    legs $legsLayout {{model m property}} bad
} -returnCodes error -result {declared difference at index 0 is not a dict of keys and values: model m property}

# Missing inputs and netgen

test compare-2.1 {netgen not on PATH fails} -setup {
    set savedPath $env(PATH)
    set env(PATH) ""
} -body {
    legs $legsLayout {} nopath
} -cleanup {
    set env(PATH) $savedPath
} -returnCodes error -result {netgen is not on PATH ('')}

test compare-2.2 {a missing layout fails naming it} -body {
    legs [file join $cases no_such_layout.spice] {} missing
} -returnCodes error -match glob -result {*/cases/compare/no_such_layout.spice: no such file}

test compare-2.3 {a cell the schematic lacks makes netgen end in error} -body {
    copadscan::compare::run $legsLayout $legsLayout $legsCell {} [file join $scratch same]
} -returnCodes error -match glob -result {netgen ended in error comparing */legs_layout.spice with */legs_layout.spice for sky130_test__legs: Both cells are in the same netlist*(log */same/netgen.log)}

test compare-2.4 {a cell missing from both netlists makes netgen end in error} -body {
    copadscan::compare::run $legsLayout $legsSchematic sky130_test__none {} [file join $scratch nocell]
} -returnCodes error -match glob -result {netgen ended in error comparing * for sky130_test__none: Cannot find cell sky130_test__none in file */legs_layout.spice (log *)}

# Netgen's JSON

test compare-3.1 {a missing JSON file fails naming it} -body {
    copadscan::compare::read_json [file join $cases no_such.json]
} -returnCodes error -match glob -result {*/cases/compare/no_such.json: no such file}

test compare-3.2 {a truncated JSON file fails at its last line} -body {
    copadscan::compare::read_json [file join $cases truncated.json]
} -returnCodes error -match glob -result {*/truncated.json:70: not valid JSON (unexpected token "" at position 165; expecting STRING)}

test compare-3.3 {text that is no JSON token fails at its line} -body {
    copadscan::compare::read_json [file join $cases stray.json]
} -returnCodes error -match glob -result {*/stray.json:68: not valid JSON at '%,'}

test compare-3.4 {a missing comma fails at the line after it} -body {
    copadscan::compare::read_json [file join $cases missing_comma.json]
} -returnCodes error -match glob -result {*/missing_comma.json:69: not valid JSON (unexpected token "9" *}

test compare-3.5 {two JSON values fail} -body {
    set path [file join $scratch two.json]
    copadscan::write_file $path "\[\]\n\[\]\n"
    copadscan::compare::read_json $path
} -returnCodes error -match glob -result {*/two.json: 2 JSON values, netgen writes one}

test compare-3.6 {an empty JSON file fails} -body {
    set path [file join $scratch empty.json]
    copadscan::write_file $path "\n"
    copadscan::compare::read_json $path
} -returnCodes error -match glob -result {*/empty.json: empty, no JSON}

test compare-3.7 {a top comparison without nets fails} -body {
    copadscan::compare::read_top [file join $cases no_nets.json] sky130_test__legs
} -returnCodes error -match glob -result {*/no_nets.json: the last comparison has no 'nets'}

test compare-3.8 {a top comparison of another cell fails} -body {
    copadscan::compare::read_top [file join $cases clean.json] sky130_test__other
} -returnCodes error -match glob -result {*/clean.json: the last comparison is of 'sky130_test__legs' against 'sky130_test__legs', not sky130_test__other}

test compare-3.9 {the top comparison of the clean case sums its devices} -body {
    set top [copadscan::compare::read_top [file join $cases clean.json] SKY130_TEST__LEGS]
    list [dict get $top counts] [dict get $top nets]
} -result {{8 8} {9 9}}

# Test legs

test compare-4.1 {the clean case matches with no difference and reports the unused declaration} -body {
    set result [legs $legsLayout $esdDeclared clean]
    list [dict get $result devices] [dict get $result nets] [dict get $result layout] \
        [dict get $result schematic] [dict get $result pins] [dict get $result differences] \
        [dict get $result unused] [file isfile [dict get $result report]]
} -result {8 9 {devices 8 nets 9} {devices 8 nets 9} 6 {} 0 1}

test compare-4.2 {an ESD width at the high bound falls under its declaration} -body {
    set result [legs [legsVariant esd_high {w=5.4 w=5.57}] $esdDeclared esd_high]
    list [placed $result] [dict get $result unused]
} -result {{{sky130_fd_pr__esd_nfet_g5v0d10v5:C1 w 5.4 5.57 0}} {}}

test compare-4.3 {an ESD width at the low bound falls under its declaration} -body {
    placed [legs [legsVariant esd_low {w=5.4 w=5.5}] $esdDeclared esd_low]
} -result {{sky130_fd_pr__esd_nfet_g5v0d10v5:C1 w 5.4 5.5 0}}

test compare-4.4 {an ESD width just above the high bound fails naming the device} -body {
    legs [legsVariant esd_above {w=5.4 w=5.5701}] $esdDeclared esd_above
} -returnCodes error -match glob -result {*/esd_above.spice against */legs_schematic.spice for sky130_test__legs: sky130_fd_pr__esd_nfet_g5v0d10v5:C1 has w 5.5701 in the layout against 5.4 in the schematic, which no declared difference covers (layout device sky130_fd_pr__esd_nfet_g5v0d10v5:4). Other undeclared differences: 0. Report: */esd_above/comparison.out}

test compare-4.5 {an ESD width just below the low bound fails naming the device} -body {
    legs [legsVariant esd_below {w=5.4 w=5.4999}] $esdDeclared esd_below
} -returnCodes error -match glob -result {*: sky130_fd_pr__esd_nfet_g5v0d10v5:C1 has w 5.4999 in the layout against 5.4 in the schematic, which no declared difference covers *}

test compare-4.6 {the model of a declaration is compared without case} -body {
    placed [legs [legsVariant esd_case {w=5.4 w=5.57}] \
        {{model SKY130_FD_PR__ESD_NFET_G5V0D10V5 property W schematic 5.40 layout {5.5 5.57} reason r}} esd_case]
} -result {{sky130_fd_pr__esd_nfet_g5v0d10v5:C1 w 5.4 5.57 0}}

test compare-4.7 {a declaration of another schematic value does not cover the difference} -body {
    legs [legsVariant esd_other {w=5.4 w=5.57}] \
        {{model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.41 layout {5.5 5.57} reason r}} esd_other
} -returnCodes error -match glob -result {*: sky130_fd_pr__esd_nfet_g5v0d10v5:C1 has w 5.57 in the layout against 5.4 in the schematic, which no declared difference covers *}

test compare-4.8 {undeclared token widths fail naming the first and counting the other} -body {
    legs [legsVariant token {{R0 PAD m1_3_3# sky130_fd_pr__res_generic_m1 w=0.66} {R0 PAD m1_3_3# sky130_fd_pr__res_generic_m1 w=0.26}
        {R1 m1_5_5# m1_3_3# sky130_fd_pr__res_generic_m1 w=0.66} {R1 m1_5_5# m1_3_3# sky130_fd_pr__res_generic_m1 w=0.3}}] \
        $esdDeclared token
} -returnCodes error -match glob -result {*: sky130_test__tk_em1s:E1/sky130_fd_pr__res_generic_m1:I? has w 0.* in the layout against 0.66 in the schematic, which no declared difference covers (layout device sky130_fd_pr__res_generic_m1:?). Other undeclared differences: 1. Report: *}

test compare-4.9 {a diode area 1.5 % off fails, which the kit's 2 % would pass} -body {
    legs [legsVariant diode {area=1 area=1.015}] {} diode
} -returnCodes error -match glob -result {*: sky130_fd_pr__diode_pw2nd_05v5:1 has area 1.015 in the layout against 1.0 in the schematic, which no declared difference covers *}

test compare-4.10 {gates swapped between two legs fail naming the nets} -body {
    legs [legsVariant swapped {{X1 PAD PD_H[0]} {X1 PAD PD_H[1]} {X2 PAD PD_H[1]} {X2 PAD PD_H[0]}}] {} swapped
} -returnCodes error -match glob -result {*/swapped.spice does not match */legs_schematic.spice for sky130_test__legs. Nets netgen could not match: *a_10_20#*PD_H\[1\]*PD_H\[0\]* in the layout, *MID* in the schematic. Devices netgen could not match: *. Netgen's result: Netlists do not match. Report: */swapped/comparison.out}

test compare-4.11 {a short token made open fails naming the nets} -body {
    legs [legsVariant open {{R1 m1_5_5# m1_3_3#} {R1 m1_5_5# m1_4_4#}}] {} open
} -returnCodes error -match glob -result {*/open.spice does not match */legs_schematic.spice for sky130_test__legs. Nets: 10 in the layout against 9 in the schematic. *Nets netgen could not match: *m1_3_3#*in the layout*in the schematic.*Netgen's result: *}

test compare-4.12 {a missing device fails with both counts} -body {
    legs [legsVariant fewer {{X0 PAD PU_H_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=0.5} {}}] {} fewer
} -returnCodes error -match glob -result {*/fewer.spice does not match */legs_schematic.spice for sky130_test__legs. Devices: 7 in the layout against 8 in the schematic (sky130_fd_pr__pfet_g5v0d10v5 0 against 1). *}

test compare-4.13 {an extra device fails with both counts} -body {
    legs [legsVariant more {{.ends} "X9 VDDIO PU_H_N VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n.ends"}] {} more
} -returnCodes error -match glob -result {*/more.spice does not match * Devices: 9 in the layout against 8 in the schematic (sky130_fd_pr__pfet_g5v0d10v5 2 against 1). *}

test compare-4.14 {a renamed pin fails naming it} -body {
    legs [legsVariant pin {{VDDIO VSSIO} {VDDIO_Q VSSIO} {X0 PAD PU_H_N VDDIO VDDIO} {X0 PAD PU_H_N VDDIO_Q VDDIO_Q}}] {} pin
} -returnCodes error -match glob -result {*/pin.spice does not match */legs_schematic.spice for sky130_test__legs. Pins netgen could not match: VDDIO_Q in the layout. Netgen's result: Top level cell failed pin matching. Report: *}

test compare-4.15 {of two declarations that cover a difference the first is taken} -body {
    set narrow {model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout {5.57 5.57} reason narrow}
    set wide {model sky130_fd_pr__esd_nfet_g5v0d10v5 property w schematic 5.4 layout {5.5 5.6} reason wide}
    set layout [legsVariant esd_both {w=5.4 w=5.57}]
    set first [legs $layout [list $narrow $wide] esd_narrow_first]
    set second [legs $layout [list $wide $narrow] esd_wide_first]
    list [lindex [placed $first] 0 end] [dict get $first unused] [lindex [placed $second] 0 end] [dict get $second unused]
} -result {0 1 0 1}

# Pad

test compare-5.1 {the pad with its declarations passes with 189 devices of differences} -body {
    set result [copadscan::compare::run [padExtraction] [padSchematic] $padCell $padDeclared [file join $scratch pad clean]]
    set tally {}
    set devices {}
    foreach difference [dict get $result differences] {
        dict incr tally [dict get $difference declaration]
        dict set devices [dict get $difference layout] 1
    }
    list [dict get $result layout] [dict get $result schematic] [dict get $result pins] \
        [llength [dict get $result differences]] [dict size $devices] [lsort -integer -stride 2 $tally] \
        [dict get $result unused]
} -result {{devices 1200 nets 726} {devices 1200 nets 726} 39 192 189 {0 2 1 72 2 112 3 3 4 3} {}}

test compare-5.2 {the pad without the metal short declarations fails naming a short} -body {
    copadscan::compare::run [padExtraction] [padSchematic] $padCell [lrange $padDeclared 0 2] [file join $scratch pad shorts]
} -returnCodes error -match glob -result {*: sky130_fd_io__gpiov2_ctl:ctrl_q0/sky130_fd_io__gpiov2_ctl_hld:hld_dis_blk_q0/sky130_fd_pr__res_generic_m1:short* has * in the layout against 1.0 in the schematic, which no declared difference covers *. Other undeclared differences: 5. Report: *}

test compare-5.3 {the pad with two pull-down legs' gates exchanged fails naming the nets} -body {
    lassign [padSwappedLegs {PD_H[0]} {PD_H[4]}] path fingers nets
    list $fingers [catch {
        copadscan::compare::run $path [padSchematic] $padCell $padDeclared [file join $scratch pad swapped]
    } message] $message
} -match glob -result {8 1 {*/swapped_legs.spice does not match */schematic.sp for sky130_fd_io__top_gpiov2. Nets netgen could not match: * in the layout, * in the schematic. Devices netgen could not match: *. Netgen's result: Netlists do not match. Report: */pad/swapped/comparison.out}}

test compare-5.4 {both legs' gate nets are named on each side} -body {
    lassign [padSwappedLegs {PD_H[0]} {PD_H[4]}] path fingers nets
    catch {copadscan::compare::run $path [padSchematic] $padCell $padDeclared [file join $scratch pad swapped]} message
    regexp {Nets netgen could not match: (.*?) in the layout, (.*?) in the schematic\.} $message -> layoutNets schematicNets
    set layoutNets [split [string map {", " ,} $layoutNets] ,]
    set schematicNets [split [string map {", " ,} $schematicNets] ,]
    list [expr {[lindex $nets 0] in $layoutNets}] [expr {[lindex $nets 1] in $layoutNets}] \
        [expr {"sky130_fd_io__gpiov2_opath:opath_q0/pd_h<0>" in $schematicNets}] \
        [expr {"sky130_fd_io__gpiov2_opath:opath_q0/pd_h<4>" in $schematicNets}]
} -result {1 1 1 1}

test compare-5.5 {the pad with a short metal token made open fails naming the nets} -body {
    copadscan::compare::run [padOpenToken m1_6555_1273#] [padSchematic] $padCell $padDeclared [file join $scratch pad open]
} -returnCodes error -match glob -result {*/open_token.spice does not match */schematic.sp for sky130_fd_io__top_gpiov2. Nets: 727 in the layout against 726 in the schematic.*Nets netgen could not match: *m1_6555_1273#* in the layout, * in the schematic.*}

file delete -force $scratch
cleanupTests
