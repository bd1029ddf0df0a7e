# Runs every tests/*.test in one interpreter and prints 'N passed, N failed'
package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]

# Listed misses: tests that fail and stay in. Each line is a test name and
# its reason; a listed test that fails does not fail the run, one that
# passes does, so the list stays true.
proc read_misses {path} {
    set misses [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
    return $misses
}
set misses [read_misses [file join $here misses.txt]]

# Capture tcltest's report while echoing it, to learn which tests failed.
namespace eval capture {
    variable text ""
    proc initialize {handle mode} { return {initialize finalize watch write} }
    proc finalize {handle} {}
    proc watch {handle events} {}
    proc write {handle data} {
        variable text
        append text $data
        puts -nonewline stdout $data
        return [string length $data]
    }
    namespace export *
    namespace ensemble create
}
set channel [chan create write capture]
fconfigure $channel -buffering none -translation lf
set ::tcltest::outputChannel $channel
set ::tcltest::errorChannel $channel
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -singleproc 1 -tmpdir $scratch \
    -testdir $here -file {*.test} -verbose {pe}
if {[info exists env(TESTS)]} {
    configure -file $env(TESTS)
}
runAllTests

set failed {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $capture::text] {
    lappend failed $name
}
regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $capture::text -> total passed skipped failures

set status 0
set missed 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
        incr missed
    } else {
        puts "FAILED: $name"
        set status 1
    }
}
dict for {name reason} $misses {
    if {[regexp -line "^\\+\\+\\+\\+ [string map {. \\.} $name] PASSED" $capture::text]} {
        puts "listed miss passes now, take it off tests/misses.txt: $name"
        set status 1
    }
}
if {[regexp {Test file error} $capture::text]} {
    puts "a test file failed to load"
    set status 1
}
if {$skipped > 0} {
    puts "skipped tests are not allowed: $skipped"
    set status 1
}
if {![info exists total] || $total == 0} {
    puts "no test ran"
    set status 1
}
puts "[expr {$passed}] passed, [expr {$failures - $missed}] failed"
exit $status
