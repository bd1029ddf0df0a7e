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

# Standard output of a script run in the caller's frame
proc printed {script} {
    set saved [open /dev/null w]
    set path [file join $::scratch capture.txt]
    set channel [open $path w]
    chan push stdout [list apply {{channel command handle args} {
        switch -- $command {
            initialize { return {initialize finalize write} }
            write { puts -nonewline $channel [lindex $args 0]; return "" }
        }
    }} $channel]
    try {
        uplevel 1 $script
    } finally {
        chan pop stdout
        close $channel
        close $saved
    }
    return [copadscan::read_file $path]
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

test spice-2.8 {an include line rewritten at the same length is found again, as in a fresh process} -body {
    set folder [file join $scratch rewritten]
    copadscan::write_file [file join $folder first.inc] "R1 a 0 1k\n"
    copadscan::write_file [file join $folder other.inc] "R1 a 0 2k\n"
    copadscan::write_file [file join $folder top.inc] ".include first.inc\n"
    set deck ".include [file join $folder top.inc]\n"
    set before [copadscan::spice::key $deck]
    copadscan::write_file [file join $folder top.inc] ".include other.inc\n"
    set after [copadscan::spice::key $deck]
    array unset copadscan::spice::scanned
    list [expr {$after ne $before}] [expr {[copadscan::spice::key $deck] eq $after}]
} -result {1 1}

# Good run and cache hit

test spice-3.1 {a good run files its tags and outputs in the cache} -body {
    set job [copadscan::spice::job [divider 1.8] -tags op -outputs divider.txt]
    set cachedir [copadscan::spice::run_deck [dict get $job rundir]]
    list [dict get $job cached] [expr {$cachedir eq [dict get $job cachedir]}] \
        [file exists [dict get $job rundir]] \
        [lsort [glob -tails -directory $cachedir * .*]] \
        [string trim [copadscan::read_file [file join $cachedir status]]] \
        [copadscan::spice::results $cachedir]
} -result {0 1 0 {. .. .spiceinit deck.sp divider.txt expect.txt ngspice.log ngspice.pid seconds sha256sums status times.txt usage} 0 {{op {vb 0.89955 ia -0.00090045}}}}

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

test spice-5.8 {dynamic gmin stepping that true gmin stepping then completes passes} -body {
    copadscan::spice::check_log [join {
        " Reference value :  7.80000e+01\r Reference value :  8.60000e+01\rNote: Starting dynamic gmin stepping"
        "Warning: Dynamic gmin stepping failed"
        "Note: Starting true gmin stepping"
        " Reference value :  8.70000e+01\rNote: True gmin stepping completed"
    } \n] {} ngspice.log
} -result {}

test spice-5.9 {dynamic gmin stepping that nothing completes fails} -body {
    lmap tail {
        {"Note: Starting true gmin stepping" "Warning: True gmin stepping failed"}
        {"Note: Starting true gmin stepping"}
        {"Note: Starting source stepping" "Note: Source stepping completed"}
    } {
        llength [copadscan::spice::check_log [join [concat {"Warning: Dynamic gmin stepping failed"} $tail] \n] {} ngspice.log]
    }
} -result {2 1 1}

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

# Compatibility reset

test spice-7.1 {compatibility_reset says why, unsets ngbehavior and sources the reset script} -body {
    set path [file join $copadscan::root decks compatibility_reset.sp]
    set lines [split [copadscan::spice::compatibility_reset] \n]
    list [llength $lines] [lmap line [lrange $lines 0 1] {string index $line 0}] \
        [expr {[lrange $lines 2 end] eq [list "unset ngbehavior" "source $path"]}] \
        [lindex [split [copadscan::read_file $path] \n] 0]
} -result {4 {* *} 1 *ng_script}

# With ngbehavior=hsa ngspice 45 gives (-2)**1.5 as 4, and in its own mode
# as 2.828427, so an unchanged value means the flags were not read again.
test spice-7.2 {an expression that differs between the modes changes after the reset} -body {
    set text [copadscan::spice::render [file join $cases reset.sp] \
        [dict create reset [copadscan::spice::compatibility_reset]]]
    set job [copadscan::spice::job $text -tags {hsa reset}]
    set folder [lindex [copadscan::spice::run [list $job]] 0]
    set values {}
    foreach result [copadscan::spice::results $folder] {
        lassign $result tag found
        lappend values $tag [format %.4f [dict get $found vb]]
    }
    set values
} -result {hsa 4.0000 reset 2.8284}

test spice-7.3 {a missing reset script fails} -setup {
    set saved $copadscan::root
    set empty [file join $scratch noreset]
    file mkdir [file join $empty decks]
} -body {
    set copadscan::root $empty
    copadscan::spice::compatibility_reset
} -cleanup {
    set copadscan::root $saved
} -returnCodes error -match glob -result {*/noreset/decks/compatibility_reset.sp: no such file}

# Sourced scripts in the key

set sourced1 [file join $scratch sourced1]
set sourced2 [file join $scratch sourced2]
file copy [file join $cases sourced] $sourced1
file copy [file join $cases sourced] $sourced2
set sourcing [deck sourced/deck.sp]

test spice-8.1 {copies of a sourced script at other paths give the same key} -body {
    expr {[copadscan::spice::key $sourcing $sourced1] eq [copadscan::spice::key $sourcing $sourced2]}
} -result 1

test spice-8.2 {one character changed in a sourced script changes the key} -body {
    set before [copadscan::spice::key $sourcing $sourced2]
    set path [file join $sourced2 scripts outer.sp]
    copadscan::write_file $path [string map {"key tests" "key test"} [copadscan::read_file $path]]
    expr {[copadscan::spice::key $sourcing $sourced2] ne $before}
} -result 1

test spice-8.3 {a script sourced by an ng_script file enters the key} -body {
    set before [copadscan::spice::key $sourcing $sourced2]
    set path [file join $sourced2 scripts inner.sp]
    copadscan::write_file $path [string map {"script 1" "script 2"} [copadscan::read_file $path]]
    expr {[copadscan::spice::key $sourcing $sourced2] ne $before}
} -result 1

test spice-8.4 {a source line outside a control block is an ordinary line} -body {
    set text "outside\nsource absent.sp\n.control\nop\n.endc\nsource absent.sp\n.end\n"
    list [copadscan::spice::includes $text deck] \
        [expr {[copadscan::spice::key $text $sourced1]
               ne [copadscan::spice::key [string map {absent.sp other.sp} $text] $sourced1]}]
} -result {{} 1}

test spice-8.5 {a missing sourced script fails naming the line} -body {
    copadscan::spice::key "missing\n.control\nsource scripts/absent.sp\n.endc\n" $sourced1
} -returnCodes error -match glob -result {*line 3: included file */scripts/absent.sp not found}

test spice-8.6 {a missing script sourced by an ng_script file fails naming that file} -body {
    file delete [file join $sourced1 scripts inner.sp]
    copadscan::spice::key $sourcing $sourced1
} -returnCodes error -match glob -result {*/scripts/outer.sp line 3: included file */scripts/inner.sp not found}

test spice-8.7 {a job with a relative sourced script fails} -body {
    copadscan::spice::job $sourcing
} -returnCodes error -match glob -result {*line 5: include path 'scripts/outer.sp' is not absolute}

# The template names its netlist and reset script by absolute path, so the
# copy is rendered again with its own folder before the job is taken.
test spice-8.8 {a project copied to another folder hits the cache} -setup {
    set savedBuild [dict get [copadscan::spice::configure] build]
    set savedNgspice $copadscan::spice::ngspice
    set original [file join $scratch project1]
    set moved [file join $scratch project2]
    file copy [file join $cases project] $original
} -body {
    copadscan::spice::configure -build [file join $original build]
    set first [copadscan::spice::render [file join $original deck.sp] [dict create project $original]]
    set job [copadscan::spice::job $first -tags op]
    set before [copadscan::spice::results [lindex [copadscan::spice::run [list $job]] 0]]

    file copy $original $moved
    copadscan::spice::configure -build [file join $moved build]
    set copadscan::spice::ngspice /nonexistent/ngspice
    set second [copadscan::spice::render [file join $moved deck.sp] [dict create project $moved]]
    set copied [copadscan::spice::job $second -tags op]
    set folders [copadscan::spice::run [list $copied]]
    list [dict get $job cached] [dict get $copied cached] \
        [expr {$first ne $second}] [expr {[dict get $copied key] eq [dict get $job key]}] \
        [string match $moved/build/cache/* [lindex $folders 0]] \
        [file exists [dict get $copied rundir]] \
        [expr {[copadscan::spice::results [lindex $folders 0]] eq $before}] $before
} -cleanup {
    copadscan::spice::configure -build $savedBuild
    set copadscan::spice::ngspice $savedNgspice
} -result {0 1 1 1 1 0 1 {{op {vb 0.9}}}}

# Run cost

test spice-9.1 {-cost of zero fails} -body {
    copadscan::spice::job [divider 2.1] -cost 0
} -returnCodes error -match glob -result {*-cost must be a positive number, not '0'}

test spice-9.2 {a negative -cost fails} -body {
    copadscan::spice::job [divider 2.1] -cost -1
} -returnCodes error -match glob -result {*-cost must be a positive number, not '-1'}

test spice-9.3 {a -cost that is not a number fails} -body {
    copadscan::spice::job [divider 2.1] -cost abc
} -returnCodes error -match glob -result {*-cost must be a positive number, not 'abc'}

test spice-9.4 {a small positive -cost is taken and the default is one} -body {
    list [dict get [copadscan::spice::job [divider 2.1] -cost 1e-6] cost] \
        [dict get [copadscan::spice::job [divider 2.1]] cost]
} -result {1e-6 1.0}

# Order of the keys in the -emit file of a list of jobs
proc started {jobs} {
    set file [file join $::scratch started.txt]
    if {![catch {copadscan::spice::run $jobs -emit $file} message]} {
        return "run passed"
    }
    set keys {}
    foreach line [split [string trim [copadscan::read_file $file]] \n] {
        lappend keys [file tail [lindex $line end]]
    }
    return $keys
}

test spice-9.5 {uncached runs start with the largest cost in both input orders} -body {
    set jobs {}
    foreach vdd {2.2 2.3 2.4} cost {1 3 2.5} {
        lappend jobs [copadscan::spice::job [divider $vdd] -tags op -cost $cost]
    }
    set expected [lmap index {1 2 0} {dict get [lindex $jobs $index] key}]
    list [expr {[started $jobs] eq $expected}] [expr {[started [lreverse $jobs]] eq $expected}]
} -result {1 1}

test spice-9.6 {runs of equal cost keep the list order} -body {
    set small [copadscan::spice::job [divider 2.5] -tags op -cost 0.5]
    set first [copadscan::spice::job [divider 2.6] -tags op]
    set second [copadscan::spice::job [divider 2.7] -tags op -cost 1]
    lassign [lmap job [list $small $first $second] {dict get $job key}] smallKey firstKey secondKey
    list [expr {[started [list $small $first $second]] eq [list $firstKey $secondKey $smallKey]}] \
        [expr {[started [list $second $small $first]] eq [list $secondKey $firstKey $smallKey]}]
} -result {1 1}

# CPU time of a run

test spice-10.1 {CPU seconds add user and system time of the children, minutes included} -body {
    copadscan::spice::cpu_seconds "0m0.003s 0m0.000s\n1m2.500s 0m0.250s\n" times.txt
} -result 62.75

test spice-10.2 {the shell's own line is not taken for the children's} -body {
    copadscan::spice::cpu_seconds "0m9.000s 0m9.000s\n0m1.000s 0m0.500s" times.txt
} -result 1.5

test spice-10.3 {a garbled, empty or one-line times output fails naming the file} -body {
    lmap text [list "" "0m1.000s 0m0.500s" "0m0.003s 0m0.000s\n0m1.0 0m0.5s" \
        "0m0.003s 0m0.000s\n0m1.000s 0m0.500s\nextra"] {
        catch {copadscan::spice::cpu_seconds $text /run/times.txt} message
        string match "/run/times.txt: expected two lines of bash times output*" $message
    }
} -result {1 1 1 1}

# A single-threaded run cannot use more CPU than wall time, and an idle
# machine gives it most of that. Counting a second twice, or half a second,
# falls outside both bounds.
test spice-10.4 {a run's CPU time lies between half its wall time and its wall time} -body {
    set job [copadscan::spice::job [deck cpuload.sp] -tags load]
    set cachedir [copadscan::spice::run_deck [dict get $job rundir]]
    set usage [string trim [copadscan::read_file [file join $cachedir usage]]]
    set wall [expr {([dict get $usage ended_ms] - [dict get $usage started_ms]) / 1000.0}]
    set cpu [dict get $usage cpu_seconds]
    list [expr {$wall > 1.0}] [expr {$cpu > 0.5 * $wall}] [expr {$cpu <= $wall + 0.05}]
} -result {1 1 1}


# Damaged cache entries

# A filed run of the divider at a voltage of its own, with one file of the
# entry rewritten by a script that gets the entry's folder
proc damaged {vdd script} {
    set job [copadscan::spice::job [divider $vdd] -tags op -outputs divider.txt]
    set cachedir [copadscan::spice::run_deck [dict get $job rundir]]
    apply [list cachedir $script] $cachedir
    array unset copadscan::spice::sound
    return $cachedir
}

# Second job of the same deck: prints the runner's words, runs the deck
# again and reads the result
proc rerun {vdd} {
    set job [copadscan::spice::job [divider $vdd] -tags op -outputs divider.txt]
    set folders [copadscan::spice::run [list $job]]
    return [list [dict get $job cached] [copadscan::spice::results [lindex $folders 0]]]
}

test spice-11.1 {a log cut inside an exponent is found, the entry removed and the deck run again} -body {
    set cachedir [damaged 1.61 {
        set log [file join $cachedir ngspice.log]
        set text [copadscan::read_file $log]
        set cut [string first "ia=" $text]
        copadscan::write_file $log [string range $text 0 [expr {[string first e- $text $cut] + 2}]]
    }]
    set output [printed { set result [rerun 1.61] }]
    list [string match "cache entry $cachedir (divider at 1.61 V) is damaged, removed, and its deck runs again:\n  ngspice.log differs from its digest\n" $output] $result
} -result {1 {0 {{op {vb 0.804598 ia -0.000805402}}}}}

test spice-11.2 {an empty log is found and the deck run again} -body {
    set cachedir [damaged 1.62 {
        copadscan::write_file [file join $cachedir ngspice.log] ""
    }]
    set output [printed { set result [rerun 1.62] }]
    list [string match "*ngspice.log differs from its digest*" $output] [lindex $result 0] \
        [llength [lindex $result 1]]
} -result {1 0 1}

test spice-11.3 {a log cut after a digit is found by its digest} -body {
    set cachedir [damaged 1.63 {
        set log [file join $cachedir ngspice.log]
        set text [copadscan::read_file $log]
        copadscan::write_file $log [string range $text 0 [expr {[string first "vb=" $text] + 4}]]
    }]
    set output [printed { set result [rerun 1.63] }]
    list [string match "*ngspice.log differs from its digest*" $output] $result
} -result {1 {0 {{op {vb 0.814593 ia -0.000815407}}}}}

test spice-11.4 {an entry without digests, a missing file or a file not listed is run again} -body {
    set found {}
    foreach {vdd script} {
        1.64 { file delete [file join $cachedir sha256sums] }
        1.65 { file delete [file join $cachedir divider.txt] }
        1.66 { copadscan::write_file [file join $cachedir FAILED] "tag op was not printed\n" }
    } {
        damaged $vdd $script
        set output [printed { set result [rerun $vdd] }]
        lappend found [lindex [split [string trim $output] \n] end] [lindex $result 0]
    }
    set found
} -result {{  no sha256sums} 0 {  divider.txt is missing} 0 {  FAILED is not in sha256sums} 0}

test spice-11.5 {a garbled digest line is found} -body {
    set cachedir [damaged 1.67 {
        copadscan::write_file [file join $cachedir sha256sums] "not a digest  ngspice.log\n"
    }]
    copadscan::spice::verify $cachedir
} -result {{sha256sums line 1 is garbled: 'not a digest  ngspice.log'}}

test spice-11.6 {the log check runs on every read, even where the digests were written again} -body {
    set cachedir [damaged 1.68 {
        set log [file join $cachedir ngspice.log]
        copadscan::write_file $log [string map {"@@ op" "@@ other"} [copadscan::read_file $log]]
        copadscan::spice::write_digests $cachedir
    }]
    copadscan::spice::verify $cachedir
} -result {{tag op was not printed} {tag other was printed but not expected}}

test spice-11.7 {results of a damaged entry fail naming the folder and remove it} -body {
    set cachedir [damaged 1.69 {
        copadscan::write_file [file join $cachedir ngspice.log] ""
    }]
    set code [catch {printed { copadscan::spice::results $cachedir }} message]
    list $code [string match "results: $cachedir is no sound cache entry; run the step again" $message] \
        [file exists $cachedir]
} -result {1 1 0}

# Run folder locks

# A deck that runs for a few seconds and passes, with a title of its own.
# ngspice 45 reads a title with a comma as an empty netlist.
proc slow {name} {
    return [string map [list "cpu load: a divider" "cpu load $name: a divider" 60000 150000] [deck cpuload.sp]]
}

# Wait for a file, a bounded number of times
proc await {path} {
    for {set count 0} {$count < 6000 && ![file exists $path]} {incr count} {
        after 10
    }
    return [file exists $path]
}

# A tclsh process that runs a pool over one slow deck in the tests' build
# folder and prints its result; returns its pid
proc pool_process {name output} {
    set script [file join $::scratch pool_$name.tcl]
    copadscan::write_file $script [string map [list @LIB@ [file join $copadscan::root lib] @BUILD@ $::build \
        @WORKER@ $copadscan::spice::worker @TEXT@ [list [slow $name]] @OUTPUT@ $output] {
        lappend auto_path @LIB@
        package require copadscan
        copadscan::spice::configure -build @BUILD@ -jobs 1
        set copadscan::spice::worker {@WORKER@}
        set code [catch {copadscan::spice::run [list [copadscan::spice::job @TEXT@ -tags load]]} message]
        copadscan::write_file @OUTPUT@ "$code $message\n"
    }]
    return [exec [info nameofexecutable] $script &]
}

proc alive {pid} {
    return [file exists /proc/$pid]
}

test spice-12.1 {a second process on a run folder in use fails naming the owner and leaves the run alone} -body {
    set output [file join $scratch first.txt]
    set first [pool_process first $output]
    set rundir [file join $build runs [copadscan::spice::key [slow first]]]
    await [file join $rundir ngspice.pid]
    set code [catch {copadscan::spice::job [slow first] -tags load} message]
    set deckcode [catch {copadscan::spice::run_deck $rundir} deckmessage]
    await $output
    list $code [string match "$rundir (cpu load first: a divider and a long control loop) is in use by process * on [info hostname] since *; another copadscan is running decks in this build folder, so run this step again when it has ended" $message] \
        $deckcode [string match "$rundir (cpu load first: a divider and a long control loop) is in use by process *" $deckmessage] \
        [lindex [copadscan::read_file $output] 0] [dict get [copadscan::spice::job [slow first] -tags load] cached]
} -result {1 1 1 1 0 1}

test spice-12.2 {killing the parent ends its worker and ngspice, and a rerun takes over the stale lock} -body {
    set output [file join $scratch killed.txt]
    set parent [pool_process killed $output]
    set rundir [file join $build runs [copadscan::spice::key [slow killed]]]
    await [file join $rundir ngspice.pid]
    set owner [copadscan::spice::Lock_owner $rundir.lock]
    set worker [dict get $owner pid]
    set ngspice [string trim [copadscan::read_file [file join $rundir ngspice.pid]]]
    set before [list [alive $worker] [alive $ngspice]]
    exec kill -KILL $parent
    for {set count 0} {$count < 500 && ([alive $worker] || [alive $ngspice])} {incr count} {
        after 10
    }
    set after [list [alive $worker] [alive $ngspice] [file exists $rundir.lock]]
    set job [copadscan::spice::job [slow killed] -tags load]
    set cachedir [copadscan::spice::run_deck [dict get $job rundir]]
    list $before $after [dict get $job cached] [copadscan::spice::results $cachedir] [file exists $rundir.lock]
} -result {{1 1} {0 0 1} 0 {{load {n 150000}}} 0}

test spice-12.3 {a garbled lock fails naming its file} -body {
    set rundir [file join $build runs [copadscan::spice::key [divider 1.51]]]
    copadscan::write_file $rundir.lock "pid none\n"
    catch {copadscan::spice::job [divider 1.51] -tags op} message
    file delete $rundir.lock
    set message
} -match glob -result {*runs/*.lock: garbled lock 'pid none'; remove it if no copadscan runs in this build folder}

test spice-12.4 {a lock of another host counts as held, and one of an ended process here does not} -body {
    set rundir [file join $build runs [copadscan::spice::key [divider 1.52]]]
    set owner [dict create host nohost pid [pid] start [copadscan::spice::Process_start [pid]] since 2026-01-01T00:00:00Z label elsewhere]
    copadscan::write_file $rundir.lock $owner\n
    set code [catch {copadscan::spice::job [divider 1.52] -tags op} message]
    dict set owner host [info hostname]
    dict set owner start 0
    copadscan::write_file $rundir.lock $owner\n
    set job [copadscan::spice::job [divider 1.52] -tags op]
    list $code [string match "*(elsewhere) is in use by process [pid] on nohost since*" $message] \
        [file isfile [file join [dict get $job rundir] deck.sp]] [file exists $rundir.lock]
} -result {1 1 1 0}

test spice-12.5 {a run that another writer marks FAILED is not cached} -body {
    set job [copadscan::spice::job [slow marked] -tags load]
    set rundir [dict get $job rundir]
    set worker [open |[list {*}$copadscan::spice::worker $rundir 2>@1] r]
    await [file join $rundir ngspice.pid]
    copadscan::write_file [file join $rundir FAILED] "written by another run\n"
    set output [read $worker]
    set code [catch {close $worker}]
    list $code [file exists [dict get $job cachedir]] [string match "*holds a FAILED marker and is not cached*" $output]
} -result {1 0 1}

# Log line numbers

test spice-13.1 {line numbers of log messages count line feeds only, and a tag after a carriage return is read} -body {
    set path [makeFile "" crlog.txt]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "Circuit: case\nReference value : 1\rReference value : 2\r@@ op a=1\nError: no such thing\n"
    close $channel
    set text [copadscan::spice::read_log $path]
    list [copadscan::spice::check_log $text op ngspice.log] [copadscan::spice::tagged $text ngspice.log]
} -result {{{ngspice.log line 3: Error: no such thing}} {{op {a 1}}}}

# Runs that may fail

test spice-14.1 {with -failures a failed run gives an empty folder and its problem, a passing run its cache folder} -body {
    set good [copadscan::spice::job [divider 1.91] -tags op -label "divider 1.91"]
    set bad [copadscan::spice::job [deck opfail.sp] -tags op -label "voltage source loop"]
    set folders [copadscan::spice::run [list $bad $good] -failures failed]
    list [lindex $folders 0] [expr {[lindex $folders 1] eq [dict get $good cachedir]}] \
        [dict keys $failed] [string match "*Transient op failed*(log *ngspice.log)" [dict get $failed "voltage source loop"]]
} -result {{} 1 {{voltage source loop}} 1}

test spice-14.2 {with -failures an error of the pool itself is not taken for a failed run} -setup {
    rename copadscan::spice::pool saved_pool
    proc copadscan::spice::pool {args} {
        error "worker script missing"
    }
} -body {
    set job [copadscan::spice::job [divider 2.37] -tags op -label "divider 2.37"]
    copadscan::spice::run [list $job] -failures failed
} -cleanup {
    rename copadscan::spice::pool {}
    rename saved_pool copadscan::spice::pool
} -returnCodes error -result {worker script missing}

file delete -force $scratch
cleanupTests
