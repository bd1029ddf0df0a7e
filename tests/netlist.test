package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases netlist]
set fixtures [file join [file dirname [file normalize [info script]]] fixtures signoff]
set kitNetlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]
set kitModels [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]

set driverRails {VCCD 1.8 VDDIO 3.3 VSSD 0 VSSIO 0}
set padRails {VCCD 1.8 VCCHIB 1.8 VDDA 3.3 VDDIO 3.3 VDDIO_Q 3.3 VSWITCH 3.3
    VSSA 0 VSSD 0 VSSIO 0 VSSIO_Q 0}
set esdSubstitution {cell sky130_test__driver device XGG
    from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5}
set padSubstitution {cell sky130_fd_io__signal_5_sym_hv_local_5term device XI1
    from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5}

proc driver {} {
    return [copadscan::netlist::parse [file join $::cases driver.spice]]
}

proc driverFlat {args} {
    return [copadscan::netlist::flatten [driver] sky130_test__driver {*}$args]
}

proc names {flat} {
    set names {}
    foreach device [dict get $flat devices] {
        lappend names [dict get $device name]
    }
    return $names
}

proc device {flat name} {
    foreach device [dict get $flat devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# One MOSFET alone, for bin edges
proc oneFet {model params} {
    return [dict create file case.spice devices [list [dict create name X1 kind mos type n \
        model $model nodes {d g s b} params $params line 1]]]
}

proc fits {bins model params} {
    return [expr {![catch {copadscan::netlist::check_bins [oneFet $model $params] $bins}]}]
}

# The kit netlist is parsed once and flattened once for all its tests
proc kit {} {
    global kitParsed kitNetlist
    if {![info exists kitParsed]} {
        set kitParsed [copadscan::netlist::parse $kitNetlist]
    }
    return $kitParsed
}

proc pad {} {
    global padFlat padSubstitution
    if {![info exists padFlat]} {
        set padFlat [copadscan::netlist::flatten [kit] sky130_fd_io__top_gpiov2 [list $padSubstitution]]
    }
    return $padFlat
}

proc padClasses {} {
    set nets [copadscan::netlist::pad_nets [pad] PAD $::padRails]
    return [copadscan::netlist::classify [pad] $nets $::padRails]
}

proc padOutputs {} {
    set outputs {}
    foreach entry [padClasses] {
        if {[lindex $entry 1] in {pullup pulldown}} {
            lappend outputs [lindex $entry 0]
        }
    }
    return $outputs
}

# Parsing

test netlist-1.1 {ports, pin directions across two *.PININFO lines, element lines} -body {
    set subckt [dict get [driver] subckts sky130_test__driver]
    set element [lindex [dict get $subckt elements] [dict get $subckt names xpu]]
    list [dict get $subckt ports] [dict get $subckt pininfo DATA] \
        [dict get $subckt pininfo VSSIO] [dict get $element line] \
        [dict get $element params]
} -result {{PAD DATA EN_H IN VCCD VDDIO VSSD VSSIO} I B 28 {m 2 w 5.0 l 0.6 mult 1 sa 0.265 sb 0.265 sd 0.28}}

test netlist-1.2 {a continuation line after .ENDS fails with file and line} -body {
    copadscan::netlist::parse [file join $cases continuation.spice]
} -returnCodes error -match glob -result {*continuation.spice:5: continuation line with nothing to continue}

test netlist-1.3 {a continuation line on the first line fails} -body {
    copadscan::netlist::parse_text "+ W=1\n" case.spice
} -returnCodes error -result {case.spice:1: continuation line with nothing to continue}

test netlist-1.4 {a .SUBCKT without .ENDS fails} -body {
    copadscan::netlist::parse [file join $cases unclosed.spice]
} -returnCodes error -match glob -result {*unclosed.spice:2: .SUBCKT cell not closed by end of file}

test netlist-1.5 {a MOSFET with three nodes fails} -body {
    copadscan::netlist::parse [file join $cases few_nodes.spice]
} -returnCodes error -match glob -result {*few_nodes.spice:3: XM1 has too few nodes (3, model sky130_fd_pr__nfet_01v8 needs 4)}

test netlist-1.6 {a MOSFET with five nodes fails} -body {
    copadscan::netlist::parse_text ".SUBCKT c A\nXM1 A A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ENDS\n" case.spice
} -returnCodes error -result {case.spice:2: XM1 has too many nodes (5, model sky130_fd_pr__nfet_01v8 takes 4)}

test netlist-1.7 {an unknown element letter fails} -body {
    copadscan::netlist::parse_text ".SUBCKT c A\nV1 A 0 1.8\n.ENDS\n" case.spice
} -returnCodes error -result {case.spice:2: unknown element letter 'V' in V1}

test netlist-1.8 {.ENDS without .SUBCKT fails} -body {
    copadscan::netlist::parse_text "* cells\n.ENDS\n" case.spice
} -returnCodes error -result {case.spice:2: .ENDS without .SUBCKT}

test netlist-1.9 {a parameter that is not name=value fails} -body {
    copadscan::netlist::parse_text ".SUBCKT c A B\nXR1 A B sky130_fd_pr__res_generic_po W=1 2\n.ENDS\n" case.spice
} -returnCodes error -result {case.spice:2: parameter '2' of XR1 is not name=value}

test netlist-1.10 {a missing netlist fails} -body {
    copadscan::netlist::parse [file join $cases absent.spice]
} -returnCodes error -match glob -result {*absent.spice: no such file}

test netlist-1.11 {an instance that does not match its subcircuit fails where the cell is used} -body {
    set parsed [copadscan::netlist::parse_text \
        ".SUBCKT leaf A B\n.ENDS\n.SUBCKT unused A\nX1 A leaf\n.ENDS\n.SUBCKT top A B\nX2 A B leaf\n.ENDS\n" case.spice]
    list [llength [dict get [copadscan::netlist::flatten $parsed top] devices]] \
        [catch {copadscan::netlist::flatten $parsed unused} message] $message
} -result {0 1 {case.spice:4: X1 has 1 nodes, subcircuit leaf has 2 ports}}

test netlist-1.12 {an element in two cases of one name fails} -body {
    copadscan::netlist::parse_text ".SUBCKT c A B\nR1 A B 1k\nr1 A B 2k\n.ENDS\n" case.spice
} -returnCodes error -result {case.spice:3: element r1 appears twice in c}

test netlist-1.13 {.ENDS naming another subcircuit fails} -body {
    copadscan::netlist::parse_text ".SUBCKT c A B\nR1 A B 1k\n.ENDS d\n" case.spice
} -returnCodes error -result {case.spice:3: .ENDS d closes subcircuit c}

test netlist-1.14 {a resistor takes a value and a model in either order, not two models} -body {
    set parsed [copadscan::netlist::parse_text \
        ".SUBCKT c A B\nR1 A B 1k rpoly\nR2 A B rpoly 2k\n.ENDS\n" case.spice]
    set elements [dict get $parsed subckts c elements]
    list [dict get [lindex $elements 0] value] [dict get [lindex $elements 0] model] \
        [dict get [lindex $elements 1] value] [dict get [lindex $elements 1] model] \
        [catch {copadscan::netlist::parse_text ".SUBCKT c A B\nR1 A B rpoly rmetal\n.ENDS\n" case.spice} message] $message
} -result {1k rpoly 2k rpoly 1 {case.spice:2: R1 has an unexpected field 'rmetal'}}

test netlist-1.15 {a mult that opens a parenthesis fails with file, line and device} -body {
    copadscan::netlist::parse [file join $cases garbled_mult.spice]
} -returnCodes error -match glob -result {*garbled_mult.spice:3: parameter mult of XM1 is '(1', not a number, a name or an expression in braces or quotes}

test netlist-1.16 {a width that opens a parenthesis on a continuation line fails at the element's line} -body {
    copadscan::netlist::parse [file join $cases garbled_width.spice]
} -returnCodes error -match glob -result {*garbled_width.spice:3: parameter w of XM1 is '(3.0', not a number, a name or an expression in braces or quotes}

test netlist-1.17 {a brace left open fails, naming the fields it ran into} -body {
    copadscan::netlist::parse [file join $cases unclosed_brace.spice]
} -returnCodes error -match glob -result {*unclosed_brace.spice:3: parameter l of XR1 is '\{2\*1.5 m=1', whose braces do not balance}

test netlist-1.18 {an empty value fails, before another parameter and at the end of the line} -body {
    list [catch {copadscan::netlist::parse [file join $cases empty_value.spice]} message] \
        [string range $message [string first empty_value $message] end] \
        [catch {copadscan::netlist::parse_text ".SUBCKT c A B\nXR1 A B sky130_fd_pr__res_generic_po W=1 L=\n.ENDS\n" case.spice} message] $message
} -result {1 {empty_value.spice:3: parameter w of XM1 has no value} 1 {case.spice:2: parameter l of XR1 has no value}}

test netlist-1.19 {expressions in braces and quotes, with spaces, and names parse and write back} -body {
    set parsed [copadscan::netlist::parse [file join $cases expression.spice]]
    set elements [dict get $parsed subckts cell elements]
    set again [copadscan::netlist::parse_text [copadscan::netlist::write $parsed cell {}] written]
    list [dict get [lindex $elements 0] params w] [dict get [lindex $elements 1] params] \
        [expr {[copadscan::netlist::hash [copadscan::netlist::flatten $again cell]]
            eq [copadscan::netlist::hash [copadscan::netlist::flatten $parsed cell]]}]
} -result {{{2*0.5}} {m 1 w {{ (1.0 + 0.5) * 2 }} l '0.15*(1+0)' mult 1 sa nsa topography normal} 1}

test netlist-1.20 {parentheses that do not balance inside braces fail in either direction, balanced ones parse} -body {
    set results {}
    foreach value {{{(1+2}} {{1+2)}} {{(1+2)}}} {
        catch {copadscan::netlist::parse_text \
            ".SUBCKT c A B\nXR1 A B sky130_fd_pr__res_generic_po W=1 L=$value\n.ENDS\n" case.spice} result
        lappend results $result
    }
    list [lrange $results 0 1] [dict get [lindex [dict get [lindex $results 2] subckts c elements] 0] params l]
} -result {{{case.spice:2: parameter l of XR1 is '{(1+2}', whose parentheses do not balance} {case.spice:2: parameter l of XR1 is '{1+2)}', whose parentheses do not balance}} {{(1+2)}}}

test netlist-1.21 {a quote that does not pair, an empty expression and a brace closed early fail} -body {
    set results {}
    foreach value {'1+2 {'1+2"} {''} {{}} {{1}+{2}}} {
        catch {copadscan::netlist::parse_text \
            ".SUBCKT c A B\nXR1 A B sky130_fd_pr__res_generic_po W=1 L=$value\n.ENDS\n" case.spice} message
        lappend results $message
    }
    join $results \n
} -result {case.spice:2: parameter l of XR1 is ''1+2', whose quotes do not pair
case.spice:2: parameter l of XR1 is ''1+2"', whose quotes do not pair
case.spice:2: parameter l of XR1 is '''', an empty expression
case.spice:2: parameter l of XR1 is '{}', an empty expression
case.spice:2: parameter l of XR1 is '{1}+{2}', whose braces do not balance}

# Flattening

test netlist-2.1 {hierarchical names and nets, the empty subcircuit adds nothing} -body {
    set flat [driverFlat]
    list [llength [dict get $flat devices]] [lrange [names $flat] 0 1] \
        [dict get [device $flat Xcore/XP] nodes] [dict get [device $flat Xpu_inv/XN] nodes]
} -result {18 {Xcore/XP Xcore/XN} {data_n DATA VCCD VCCD} {pu_gate latch VSSIO VSSIO}}

test netlist-2.2 {kind, type and lower-case model and parameter names} -body {
    set flat [driverFlat]
    set rs [device $flat XRS]
    set pu [device $flat XPU]
    list [dict get $rs kind] [dict get $rs params] [dict get $pu type] [dict get [device $flat XD1] kind]
} -result {res {w 2 l 3.15 m 1} p diode}

test netlist-2.3 {ports keep their order and directions} -body {
    lrange [dict get [driverFlat] ports] 0 3
} -result {{name PAD direction B} {name DATA direction I} {name EN_H direction I} {name IN direction O}}

test netlist-2.4 {the top is found whatever its case} -body {
    dict get [copadscan::netlist::flatten [driver] SKY130_TEST__DRIVER] top
} -result sky130_test__driver

test netlist-2.5 {a pad name that is not in the netlist fails} -body {
    copadscan::netlist::flatten [driver] sky130_fd_io__top_nopad
} -returnCodes error -match glob -result {*driver.spice: no subcircuit named sky130_fd_io__top_nopad}

test netlist-2.6 {a net written in two cases is one net} -body {
    set parsed [copadscan::netlist::parse_text \
        ".SUBCKT c A\nR1 A Mid 1k\nR2 MID 0 1k\n.ENDS\n" case.spice]
    set flat [copadscan::netlist::flatten $parsed c]
    list [dict get [device $flat R1] nodes] [dict get [device $flat R2] nodes]
} -result {{A Mid} {Mid 0}}

test netlist-2.7 {a substitution naming no element fails} -body {
    driverFlat [list [dict replace $esdSubstitution device XNONE]]
} -returnCodes error -match glob -result {*has no element XNONE in sky130_test__driver}

test netlist-2.8 {a substitution whose model does not match fails} -body {
    driverFlat [list [dict replace $esdSubstitution device XPD]]
} -returnCodes error -result {substitution of XPD in sky130_test__driver: its model is sky130_fd_pr__nfet_g5v0d10v5, not sky130_fd_pr__esd_nfet_g5v0d10v5}

test netlist-2.9 {a substitution in a cell outside the top fails} -body {
    set parsed [copadscan::netlist::parse_text \
        ".SUBCKT a D\nXM1 D D D D sky130_fd_pr__nfet_01v8 w=1 l=1\n.ENDS\n.SUBCKT b D\nR1 D 0 1k\n.ENDS\n" case.spice]
    copadscan::netlist::flatten $parsed b {{cell a device XM1 from sky130_fd_pr__nfet_01v8 to sky130_fd_pr__nfet_g5v0d10v5}}
} -returnCodes error -result {substitution of XM1 in a: the cell is not used under b}

test netlist-2.10 {a substitution with a missing key fails} -body {
    driverFlat [list [dict remove $esdSubstitution from]]
} -returnCodes error -match glob -result {*needs exactly the keys cell, device, from and to, and may give the layout's size}

test netlist-2.11 {a substitution given twice fails} -body {
    driverFlat [list $esdSubstitution $esdSubstitution]
} -returnCodes error -result {substitution of XGG in sky130_test__driver: given twice}

test netlist-2.12 {a subcircuit that contains itself fails} -body {
    set parsed [copadscan::netlist::parse_text ".SUBCKT loop A\nX1 A loop\n.ENDS\n" case.spice]
    copadscan::netlist::flatten $parsed loop
} -returnCodes error -result {case.spice:1: subcircuit loop contains itself}

test netlist-2.13 {a *.PININFO pin that is not a port fails when its cell is the top} -body {
    set parsed [copadscan::netlist::parse_text \
        ".SUBCKT c A B\n*.PININFO A:I B:O VSWITCH:I\nR1 A B 1k\n.ENDS\n" case.spice]
    copadscan::netlist::flatten $parsed c
} -returnCodes error -match glob -result {*:2: \*.PININFO names VSWITCH, which is not a port of c}

test netlist-2.14 {a *.PININFO pin that is not a port is kept below the top} -body {
    set parsed [copadscan::netlist::parse_text \
        ".SUBCKT c A B\n*.PININFO A:I B:O VSWITCH:I\nR1 A B 1k\n.ENDS\n.SUBCKT top P Q\nX1 P Q c\n.ENDS\n" case.spice]
    set flat [copadscan::netlist::flatten $parsed top]
    list [names $flat] [dict get $parsed subckts c pininfo]
} -result {X1/R1 {A I B O}}

# Model bins

test netlist-3.1 {bins of a model file, a wrapper taking the bins it wraps} -body {
    set bins [copadscan::netlist::bins [file join $cases models.spice]]
    list [dict get $bins sky130_fd_pr__esd_nfet_g5v0d10v5] \
        [llength [dict get $bins sky130_fd_pr__nfet_g5v0d16v0]] \
        [dict exists $bins sky130_fd_pr__nfet_05v0_nvt]
} -result {{{model esd_model.0 lmin 5.45e-7 lmax 1.05e-6 wmin 1.7495e-5 wmax 0.000105}} 2 0}

test netlist-3.2 {a device outside every bin fails, naming it} -body {
    copadscan::netlist::check_bins [driverFlat] [copadscan::netlist::bins [file join $cases models.spice]]
} -returnCodes error -result {XGG: model sky130_fd_pr__esd_nfet_g5v0d10v5 has no bin for w=5.4 l=0.6}

test netlist-3.3 {with its substitution it fits, and the substitution is recorded} -body {
    set flat [driverFlat [list $esdSubstitution]]
    list [copadscan::netlist::check_bins $flat [copadscan::netlist::bins [file join $cases models.spice]]] \
        [copadscan::netlist::substituted $flat] [dict get [device $flat XGG] model]
} -result {14 {{name XGG from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 w 5.4 l 0.6}} sky130_fd_pr__nfet_g5v0d10v5}

# The expected edges were found by ngspice 45 runs with ngbehavior=hsa on the
# kit's esd_nfet_g5v0d10v5, whose one bin is the esd_model.0 of models.spice.
test netlist-3.4 {bin edges of W: wmin holds, wmax does not} -body {
    set bins [copadscan::netlist::bins [file join $cases models.spice]]
    set results {}
    foreach w {17.494 17.49499 17.495 17.4949999 104.999 104.99999 104.9999999 105} {
        lappend results $w [fits $bins sky130_fd_pr__esd_nfet_g5v0d10v5 [list w $w l 0.6]]
    }
    set results
} -result {17.494 0 17.49499 0 17.495 1 17.4949999 1 104.999 1 104.99999 1 104.9999999 0 105 0}

test netlist-3.5 {bin edges of L in single precision: lmax 1.05 holds, 1.0500001 does not} -body {
    set bins [copadscan::netlist::bins [file join $cases models.spice]]
    set results {}
    foreach l {0.5449999 0.545 1.0499999 1.05 1.0500001 1.06} {
        lappend results $l [fits $bins sky130_fd_pr__esd_nfet_g5v0d10v5 [list w 20 l $l]]
    }
    set results
} -result {0.5449999 0 0.545 1 1.0499999 1 1.05 1 1.0500001 0 1.06 0}

test netlist-3.6 {on a shared edge the upper bin holds, past the top edge none} -body {
    set bins [copadscan::netlist::bins [file join $cases models.spice]]
    list [fits $bins sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 1.0}] \
        [fits $bins sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 4.0}] \
        [fits $bins sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 3.9}]
} -result {1 0 1}

test netlist-3.7 {W is taken per finger} -body {
    set bins [copadscan::netlist::bins [file join $cases models.spice]]
    list [fits $bins sky130_fd_pr__nfet_g5v0d10v5 {w 19.8 l 0.6 nf 2}] \
        [fits $bins sky130_fd_pr__nfet_g5v0d10v5 {w 20 l 0.6 nf 2}] \
        [fits $bins sky130_fd_pr__nfet_g5v0d10v5 {w 19.8 l 0.6}]
} -result {1 0 0}

test netlist-3.8 {a MOSFET whose model has no bins fails} -body {
    copadscan::netlist::check_bins [oneFet sky130_fd_pr__nfet_05v0_nvt {w 5 l 1}] \
        [copadscan::netlist::bins [file join $cases models.spice]]
} -returnCodes error -result {X1: model sky130_fd_pr__nfet_05v0_nvt has no bins in the model file}

test netlist-3.9 {a MOSFET without L fails} -body {
    copadscan::netlist::check_bins [oneFet sky130_fd_pr__nfet_g5v0d10v5 {w 5}] \
        [copadscan::netlist::bins [file join $cases models.spice]]
} -returnCodes error -result {X1: model sky130_fd_pr__nfet_g5v0d10v5, no l given}

test netlist-3.10 {a bin without width limits fails} -body {
    copadscan::netlist::bins [file join $cases half_bin.spice]
} -returnCodes error -match glob -result {*half_bin.spice:4: model nshort_model.1 has bin limits but no wmin, wmax}

test netlist-3.11 {a missing model file fails} -body {
    copadscan::netlist::bins [file join $cases absent_models.spice]
} -returnCodes error -match glob -result {*absent_models.spice: no such file}

test netlist-3.12 {a width the bin check cannot read fails with file, line and device} -body {
    set flat [copadscan::netlist::flatten [copadscan::netlist::parse [file join $cases expression.spice]] cell]
    copadscan::netlist::check_bins $flat [copadscan::netlist::bins [file join $cases models.spice]]
} -returnCodes error -match glob -result {*expression.spice:3: w of XM1 is '{2*0.5}', which the bin check cannot read as a positive number}

test netlist-3.13 {a finger count of 0 fails, the least positive count is read} -body {
    set bins [copadscan::netlist::bins [file join $cases models.spice]]
    list [catch {copadscan::netlist::check_bins [oneFet sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 1 nf 0}] $bins} message] $message \
        [catch {copadscan::netlist::check_bins [oneFet sky130_fd_pr__nfet_g5v0d10v5 {w 5 l 1 nf 1e-300}] $bins} message] $message
} -result {1 {case.spice:1: nf of X1 is '0', which the bin check cannot read as a positive number} 1 {X1: model sky130_fd_pr__nfet_g5v0d10v5 has no bin for w=5 l=1}}

test netlist-3.14 {a width and finger count too large for a double fail} -body {
    copadscan::netlist::check_bins [oneFet sky130_fd_pr__nfet_g5v0d10v5 {w 1e400 l 1 nf 1e400}] \
        [copadscan::netlist::bins [file join $cases models.spice]]
} -returnCodes error -result {case.spice:1: nf of X1 is '1e400', which the bin check cannot read as a positive number}

# Pad nets, classes and cone

test netlist-4.1 {pad nets follow the series resistor and stop at a rail} -body {
    copadscan::netlist::pad_nets [driverFlat] PAD $driverRails
} -result {PAD pad_i}

test netlist-4.2 {classes of the devices on the pad} -body {
    set flat [driverFlat]
    copadscan::netlist::classify $flat [copadscan::netlist::pad_nets $flat PAD $driverRails] $driverRails
} -result {{XPU pullup} {XPD pulldown} {XRS other} {XD1 esd} {XD2 esd} {XGG esd} {XRX receiver} {RW other}}

test netlist-4.3 {a rail just above 0 V makes a pull-up} -body {
    set flat [driverFlat]
    set rails [dict replace $driverRails VSSIO 0.001]
    lindex [copadscan::netlist::classify $flat {PAD pad_i} $rails] 1
} -result {XPD pullup}

test netlist-4.4 {a pad pin that is not a port fails} -body {
    copadscan::netlist::pad_nets [driverFlat] PADX $driverRails
} -returnCodes error -result {sky130_test__driver has no port PADX}

test netlist-4.5 {a rail voltage that is not a number fails} -body {
    copadscan::netlist::pad_nets [driverFlat] PAD {VDDIO 3v3}
} -returnCodes error -result {rail VDDIO: '3v3' is not a voltage}

test netlist-4.6 {cone: a core pin through an inverter and a latch, an hv pin} -body {
    copadscan::netlist::cone [driverFlat] {XPU XPD} $driverRails
} -result {DATA {domain core first_rail VCCD rails {VCCD VDDIO}} EN_H {domain hv first_rail VDDIO rails VDDIO}}

test netlist-4.7 {cone picks the lowest rail whichever rail is lower} -body {
    set rails [dict replace $driverRails VCCD 3.3 VDDIO 1.8]
    dict get [copadscan::netlist::cone [driverFlat] {XPU XPD} $rails] DATA
} -result {domain core first_rail VDDIO rails {VDDIO VCCD}}

test netlist-4.8 {cone does not depend on the order of the rails} -body {
    copadscan::netlist::cone [driverFlat] {XPD XPU} {VSSIO 0 VSSD 0 VDDIO 3.3 VCCD 1.8}
} -result {DATA {domain core first_rail VCCD rails {VCCD VDDIO}} EN_H {domain hv first_rail VDDIO rails VDDIO}}

test netlist-4.9 {a first rail at 2.5 V is core, just above it is hv} -body {
    set flat [driverFlat]
    list [dict get [copadscan::netlist::cone $flat XPD [dict replace $driverRails VDDIO 2.5]] EN_H domain] \
        [dict get [copadscan::netlist::cone $flat XPD [dict replace $driverRails VDDIO 2.51]] EN_H domain]
} -result {core hv}

test netlist-4.10 {cone of an unknown output fails} -body {
    copadscan::netlist::cone [driverFlat] {XPU XNONE} $driverRails
} -returnCodes error -result {sky130_test__driver: no device XNONE}

test netlist-4.11 {cone without pin directions fails} -body {
    set text [copadscan::read_file [file join $cases driver.spice]]
    regsub -all -line {^\*\.PININFO.*$} $text "" text
    set flat [copadscan::netlist::flatten [copadscan::netlist::parse_text $text driver.spice] sky130_test__driver]
    copadscan::netlist::cone $flat {XPU XPD} $driverRails
} -returnCodes error -result {sky130_test__driver: port DATA has no direction, so the cone cannot tell an input from an output}

test netlist-4.12 {classes do not depend on which side is the drain} -body {
    set parsed [copadscan::netlist::parse_text [join {
        ".SUBCKT p PAD G VDDIO VSSIO"
        "*.PININFO PAD:B G:I VDDIO:B VSSIO:B"
        "XA VDDIO G PAD VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5"
        "XB PAD G VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5"
        "XC VSSIO G PAD VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5"
        "XD PAD tie tie VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5"
        "XE PAD G mid VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5"
        ".ENDS"} \n] case.spice]
    copadscan::netlist::classify [copadscan::netlist::flatten $parsed p] PAD {VDDIO 3.3 VSSIO 0}
} -result {{XA pullup} {XB pulldown} {XC pulldown} {XD esd} {XE other}}

# Writing and hashing

test netlist-5.1 {written text has one line per element and flattens to the same hash} -body {
    set text [copadscan::netlist::write [driver] sky130_test__driver [list $esdSubstitution]]
    set again [copadscan::netlist::flatten [copadscan::netlist::parse_text $text written] sky130_test__driver]
    list [regexp -line {^\+} $text] [regexp -line {^XGG .* sky130_fd_pr__nfet_g5v0d10v5 } $text] \
        [expr {[copadscan::netlist::hash $again] eq [copadscan::netlist::hash [driverFlat [list $esdSubstitution]]]}]
} -result {0 1 1}

test netlist-5.2 {the hash ignores device order and sees a parameter change} -body {
    set flat [driverFlat]
    set reversed [dict replace $flat devices [lreverse [dict get $flat devices]]]
    set devices [dict get $flat devices]
    lset devices 0 [dict replace [lindex $devices 0] params {m 1 w 1.01 l 0.15}]
    set changed [dict replace $flat devices $devices]
    list [expr {[copadscan::netlist::hash $reversed] eq [copadscan::netlist::hash $flat]}] \
        [expr {[copadscan::netlist::hash $changed] eq [copadscan::netlist::hash $flat]}]
} -result {1 0}

test netlist-5.3 {the hash sees a substitution} -body {
    expr {[copadscan::netlist::hash [driverFlat]] eq [copadscan::netlist::hash [driverFlat [list $esdSubstitution]]]}
} -result 0

test netlist-5.4 {write with a substitution outside the top fails} -body {
    set parsed [copadscan::netlist::parse_text \
        ".SUBCKT a D\nXM1 D D D D sky130_fd_pr__nfet_01v8 w=1 l=1\n.ENDS\n.SUBCKT b D\nR1 D 0 1k\n.ENDS\n" case.spice]
    copadscan::netlist::write $parsed b {{cell a device XM1 from sky130_fd_pr__nfet_01v8 to sky130_fd_pr__nfet_g5v0d10v5}}
} -returnCodes error -result {substitution of XM1 in a: the cell is not used under b}

# The kit netlist

test netlist-6.1 {the kit netlist parses} -body {
    list [dict size [dict get [kit] subckts]] [dict get [kit] subckts sky130_fd_io__top_gpiov2 line]
} -result {463 7094}

test netlist-6.2 {the esd_nfet substitution reaches the receiver's two clamps} -body {
    copadscan::netlist::substituted [pad]
} -result {{name Xipath_q0/XI120/Xggnfet6_q0/XI1 from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 w 5.4 l 0.6} {name Xipath_q0/XI120/Xggnfet1_q0/XI1 from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 w 5.4 l 0.6}}

test netlist-6.3 {every MOSFET fits a bin after the substitution, and only those two do not before} -body {
    set bins [copadscan::netlist::bins $kitModels]
    set checked [copadscan::netlist::check_bins [pad] $bins]
    set unfit {}
    foreach device [dict get [copadscan::netlist::flatten [kit] sky130_fd_io__top_gpiov2] devices] {
        if {[dict get $device kind] eq "mos"
            && ![fits $bins [dict get $device model] [dict get $device params]]} {
            lappend unfit [dict get $device name]
        }
    }
    list $checked $unfit
} -result {1009 {Xipath_q0/XI120/Xggnfet6_q0/XI1 Xipath_q0/XI120/Xggnfet1_q0/XI1}}

test netlist-6.4 {the kit netlist and signoff's copy flatten to the same hash} -body {
    set copy [copadscan::netlist::parse [file join $fixtures cells.tt.spice]]
    set flat [copadscan::netlist::flatten $copy sky130_fd_io__top_gpiov2 [list $padSubstitution]]
    expr {[copadscan::netlist::hash $flat] eq [copadscan::netlist::hash [pad]]}
} -result 1

test netlist-6.5 {classes on the pad: 28 strong legs and the weak and slow pulls on each side} -body {
    set counts {}
    foreach entry [padClasses] {
        lassign $entry name class
        if {$class in {pullup pulldown}} {
            regexp {(amux|strong_slow|weak|strong)} $name -> group
            dict incr counts $class/$group
        } else {
            dict incr counts $class
        }
    }
    lsort -stride 2 $counts
} -result {esd 2 other 57 pulldown/amux 2 pulldown/strong 28 pulldown/strong_slow 1 pulldown/weak 1 pullup/amux 2 pullup/strong 28 pullup/strong_slow 1 pullup/weak 2 receiver 7}

test netlist-6.6 {the weak pulls sit behind the weak resistor chain} -body {
    set flat [pad]
    set weak Xopath_q0/Xodrvr_q0/Xodrvr_q0/weak_pad
    list [expr {$weak in [copadscan::netlist::pad_nets $flat PAD $padRails]}] \
        [lindex [dict get [device $flat Xopath_q0/Xodrvr_q0/Xodrvr_q0/Xpddrvr_weak_q0/Xndrv1_q0] nodes] 0]
} -result {1 Xopath_q0/Xodrvr_q0/Xodrvr_q0/weak_pad}

test netlist-6.7 {the cone holds the driver's controls} -body {
    set cone [copadscan::netlist::cone [pad] [padOutputs] $padRails]
    set missing {}
    foreach pin {OUT OE_N DM[2] DM[1] DM[0] SLOW ENABLE_H HLD_H_N HLD_OVR} {
        if {![dict exists $cone $pin]} {
            lappend missing $pin
        }
    }
    set missing
} -result {}

test netlist-6.8 {each cone pin's domain equals its Liberty related_power_pin} -body {
    set related {DM[2] VCCD DM[1] VCCD DM[0] VCCD OUT VCCHIB OE_N VCCHIB SLOW VCCD
        HLD_OVR VCCD INP_DIS VCCD VTRIP_SEL VCCD IB_MODE_SEL VCCD ANALOG_EN VCCD
        ANALOG_POL VCCD ANALOG_SEL VCCD ENABLE_VDDIO VCCHIB ENABLE_H VDDIO
        HLD_H_N VDDIO ENABLE_INP_H VDDIO ENABLE_VDDA_H VDDA
        ENABLE_VSWITCH_H VSWITCH}
    set domains {VCCD core VCCHIB core VDDIO hv VDDA hv VSWITCH hv VDDIO_Q hv}
    set mismatches {}
    dict for {pin found} [copadscan::netlist::cone [pad] [padOutputs] $padRails] {
        set expected [dict get $domains [dict get $related $pin]]
        if {[dict get $found domain] ne $expected} {
            lappend mismatches $pin [dict get $found domain] $expected
        }
    }
    set mismatches
} -result {}

test netlist-6.9 {ngspice simulates the written pad with the kit's models} -body {
    set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] copadscan-netlist-[pid]]
    file mkdir $run
    copadscan::write_file [file join $run cells.sp] \
        [copadscan::netlist::write [kit] sky130_fd_io__top_gpiov2 [list $padSubstitution]]
    copadscan::write_file [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set sources {}
    foreach {pin volts} {VCCD 1.8 VCCHIB 1.8 VDDA 3.3 VDDIO 3.3 VDDIO_Q 3.3 VSWITCH 3.3
        VSSA 0 VSSD 0 VSSIO 0 VSSIO_Q 0 OUT 1.8 OE_N 0 DM2 1.8 DM1 1.8 DM0 0 SLOW 0
        ENABLE_H 3.3 INP_DIS 0 HLD_OVR 0 HLD_H_N 3.3 VTRIP_SEL 0 ENABLE_VDDA_H 3.3
        ENABLE_INP_H 0 IB_MODE_SEL 0 ANALOG_EN 0 ANALOG_POL 0 ANALOG_SEL 0
        ENABLE_VDDIO 1.8 ENABLE_VSWITCH_H 3.3 PAD 1.65} {
        lappend sources "V$pin $pin 0 $volts"
    }
    foreach pin {AMUXBUS_A AMUXBUS_B PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H} {
        lappend sources "R$pin $pin VSSA 1G"
    }
    set ports {}
    foreach port [dict get [pad] ports] {
        lappend ports [string map {[ "" ] ""} [dict get $port name]]
    }
    copadscan::write_file [file join $run deck.sp] [join [list "* written pad at one operating point" \
        ".include [file join $fixtures header.tt.spice]" ".include cells.sp" {*}$sources \
        "Xdut $ports sky130_fd_io__top_gpiov2" .control op {print -i(vpad)} .endc .end] \n]\n
    set here [pwd]
    cd $run
    catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} log
    cd $here
    list [regexp {could not find a valid modelname} $log] [regexp -line {^-i\(vpad\) = [-0-9.e+]+$} $log]
} -cleanup {
    file delete -force $run
} -result {0 1}

# A netlist file that only includes another

test netlist-20.1 {a file of one .include line is read through to the included file, relative to its own folder} -body {
    set folder [file join [temporaryDirectory] included]
    file mkdir $folder
    file copy -force [file join $cases driver.spice] $folder
    copadscan::write_file [file join $folder handed.sp] "* handed over\n.include driver.spice\n"
    set parsed [copadscan::netlist::parse_included [file join $folder handed.sp]]
    list [file tail [dict get $parsed file]] [expr {[llength [dict keys [dict get $parsed subckts]]] > 0}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] included]
} -result {driver.spice 1}

test netlist-20.2 {a file with an .include and other lines is read as it is, and fails on the .include} -body {
    set path [makeFile "* two statements\n.include driver.sp\nR1 a b 1k\n" twolines.sp]
    copadscan::netlist::parse_included $path
} -cleanup {
    removeFile twolines.sp
} -returnCodes error -match glob -result {*twolines.sp:2: unsupported control statement .include}

test netlist-20.3 {an included file that does not exist fails naming it} -body {
    set path [makeFile ".include nothere.sp\n" missing_include.sp]
    copadscan::netlist::parse_included $path
} -cleanup {
    removeFile missing_include.sp
} -returnCodes error -match glob -result {*/nothere.sp: no such file}

cleanupTests
