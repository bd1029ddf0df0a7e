package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

# Setup
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] copadscan-benchmark-[pid]]
file delete -force $scratch
file mkdir $scratch

proc run {label started ended cpu} {
    return [dict create label $label started_ms $started ended_ms $ended cpu_seconds $cpu]
}

# A cache folder with the files that runs reads
proc cached {cache key label {usage ""}} {
    set folder [file join $cache $key]
    copadscan::write_file [file join $folder expect.txt] [dict create label $label tags {} outputs {}]\n
    if {$usage ne ""} {
        copadscan::write_file [file join $folder usage] $usage\n
    }
    return $folder
}

# Phases

# Hand calculation: holds run from 1.0 s to 21.0 s with 9.5 + 18.0 CPU
# seconds, so 20.0 x 2 / 27.5 = 1.4545; vectors run 10.0 s with 9.0 CPU
# seconds, so 10.0 x 2 / 9.0 = 2.2222.
set runs [list \
    [run {sensitise holds tt OE_N} 1000 11000 9.5] \
    [run {sensitise vectors tt 1} 21500 31500 9.0] \
    [run {sensitise holds ff OE_N} 2000 21000 18.0]]

proc figures {phases} {
    lmap phase $phases {
        list [dict get $phase phase] [dict get $phase runs] [dict get $phase cpu] \
            [dict get $phase wall] [format %.4f [dict get $phase ratio]]
    }
}

test benchmark-1.1 {phase figures against a hand calculation, in both input orders} -body {
    list [figures [copadscan::benchmark::phases $runs 2]] \
        [figures [copadscan::benchmark::phases [lreverse $runs] 2]]
} -result [lrepeat 2 {{holds 2 27.5 20.0 1.4545} {vectors 1 9.0 10.0 2.2222}}]

test benchmark-1.2 {phases come in the order they started, whatever order the runs come in} -body {
    set early [run {sensitise vectors ss 1} 0 500 0.5]
    list [lmap phase [copadscan::benchmark::phases [concat $runs [list $early]] 1] {dict get $phase phase}] \
        [lmap phase [copadscan::benchmark::phases [concat [list $early] $runs] 1] {dict get $phase phase}]
} -result {{vectors holds} {vectors holds}}

test benchmark-1.3 {a phase of one run on one core that kept it busy has ratio 1} -body {
    dict get [lindex [copadscan::benchmark::phases [list [run {sensitise holds tt A} 0 4000 4.0]] 1] 0] ratio
} -result 1.0

test benchmark-1.4 {cores that are not a whole number of at least 1 fail} -body {
    lmap cores {0 -1 1.5 x {}} {
        catch {copadscan::benchmark::phases $runs $cores} message
        string match "cores must be a whole number of at least 1*" $message
    }
} -result {1 1 1 1 1}

test benchmark-1.5 {a label with no phase word fails} -body {
    copadscan::benchmark::phases [list [run sensitise 0 1000 1.0]] 2
} -returnCodes error -result {run label 'sensitise' names no phase}

test benchmark-1.6 {the table has a row per phase and one for the whole step} -body {
    set lines [split [copadscan::benchmark::Text [copadscan::benchmark::phases $runs 2] 40.0 2] \n]
    lmap line [lrange $lines 1 3] {lrange $line end-5 end}
} -result {{holds 2 27.5 20.0 2 1.45} {vectors 1 9.0 10.0 2 2.22} {step 3 36.5 40.0 2 2.19}}

# Runs of a cache

test benchmark-2.1 {runs reads the label and times of every cached run} -body {
    set cache [file join $scratch cache1]
    cached $cache a {sensitise holds tt A} {started_ms 1000 ended_ms 3000 cpu_seconds 1.5}
    cached $cache b {sensitise vectors tt 1} {started_ms 3000 ended_ms 9000 cpu_seconds 5.75}
    lmap run [copadscan::benchmark::runs $cache] {
        list [dict get $run label] [dict get $run started_ms] [dict get $run ended_ms] [dict get $run cpu_seconds]
    }
} -result {{{sensitise holds tt A} 1000 3000 1.5} {{sensitise vectors tt 1} 3000 9000 5.75}}

test benchmark-2.2 {a run without its usage file fails naming it} -body {
    set cache [file join $scratch cache2]
    cached $cache a {sensitise holds tt A}
    copadscan::benchmark::runs $cache
} -returnCodes error -match glob -result {*/cache2/a/usage: no such file, so the run's times are unknown}

test benchmark-2.3 {garbled usage files fail naming the file} -body {
    set index 0
    lmap usage {
        {started_ms 1000 ended_ms 3000}
        {started_ms 1000 ended_ms 3000 cpu_seconds}
        {started_ms 1000 ended_ms 3000 cpu_seconds 1.5 wall 2}
        {started_ms 1000 ended_ms 3000 cpu_seconds 1,5}
        {started_ms 1000 ended_ms 3000 cpu_seconds -1}
        {started_ms x ended_ms 3000 cpu_seconds 1.5}
    } {
        set cache [file join $scratch cache3-[incr index]]
        cached $cache a {sensitise holds tt A} $usage
        catch {copadscan::benchmark::runs $cache} message
        string match "*/cache3-$index/a/usage: *" $message
    }
} -result {1 1 1 1 1 1}

test benchmark-2.4 {a run that ends before it starts fails; one that ends as it starts does not} -body {
    set late [file join $scratch cache4]
    cached $late a {sensitise holds tt A} {started_ms 3001 ended_ms 3000 cpu_seconds 0}
    set same [file join $scratch cache5]
    cached $same a {sensitise holds tt A} {started_ms 3000 ended_ms 3000 cpu_seconds 0}
    list [catch {copadscan::benchmark::runs $late} message] $message \
        [llength [copadscan::benchmark::runs $same]]
} -match glob -result {1 {*/cache4/a/usage: the run ends before it starts} 1}

test benchmark-2.5 {an empty or missing cache fails} -body {
    file mkdir [file join $scratch empty]
    list [catch {copadscan::benchmark::runs [file join $scratch empty]} first] $first \
        [catch {copadscan::benchmark::runs [file join $scratch none]} second] $second
} -match glob -result {1 {*/empty holds no runs} 1 {*/none holds no runs}}

test benchmark-2.6 {a cached run without expect.txt fails} -body {
    set cache [file join $scratch cache6]
    copadscan::write_file [file join $cache a usage] "started_ms 0 ended_ms 1 cpu_seconds 0\n"
    copadscan::benchmark::runs $cache
} -returnCodes error -match glob -result {*/cache6/a/expect.txt*}

# Scratch folder

test benchmark-3.1 {the benchmark refuses a build folder that is its own scratch folder} -body {
    set saved [list $copadscan::root [copadscan::spice::build_folder]]
    set copadscan::root [file join $scratch root]
    file mkdir [file join $scratch root build bench keep]
    copadscan::spice::configure -build [file join $scratch root build bench]
    try {
        list [catch {copadscan::benchmark::sensitiser [dict create cell sky130_test__pad]} message] $message \
            [file isdirectory [file join $scratch root build bench keep]]
    } finally {
        lassign $saved copadscan::root build
        copadscan::spice::configure -build $build
    }
} -match glob -result {1 {the scratch folder */root/build/bench is the build folder} 1}

file delete -force $scratch
cleanupTests
