package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set gpio [file join $copadscan::root pads sky130_fd_io__top_gpiov2.tcl]
set driver [file join [file dirname [file normalize [info script]]] cases pad driver.tcl]
set jobs [dict get [copadscan::spice::configure] jobs]

# Options takes the words after the step and sets the pool size from --jobs
proc restore_jobs {} {
    copadscan::spice::configure -jobs $::jobs
}

# Values of options

test cli-1.1 {a bare --corner at the end fails instead of taking every corner} -body {
    copadscan::cli::Options [list $gpio --corner]
} -returnCodes error -match glob -result {--corner needs a value*usage:*}

test cli-1.2 {--corner followed by another option fails} -body {
    copadscan::cli::Options [list $gpio --corner --modes all]
} -returnCodes error -match glob -result {--corner needs a value*}

test cli-1.3 {--jobs without a value fails, at the end and before another option} -body {
    lmap arguments [list [list $gpio --jobs] [list --jobs --corner tt $gpio]] {
        catch {copadscan::cli::Options $arguments} message
        lindex [split $message \n] 0
    }
} -cleanup restore_jobs -result {{--jobs needs a value} {--jobs needs a value}}

test cli-1.4 {--emit-jobs without a value fails, at the end and before another option} -body {
    lmap arguments [list [list $gpio --emit-jobs] [list $gpio --emit-jobs --jobs 2]] {
        catch {copadscan::cli::Options $arguments} message
        lindex [split $message \n] 0
    }
} -cleanup restore_jobs -result {{--emit-jobs needs a value} {--emit-jobs needs a value}}

test cli-1.5 {--modes without a value fails, at the end and before another option} -body {
    lmap arguments [list [list $gpio --modes] [list $gpio --modes --corner tt]] {
        catch {copadscan::cli::Options $arguments} message
        lindex [split $message \n] 0
    }
} -result {{--modes needs a value} {--modes needs a value}}

test cli-1.6 {a value with one dash is taken and then checked} -body {
    copadscan::cli::Options [list $gpio --jobs -1]
} -cleanup restore_jobs -returnCodes error -result {--jobs takes a whole number of at least 1}

test cli-1.7 {--jobs 1 is taken and 0 fails} -body {
    set options [lindex [copadscan::cli::Options [list $gpio --jobs 1]] 0]
    list [dict get $options jobs] [dict get [copadscan::spice::configure] jobs] \
        [catch {copadscan::cli::Options [list $gpio --jobs 0]} message] $message
} -cleanup restore_jobs -result {1 1 1 {--jobs takes a whole number of at least 1}}

test cli-1.8 {options and the pad spec are parted} -body {
    copadscan::cli::Options [list --corner typ,ss $gpio --modes sample --emit-jobs jobs.txt]
} -result [list {corner {typ ss} jobs {} emit jobs.txt modes sample} [list $gpio]]

# Empty corner names

test cli-2.1 {an empty --corner fails instead of taking every corner} -body {
    copadscan::cli::Options [list $gpio --corner ""]
} -returnCodes error -match glob -result {--corner '' has an empty corner name*}

test cli-2.2 {an empty name after, before or between commas fails} -body {
    lmap value {tt, ,tt tt,,ss ,} {
        catch {copadscan::cli::Options [list $gpio --corner $value]} message
        lindex [split $message \n] 0
    }
} -result {{--corner 'tt,' has an empty corner name} {--corner ',tt' has an empty corner name} {--corner 'tt,,ss' has an empty corner name} {--corner ',' has an empty corner name}}

# Corner names against the pad spec

test cli-3.1 {a name that matches no column fails in either place of the list, naming it and the spec's columns and processes} -body {
    set spec [copadscan::pad::read $gpio]
    lmap value {tt,zz zz,tt} {
        set names [dict get [lindex [copadscan::cli::Options [list $gpio --corner $value]] 0] corner]
        catch {copadscan::cli::CheckCorners $spec $names} message
        set message
    }
} -result [lrepeat 2 "--corner zz matches no column or process of $gpio, which has the columns typ, min, max and the processes tt, ss, ff"]

test cli-3.2 {a process of another spec fails on the one-column driver spec} -body {
    copadscan::cli::CheckCorners [copadscan::pad::read $driver] {ss}
} -returnCodes error -match glob -result {--corner ss matches no column or process of *driver.tcl, which has the columns typ and the processes tt}

test cli-3.3 {a name is matched in its case only} -body {
    copadscan::cli::CheckCorners [copadscan::pad::read $gpio] {TT}
} -returnCodes error -match glob -result {--corner TT matches no column*}

test cli-3.4 {processes, columns and a mix of both pass} -body {
    set spec [copadscan::pad::read $gpio]
    lmap value {tt typ,ss tt,ss,ff} {
        set names [dict get [lindex [copadscan::cli::Options [list $gpio --corner $value]] 0] corner]
        list $names [copadscan::cli::CheckCorners $spec $names]
    }
} -result {{tt {}} {{typ ss} {}} {{tt ss ff} {}}}

test cli-3.5 {the driver spec's own column and process pass} -body {
    copadscan::cli::CheckCorners [copadscan::pad::read $driver] {typ tt}
} -result {}

test cli-3.6 {a name given twice, or a column and its own process, passes} -body {
    set spec [copadscan::pad::read $gpio]
    list [copadscan::cli::CheckCorners $spec {tt tt}] [copadscan::cli::CheckCorners $spec {typ tt}]
} -result {{} {}}

test cli-3.7 {no --corner passes} -body {
    copadscan::cli::CheckCorners [copadscan::pad::read $gpio] {}
} -result {}

test cli-3.8 {a column without a process fails naming the spec} -body {
    set path [makeFile "cell c\npad PAD\nreceiver IN\nnetlist {x.spice}\ncolumns {typ {condition tt_tt_025C_1v80_3v30}}\nobserve {}\ntie {}\n" cli_noprocess.tcl]
    copadscan::cli::CheckCorners [copadscan::pad::read $path] {tt}
} -returnCodes error -match glob -result {*cli_noprocess.tcl: column typ has no process}

test cli-3.9 {garbled columns fail naming the spec} -body {
    set path [makeFile "cell c\npad PAD\nreceiver IN\nnetlist {x.spice}\ncolumns {typ}\nobserve {}\ntie {}\n" cli_garbled.tcl]
    copadscan::cli::CheckCorners [copadscan::pad::read $path] {tt}
} -returnCodes error -match glob -result {*cli_garbled.tcl: columns is not a list of column names and their settings}

rename restore_jobs {}
cleanupTests
