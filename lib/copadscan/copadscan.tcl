# copadscan package loader
namespace eval copadscan {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach part {util liberty netlist extract compare spice corners pad sensitise iv vt steps bench benchmark report pending cli} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide copadscan 0.1
