# Files a deck of the bad input cases as a job of the project at ROOT, then
# prints its run folder (prepare) or runs it and prints its tagged results
lassign $argv root deck tags action
lappend auto_path [file join $root lib]
package require copadscan
set job [copadscan::spice::job [copadscan::read_file $deck] -tags $tags]
if {$action eq "prepare"} {
    puts [dict get $job rundir]
    exit 0
}
set folders [copadscan::spice::run [list $job]]
puts [copadscan::spice::results [lindex $folders 0]]
