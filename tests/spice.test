package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

# Setup
set cases [file join [file dirname [file normalize [info script]]] cases spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] copadscan-spice-[pid]]
file delete -force $scratch
file mkdir $scratch
set build [file join $scratch build]
copadscan::spice::configure -build $build -jobs 2
set copadscan::spice::worker [list [info nameofexecutable] [file join $cases worker.tcl]]

proc deck {name} {
    return [copadscan::read_file [file join $::cases $name]]
}

proc divider {vdd} {
    copadscan::spice::render [file join $::cases divider.sp] \
        [dict create vdd $vdd include [file join $::cases load.inc]]
}

# Run a prepared deck that must fail; returns the message after checking that
# nothing reached the cache and the run folder holds FAILED.
proc failing {text args} {
    set job [copadscan::spice::job $text {*}$args]
    if {![catch {copadscan::spice::run_deck [dict get $job rundir]} message]} {
        return "run passed"
    }
    if {[file exists [dict get $job cachedir]]} {
        return "cached: $message"
    }
    if {![file isfile [file join [dict get $job rundir] FAILED]]} {
        return "no FAILED: $message"
    }
    return $message
}

# Settings and templates

test spice-1.1 {configure returns the settings} -body {
    copadscan::spice::configure
} -result [dict create build $build jobs 2]

test spice-1.2 {-jobs below one fails} -body {
    copadscan::spice::configure -jobs 0
} -returnCodes error -match glob -result {*-jobs must be a positive integer*}

test spice-1.3 {-jobs not a number fails} -body {
    copadscan::spice::configure -jobs two
} -returnCodes error -match glob -result {*-jobs must be a positive integer*}

test spice-1.4 {version names ngspice} -body {
    copadscan::spice::version
} -match glob -result {ngspice-*}

test spice-1.5 {render fills variables} -body {
    set text [divider 1.8]
    list [lindex [split $text \n] 0] [regexp {V1 a 0 1.8\n} $text] [regexp {\$&v\(b\)} $text]
} -result {{divider at 1.8 V} 1 1}

test spice-1.6 {render with a missing variable fails naming the template} -body {
    copadscan::spice::render [file join $cases divider.sp] {vdd 1.8}
} -returnCodes error -match glob -result {*divider.sp: template uses variable 'include', which is not given}

test spice-1.7 {render of a missing template fails} -body {
    copadscan::spice::render [file join $cases absent.sp] {}
} -returnCodes error -match glob -result {*absent.sp: no such file}

test spice-1.8 {render does not see the runner's own variables} -body {
    copadscan::spice::render [file join $cases locals.sp] {}
} -returnCodes error -match glob -result {*locals.sp: template uses variable 'path', which is not given}

test spice-1.9 {a relative template is taken from the project root} -body {
    set text [copadscan::spice::render tests/cases/spice/divider.sp {vdd 2.5 include /dev/null}]
    lindex [split $text \n] 0
} -result {divider at 2.5 V}

# Cache key

set copy1 [file join $scratch copy1]
set copy2 [file join $scratch copy2]
file copy [file join $cases copy] $copy1
file copy [file join $cases copy] $copy2
set copied [deck copy/deck.sp]

test spice-2.1 {a copied deck and its includes give the same key} -body {
    expr {[copadscan::spice::key $copied $copy1] eq [copadscan::spice::key $copied $copy2]}
} -result 1

test spice-2.2 {one character changed in a nested include changes the key} -body {
    set before [copadscan::spice::key $copied $copy2]
    set path [file join $copy2 models nested.inc]
    copadscan::write_file $path [string map {2meg 3meg} [copadscan::read_file $path]]
    expr {[copadscan::spice::key $copied $copy2] ne $before}
} -result 1

test spice-2.3 {the .lib section name enters the key} -body {
    expr {[copadscan::spice::key $copied $copy1]
          ne [copadscan::spice::key [string map {" fast" " slow"} $copied] $copy1]}
} -result 1

test spice-2.4 {a missing include fails naming the line} -body {
    copadscan::spice::key ".include models/absent.inc\n" $copy1
} -returnCodes error -match glob -result {*line 1: included file */models/absent.inc not found}

test spice-2.5 {a missing nested include fails naming the including file} -body {
    file delete [file join $copy1 models nested.inc]
    copadscan::spice::key $copied $copy1
} -returnCodes error -match glob -result {*/models/load.inc line 2: included file */nested.inc not found}

test spice-2.6 {a garbled include line fails} -body {
    copadscan::spice::key ".include\n" $copy2
} -returnCodes error -match glob -result {*cannot read include line*}

test spice-2.7 {a job with a relative include fails} -body {
    copadscan::spice::job $copied
} -returnCodes error -match glob -result {*include path 'models/load.inc' is not absolute}

# Good run and cache hit

test spice-3.1 {a good run files its tags and outputs in the cache} -body {
    set job [copadscan::spice::job [divider 1.8] -tags op -outputs divider.txt]
    set cachedir [copadscan::spice::run_deck [dict get $job rundir]]
    list [dict get $job cached] [expr {$cachedir eq [dict get $job cachedir]}] \
        [file exists [dict get $job rundir]] \
        [lsort [glob -tails -directory $cachedir * .*]] \
        [string trim [copadscan::read_file [file join $cachedir status]]] \
        [copadscan::spice::results $cachedir]
} -result {0 1 0 {. .. .spiceinit deck.sp divider.txt expect.txt ngspice.log ngspice.pid seconds status} 0 {{op {vb 0.89955 ia -0.00090045}}}}

test spice-3.2 {the second job of a deck is a cache hit and runs no ngspice} -setup {
    set saved $copadscan::spice::ngspice
} -body {
    set job [copadscan::spice::job [divider 1.8] -tags op -outputs divider.txt]
    set log [file join [dict get $job cachedir] ngspice.log]
    set before [file mtime $log]
    set copadscan::spice::ngspice /nonexistent/ngspice
    set folders [copadscan::spice::run [list $job]]
    list [dict get $job cached] [file exists [dict get $job rundir]] \
        [expr {$folders eq [list [dict get $job cachedir]]}] [expr {[file mtime $log] == $before}]
} -cleanup {
    set copadscan::spice::ngspice $saved
} -result {1 0 1 1}

test spice-3.3 {results refuse a folder outside the cache} -body {
    set job [copadscan::spice::job [divider 1.7] -tags op]
    copadscan::spice::results [dict get $job rundir]
} -returnCodes error -match glob -result {*is not a folder of the cache*}

# Failing runs

test spice-4.1 {a failed .op fails the run} -body {
    failing [deck opfail.sp] -tags op
} -match glob -result {*(voltage source loop) failed, log */ngspice.log:*ngspice exit status 1*Error: Transient op failed, timestep too small*}

test spice-4.2 {a floating node that ngspice gets past still fails} -body {
    failing [deck floating.sp] -tags op
} -match glob -result {*Warning: singular matrix:  check node c*Warning: Dynamic gmin stepping failed*Warning: source stepping failed*}

test spice-4.3 {a missing model fails} -body {
    failing [deck nomodel.sp] -tags op
} -match glob -result {*ngspice exit status 1*could not find a valid modelname*tag op was not printed*}

test spice-4.4 {a bad control command fails although ngspice exits with 0} -body {
    failing [deck badcommand.sp] -tags op
} -match glob -result {*frobnicate: no such command available in ngspice}

test spice-4.5 {a missing tag fails} -body {
    failing [divider 1.5] -tags {op op2}
} -match glob -result {*tag op2 was not printed}

test spice-4.6 {a tag printed twice fails} -body {
    failing [deck twice.sp] -tags op
} -match glob -result {*tag op was printed 2 times}

test spice-4.7 {a value that is not a number fails} -body {
    failing [deck text.sp] -tags op
} -match glob -result {*failed, log*:
  ngspice.log line * va of tag op is 'high', not a number
  tag op was not printed}

test spice-4.8 {a non-zero exit fails} -body {
    failing [deck quit.sp] -tags op
} -match glob -result {*failed, log*:
  ngspice exit status 1}

test spice-4.9 {a missing output fails} -body {
    set text [divider 1.6]
    set job [copadscan::spice::job $text -tags op -outputs {divider.txt absent.txt}]
    catch {copadscan::spice::run_deck [dict get $job rundir]} message
    list [file exists [dict get $job cachedir]] $message
} -match glob -result {0 {*failed, log*:
  output absent.txt was not written}}

test spice-4.10 {an unexpected tag fails} -body {
    failing [deck twice.sp] -tags {}
} -match glob -result {*tag op was printed but not expected}

test spice-4.11 {a run killed half-way is reported and not cached} -body {
    set job [copadscan::spice::job [deck slow.sp] -tags done]
    set rundir [dict get $job rundir]
    set worker [open |[list {*}$copadscan::spice::worker $rundir 2>@1] r]
    set pidfile [file join $rundir ngspice.pid]
    for {set count 0} {$count < 500 && ![file exists $pidfile]} {incr count} {
        after 10
    }
    after 200
    exec kill -KILL [string trim [copadscan::read_file $pidfile]]
    set output [read $worker]
    set code [catch {close $worker}]
    list $code [file exists [dict get $job cachedir]] \
        [string trim [copadscan::read_file [file join $rundir status]]] \
        [string match "*slow control loop*ngspice ended by SIGKILL*tag done was not printed*" $output]
} -result {1 0 SIGKILL 1}

test spice-4.12 {run-deck of a folder that is not a run folder fails} -body {
    copadscan::spice::run_deck $scratch
} -returnCodes error -match glob -result {*is not a run folder*}

test spice-4.13 {a garbled expect.txt fails} -body {
    set job [copadscan::spice::job [divider 1.4] -tags op]
    copadscan::write_file [file join [dict get $job rundir] expect.txt] "label x tags\n"
    copadscan::spice::run_deck [dict get $job rundir]
} -returnCodes error -match glob -result {*expect.txt: expected a dict of label, tags and outputs}

test spice-4.14 {a run folder without its deck fails} -body {
    set job [copadscan::spice::job [divider 1.3] -tags op]
    file delete [file join [dict get $job rundir] deck.sp]
    copadscan::spice::run_deck [dict get $job rundir]
} -returnCodes error -match glob -result {*has no deck.sp}

test spice-4.15 {an output name with a folder fails} -body {
    copadscan::spice::job [divider 1.3] -outputs {../up.txt}
} -returnCodes error -match glob -result {*output '../up.txt' must be a plain file name of its own}

test spice-4.16 {an include changed after the job was written fails the run} -body {
    set include [file join $scratch changing.inc]
    copadscan::write_file $include "R9 b 0 5meg\n"
    set job [copadscan::spice::job "changing\n.include $include\nR1 b 0 1k\n.end\n"]
    copadscan::write_file $include "R9 b 0 6meg\n"
    catch {copadscan::spice::run_deck [dict get $job rundir]} message
    list [file exists [dict get $job cachedir]] $message
} -match glob -result {0 {*an included file or the ngspice version changed after the job was written}}

# Log checks

test spice-5.1 {the kit's load warnings do not fail a run} -body {
    copadscan::spice::check_log [join {
        "Warning: Model issue on line 1234 : .model sky130_fd_pr__nfet_01v8__model.0 nmos ..."
        "unrecognized parameter (tref) - ignored"
        "Note: Starting dynamic gmin stepping"
        "Note: Dynamic gmin stepping completed"
        "Circuit: error amplifier bench"
        "@@ op vb=0.9 ia=-9E-04"
    } \n] op ngspice.log
} -result {}

test spice-5.2 {each error and convergence message fails} -body {
    set lines {
        "Error: no such vector"
        "doAnalyses: OP:  Timestep too small; cause unrecorded."
        "op simulation(s) aborted"
        "Warning: iteration limit reached"
        "Warning: singular matrix:  check node c"
        "Warning: Dynamic gmin stepping failed"
        "Warning: source stepping failed"
        "could not find a valid modelname"
        "tran: no convergence"
        "    Simulation interrupted due to error!"
        "frobnicate: no such command available in ngspice"
    }
    set problems {}
    foreach line $lines {
        lappend problems [llength [copadscan::spice::check_log $line {} ngspice.log]]
    }
    set problems
} -result {1 1 1 1 1 1 1 1 1 1 1}

test spice-5.3 {a tagged line that is not name=value fails} -body {
    copadscan::spice::check_log "@@ op vb 0.9" op ngspice.log
} -result {{ngspice.log line 1: 'vb' in tag op is not name=value} {tag op was not printed}}

test spice-5.4 {an empty value fails} -body {
    copadscan::spice::check_log "@@ op va=" op ngspice.log
} -result {{ngspice.log line 1: va of tag op is '', not a number} {tag op was not printed}}

test spice-5.5 {a name given twice in one tagged line fails} -body {
    copadscan::spice::check_log "@@ op va=1 va=2" op ngspice.log
} -result {{ngspice.log line 1: tag op gives va twice} {tag op was not printed}}

test spice-5.6 {a tag glued to the marker fails} -body {
    copadscan::spice::check_log "@@op va=1" op ngspice.log
} -result {{ngspice.log line 1: garbled tagged line '@@op va=1'} {tag op was not printed}}

test spice-5.7 {results keep the printed order} -body {
    copadscan::spice::tagged "@@ v2 a=2\nother\n@@ v1 a=1 b=-1.5e-3\n" log
} -result {{v2 {a 2}} {v1 {a 1 b -1.5e-3}}}

# Pool

test spice-6.1 {-emit writes one line per uncached run and runs nothing} -body {
    set jobs {}
    foreach vdd {1.1 1.2} {
        lappend jobs [copadscan::spice::job [divider $vdd] -tags op]
    }
    set file [file join $scratch jobs.txt]
    set code [catch {copadscan::spice::run $jobs -emit $file} message]
    set lines [split [string trim [copadscan::read_file $file]] \n]
    list $code $message [llength $lines] \
        [string match "bin/copadscan run-deck *runs/[dict get [lindex $jobs 0] key]" [lindex $lines 0]] \
        [file exists [file join [dict get [lindex $jobs 0] rundir] ngspice.log]]
} -match glob -result {1 {2 of 2 runs are not cached; run the lines of *jobs.txt, then this step again} 2 1 0}

test spice-6.2 {the pool runs jobs two at a time and returns them in job order} -body {
    set jobs {}
    foreach vdd {1.0 2.0 3.0 4.0 1.0} {
        lappend jobs [copadscan::spice::job [divider $vdd] -tags op -outputs divider.txt]
    }
    set values {}
    foreach folder [copadscan::spice::run $jobs -progress divider] {
        lappend values [dict get [lindex [copadscan::spice::results $folder] 0 1] vb]
    }
    lappend values $copadscan::spice::pool(peak)
} -output "divider: 1 of 4 runs done\ndivider: 2 of 4 runs done\ndivider: 3 of 4 runs done\ndivider: 4 of 4 runs done\n" \
  -result {0.49975 0.9995 1.49925 1.999 0.49975 2}

test spice-6.3 {-emit with every job cached writes an empty file} -body {
    set job [copadscan::spice::job [divider 1.0] -tags op -outputs divider.txt]
    set file [file join $scratch cached.txt]
    set folders [copadscan::spice::run [list $job] -emit $file]
    list [file size $file] [expr {$folders eq [list [dict get $job cachedir]]}]
} -result {0 1}

test spice-6.4 {a failed run in the pool fails the step naming deck and log} -body {
    set jobs [list [copadscan::spice::job [divider 0.5] -tags op] \
        [copadscan::spice::job [deck quit.sp] -tags op]]
    catch {copadscan::spice::run $jobs} message
    list [file exists [dict get [lindex $jobs 0] cachedir]] \
        [file exists [dict get [lindex $jobs 1] cachedir]] $message
} -match glob -result {1 0 {1 of 2 runs failed:
run of deck */deck.sp (exit status one) failed, log */ngspice.log:
  ngspice exit status 1}}

file delete -force $scratch
cleanupTests
