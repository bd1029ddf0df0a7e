# Pool worker for the tests: runs one prepared run folder
lappend auto_path [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lib]
package require copadscan
if {[catch {copadscan::spice::run_deck [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
