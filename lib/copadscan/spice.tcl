# Simulation runner and cache
#
# A job writes a rendered deck into build/runs/KEY/, where KEY digests the deck,
# the files it includes, the ngspice version and the .spiceinit. run-deck runs
# ngspice there, checks the log, the tagged result lines and the outputs, and
# moves a good run into build/cache/KEY/. Steps read results only from the cache.
namespace eval copadscan::spice {
    variable build ""
    variable jobs ""
    variable ngspice ngspice
    variable worker [list [info nameofexecutable] \
        [file join $copadscan::root bin copadscan] run-deck]
    variable version_line ""

    variable spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

    # Workers, their shell and ngspice each get SIGKILL when their parent
    # ends, so that killing a step or a worker leaves no run going on.
    variable orphan_guard {setpriv --pdeathsig KILL}

    # Shell lines that run ngspice in a run folder, with its path as $0
    variable launch {
        setpriv --pdeathsig KILL env OMP_NUM_THREADS=1 stdbuf -oL "$0" -b deck.sp < /dev/null &
        echo $! > ngspice.pid
        wait $!
        status=$?
        times > times.txt
        if [ $status -gt 128 ]; then
            echo "SIG$(kill -l $status)" > signal.txt
        fi
        exit $status
    }

    # Log messages that fail a run, matched case-insensitively anywhere in a line
    variable failures {
        error
        aborted
        {iteration limit}
        {timestep too small}
        {singular matrix}
        {gmin stepping failed}
        {source stepping failed}
        {could not find a valid modelname}
        {no convergence}
        {simulation interrupted}
        {no such command}
    }

    # Harmless lines from loading the kit models
    variable harmless {
        {^Warning: Model issue on line \d+ :}
        {unrecognized parameter \(tref\) - ignored}
        {^Note: Starting dynamic gmin stepping\s*$}
        {^Note: Dynamic gmin stepping completed\s*$}
        {^Note: Starting true gmin stepping\s*$}
        {^Note: True gmin stepping completed\s*$}
    }
}

# Settings

proc copadscan::spice::configure {args} {
    variable build
    variable jobs
    if {[llength $args] % 2 != 0} {
        copadscan::fail spice "configure: options come in pairs: $args"
    }
    foreach {option value} $args {
        switch -- $option {
            -build {
                set build [file normalize $value]
            }
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    copadscan::fail spice "configure: -jobs must be a positive integer, not '$value'"
                }
                set jobs $value
            }
            default {
                copadscan::fail spice "configure: unknown option '$option'"
            }
        }
    }
    return [dict create build [build_folder] jobs [pool_size]]
}

proc copadscan::spice::build_folder {} {
    variable build
    if {$build eq ""} {
        set build [file join $copadscan::root build]
    }
    return $build
}

proc copadscan::spice::pool_size {} {
    variable jobs
    if {$jobs eq ""} {
        set jobs [copadscan::cores]
    }
    return $jobs
}

proc copadscan::spice::version {} {
    variable version_line
    variable ngspice
    if {$version_line ne ""} {
        return $version_line
    }
    if {[catch {exec $ngspice -v 2>@1} output]} {
        copadscan::fail spice "$ngspice -v failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {(ngspice-\S+.*?)\s*$} $line -> found]} {
            set version_line $found
            return $version_line
        }
    }
    copadscan::fail spice "$ngspice -v names no version: $output"
}

# Compatibility reset

# Control lines that every deck with a DC sweep runs after the circuit is
# parsed. The kit loads fast only under ngbehavior=hsa, but with the hs flag
# ngspice 45 solves every sweep point from zero with gmin stepping.
proc copadscan::spice::compatibility_reset {} {
    set path [file join $copadscan::root decks compatibility_reset.sp]
    if {![file isfile $path]} {
        copadscan::fail spice "$path: no such file"
    }
    return [join [list \
        "* The kit loads in seconds only under ngbehavior=hsa, but its hs flag makes" \
        "* ngspice 45 solve each sweep point from zero, so the flags are read again." \
        "unset ngbehavior" "source $path"] \n]
}

# Templates

proc copadscan::spice::render {template vars} {
    if {[file pathtype $template] eq "absolute"} {
        set path $template
    } else {
        set path [file join $copadscan::root $template]
    }
    set text [copadscan::read_file $path]
    if {[catch {dict size $vars}]} {
        copadscan::fail spice "$path: variables are not a dict: $vars"
    }
    if {[dict exists $vars args]} {
        copadscan::fail spice "$path: 'args' cannot be a deck variable"
    }

    # The dict keys become the only local variables of a lambda whose body is
    # the subst, so a template cannot pick up a variable of ours by accident.
    set lambda [list [dict keys $vars] [list subst $text]]
    if {[catch {apply $lambda {*}[dict values $vars]} result]} {
        if {[regexp {^can't read "([^"]+)": no such variable} $result -> name]} {
            copadscan::fail spice "$path: template uses variable '$name', which is not given"
        }
        copadscan::fail spice "$path: $result"
    }
    return $result
}

# Include lines

# Return {} for an ordinary line, or {path section} for .include, .inc and
# .lib FILE SECTION, and for `source FILE` when the line lies in a control
# block. A .lib with one word opens a section and is not an include.
proc copadscan::spice::include_of {line where {control 0}} {
    if {$control && [regexp -nocase {^\s*source\s+(.*?)\s*$} $line -> rest]} {
        set directive source
    } elseif {![regexp -nocase {^\s*\.(include|inc|lib)(?:\s+(.*?))?\s*$} $line -> directive rest]} {
        return {}
    }
    set words {}
    foreach word [regexp -all -inline {"[^"]*"|'[^']*'|[^\s"']+} $rest] {
        if {[string index $word 0] in {\" '}} {
            set word [string range $word 1 end-1]
        }
        lappend words $word
    }
    set directive [string tolower $directive]
    if {$directive eq "lib"} {
        switch -- [llength $words] {
            1 { return {} }
            2 { return $words }
        }
    } elseif {[llength $words] == 1} {
        return [list [lindex $words 0] ""]
    }
    copadscan::fail spice "$where: cannot read include line '[string trim $line]'"
}

# Include lines of a text as {number path section}. A control block starts at
# .control and ends at .endc; a file that starts with *ng_script is all control.
proc copadscan::spice::includes {text where} {
    set found {}
    set control [string match "\*ng_script*" $text]
    set number 0
    foreach line [split $text \n] {
        incr number
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$word eq ".control"} {
            set control 1
            continue
        }
        if {$word eq ".endc"} {
            set control 0
            continue
        }
        set include [include_of $line "$where line $number" $control]
        if {$include ne ""} {
            lappend found [list $number {*}$include]
        }
    }
    return $found
}

# Finding the include lines of the kit's models takes half a second in Tcl,
# and every key reads them again, so the lines found are kept for the process
# under the text's length and CRC-32.
proc copadscan::spice::Known_includes {text where} {
    variable scanned
    set stamp [list $where [string length $text] [zlib crc32 $text]]
    if {![info exists scanned($stamp)]} {
        set scanned($stamp) [includes $text $where]
    }
    return $scanned($stamp)
}

# Read every file reached through include lines. Returns a dict from file to
# its list of {file section}, in line order.
proc copadscan::spice::scan_includes {text dir where filesVar} {
    upvar 1 $filesVar files
    set children {}
    foreach include [Known_includes $text $where] {
        lassign $include number path section
        set path [file normalize [file join $dir $path]]
        if {![file isfile $path]} {
            copadscan::fail spice "$where line $number: included file $path not found"
        }
        lappend children [list $path $section]
        if {![dict exists $files $path]} {
            dict set files $path {}
            set channel [open $path r]
            fconfigure $channel -translation binary
            set content [read $channel]
            close $channel
            dict set files $path [scan_includes $content [file dirname $path] $path files]
        }
    }
    return $children
}

# Digests

# tcllib's sha256 runs in pure Tcl here, at about 5 s per MB, and the kit
# models alone are over 3 MB, so digests go through coreutils sha256sum.
proc copadscan::spice::digest_text {text} {
    set channel [open |[list sha256sum -b] r+]
    fconfigure $channel -translation binary
    puts -nonewline $channel [encoding convertto utf-8 $text]
    chan close $channel write
    set output [read $channel]
    close $channel
    if {![regexp {^([0-9a-f]{64}) } $output -> digest]} {
        copadscan::fail spice "sha256sum gave no digest: $output"
    }
    return $digest
}

proc copadscan::spice::digest_files {paths} {
    if {[llength $paths] == 0} {
        return {}
    }
    if {[catch {exec sha256sum -b -- {*}$paths} output]} {
        copadscan::fail spice "sha256sum failed: $output"
    }
    set digests {}
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> digest]} {
            copadscan::fail spice "sha256sum gave a garbled line: $line"
        }
        lappend digests $digest
    }
    if {[llength $digests] != [llength $paths]} {
        copadscan::fail spice "sha256sum gave [llength $digests] digests for [llength $paths] files"
    }
    return [dict create {*}[concat {*}[lmap path $paths digest $digests {list $path $digest}]]]
}

# Write a file's digest and, in line order, the tree of what it includes. A file
# that includes itself again (a .lib section calling another section of the same
# file) is written as a back reference, since its content is already counted.
proc copadscan::spice::tree {path files digests stack} {
    set text "file [dict get $digests $path]\n"
    lappend stack $path
    foreach child [dict get $files $path] {
        lassign $child file section
        if {$file in $stack} {
            append text "again [dict get $digests $file] section $section\n"
        } else {
            append text "include section $section\n"
            append text [tree $file $files $digests $stack]
        }
    }
    append text "end\n"
    return $text
}

proc copadscan::spice::key {text {dir .}} {
    variable spiceinit
    set dir [file normalize $dir]
    set files [dict create]
    scan_includes $text $dir "deck in $dir" files
    set digests [digest_files [dict keys $files]]

    # Each include line gives way to the tree of file digests, so no path
    # enters the key.
    set keytext "ngspice [version]\nspiceinit [list $spiceinit]\n"
    set found [dict create]
    foreach include [includes $text deck] {
        dict set found [lindex $include 0] [lrange $include 1 end]
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![dict exists $found $number]} {
            append keytext "line $line\n"
            continue
        }
        lassign [dict get $found $number] path section
        set path [file normalize [file join $dir $path]]
        append keytext "include section $section\n"
        append keytext [tree $path $files $digests {}]
    }
    return [digest_text $keytext]
}

# Jobs

proc copadscan::spice::job {text args} {
    variable spiceinit
    set tags {}
    set outputs {}
    set cost 1.0
    set label [string trim [lindex [split $text \n] 0]]
    if {[llength $args] % 2 != 0} {
        copadscan::fail spice "job: options come in pairs: $args"
    }
    foreach {option value} $args {
        switch -- $option {
            -tags { set tags $value }
            -outputs { set outputs $value }
            -label { set label $value }
            -cost {
                if {![string is double -strict $value] || $value <= 0} {
                    copadscan::fail spice "job: -cost must be a positive number, not '$value'"
                }
                set cost $value
            }
            default { copadscan::fail spice "job: unknown option '$option'" }
        }
    }

    # Checks on the declaration
    foreach tag $tags {
        if {![regexp {^[^\s=]+$} $tag]} {
            copadscan::fail spice "job $label: bad tag name '$tag'"
        }
    }
    if {[llength [lsort -unique $tags]] != [llength $tags]} {
        copadscan::fail spice "job $label: a tag is declared twice: $tags"
    }
    foreach output $outputs {
        if {$output in {deck.sp .spiceinit expect.txt ngspice.log ngspice.pid status seconds usage times.txt signal.txt FAILED sha256sums}
            || [file tail $output] ne $output || $output in {. ..}} {
            copadscan::fail spice "job $label: output '$output' must be a plain file name of its own"
        }
    }

    # ngspice runs the deck inside the run folder, where a relative include
    # would point elsewhere, so only absolute ones are taken.
    foreach include [includes $text "job $label"] {
        lassign $include number path
        if {[file pathtype $path] ne "absolute"} {
            copadscan::fail spice "job $label line $number: include path '$path' is not absolute"
        }
    }

    set key [key $text]
    set rundir [file join [build_folder] runs $key]
    set cachedir [file join [build_folder] cache $key]
    set job [dict create key $key label $label cached 0 rundir $rundir cachedir $cachedir cost $cost]
    if {[cached $cachedir $label]} {
        dict set job cached 1
        return $job
    }

    # A worker of another process may be running this very deck, so the
    # folder is only rewritten under its lock.
    lock $rundir $label
    try {
        file delete -force $rundir
        file mkdir $rundir
        copadscan::write_file [file join $rundir deck.sp] $text
        copadscan::write_file [file join $rundir .spiceinit] $spiceinit
        copadscan::write_file [file join $rundir expect.txt] \
            [dict create label $label tags $tags outputs $outputs]\n
    } finally {
        unlock $rundir
    }
    return $job
}

proc copadscan::spice::read_expect {path} {
    set text [copadscan::read_file $path]
    if {[catch {dict size $text}] || [lsort [dict keys $text]] ne {label outputs tags}} {
        copadscan::fail spice "$path: expected a dict of label, tags and outputs"
    }
    return $text
}

# Log checks

# Read the tagged lines of a log into {TAG {name value ...}} in printed order.
# Problems go to problemsVar when given, and fail at once when not.
proc copadscan::spice::tagged {text where {problemsVar ""}} {
    if {$problemsVar ne ""} {
        upvar 1 $problemsVar problems
    }
    set results {}
    foreach {number line} [Log_parts $text] {
        if {![string match "@@*" $line]} {
            continue
        }
        set problem ""
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "@@" || [llength $words] < 2} {
            set problem "$where line $number: garbled tagged line '$line'"
        } else {
            set tag [lindex $words 1]
            set values {}
            foreach word [lrange $words 2 end] {
                if {![regexp {^([^=]+)=(.*)$} $word -> name value]} {
                    set problem "$where line $number: '$word' in tag $tag is not name=value"
                    break
                }
                if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                    set problem "$where line $number: $name of tag $tag is '$value', not a number"
                    break
                }
                if {[dict exists $values $name]} {
                    set problem "$where line $number: tag $tag gives $name twice"
                    break
                }
                dict set values $name $value
            }
        }
        if {$problem ne ""} {
            if {$problemsVar eq ""} {
                copadscan::fail spice $problem
            }
            lappend problems $problem
            continue
        }
        lappend results [list $tag $values]
    }
    return $results
}

# Return the problems of a log: ngspice error and convergence messages, and
# tags missing, repeated, unexpected or garbled.
proc copadscan::spice::check_log {text tags where} {
    variable failures
    variable harmless
    set problems {}

    # Messages, each with its line number
    set messages {}
    foreach {number part} [Log_parts $text] {
        if {![regexp {^\s*Reference value\s*:} $part]} {
            lappend messages $number $part
        }
    }

    set index -2
    foreach {number line} $messages {
        incr index 2
        # A deck title that holds a word such as "error" is no message.
        if {[string match "@@*" $line] || [string match "Circuit: *" $line]} {
            continue
        }

        # A transient's operating point that gmin and source stepping miss is
        # solved by ngspice's own transient op. The V-t step checks the
        # waveform that follows against the .op and the I-V tables.
        if {[regexp -nocase {^\s*Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$} $line]
            && [Transient_op_after $messages $index]} {
            continue
        }

        # ngspice falls back from dynamic to true gmin stepping by itself. A
        # point that the fallback solves is as good as any .op from zero.
        if {[regexp -nocase {^\s*Warning: Dynamic gmin stepping failed\s*$} $line]
            && [regexp -nocase {^\s*Note: Starting true gmin stepping\s*$} [lindex $messages [expr {$index + 3}]]]
            && [regexp -nocase {^\s*Note: True gmin stepping completed\s*$} [lindex $messages [expr {$index + 5}]]]} {
            continue
        }
        # A transient paused by a `stop when` condition, to be resumed, prints
        # that it was interrupted.
        if {[regexp -nocase {simulation interrupted\s*$} $line]
            && [Stop_before $messages $index]} {
            continue
        }
        set exempt 0
        foreach pattern $harmless {
            if {[regexp -nocase $pattern $line]} {
                set exempt 1
                break
            }
        }
        if {$exempt} {
            continue
        }
        set lower [string tolower $line]
        foreach message $failures {
            if {[string first $message $lower] >= 0} {
                lappend problems "$where line $number: [string trim $line]"
                break
            }
        }
    }

    set counts [dict create]
    foreach result [tagged $text $where problems] {
        dict incr counts [lindex $result 0]
    }
    foreach tag $tags {
        if {![dict exists $counts $tag]} {
            lappend problems "tag $tag was not printed"
        } elseif {[dict get $counts $tag] > 1} {
            lappend problems "tag $tag was printed [dict get $counts $tag] times"
        }
    }
    dict for {tag count} $counts {
        if {$tag ni $tags} {
            lappend problems "tag $tag was printed but not expected"
        }
    }
    return $problems
}

# Whether the stepping messages from index on end in a transient op that
# finished and is followed by a transient's initial solution. An op command
# falls back to the same transient op, and there a point it solves may lie on
# another branch, so that case still fails.
proc copadscan::spice::Transient_op_after {messages index} {
    set count [llength $messages]
    for {set next [expr {$index + 2}]} {$next < $count && $next <= $index + 16} {incr next 2} {
        set line [lindex $messages [expr {$next + 1}]]
        if {[regexp -nocase {^\s*Note: Transient op finished successfully\s*$} $line]} {
            for {set after [expr {$next + 2}]} {$after < $count && $after <= $next + 6} {incr after 2} {
                set following [string trim [lindex $messages [expr {$after + 1}]]]
                if {$following eq "Initial Transient Solution"} {
                    return 1
                }
                if {$following ne ""} {
                    return 0
                }
            }
            return 0
        }
        if {![regexp -nocase {^\s*(Note: Starting (true gmin|source) stepping|Warning: (Dynamic gmin|True gmin|source) stepping failed|Note: Transient op started)\s*$} $line]} {
            return 0
        }
    }
    return 0
}

# Whether a stop condition and the pause it caused come within the four
# messages before the one at index. ngspice prints the pause as
# "doAnalyses:" with the last message it holds, which is "pause requested"
# or, when a time point had to be retried with a shorter step before the
# pause, that retry's message.
proc copadscan::spice::Stop_before {messages index} {
    set condition 0
    set pause 0
    for {set back 2} {$back <= 8 && $index - $back >= 0} {incr back 2} {
        set line [lindex $messages [expr {$index - $back + 1}]]
        if {[regexp {^\s*\d+\s*: condition met: stop\s} $line]} {
            set condition 1
        }
        if {[regexp {^\s*doAnalyses: (pause requested|Too many iterations without convergence)\s*$} $line]} {
            set pause 1
        }
    }
    return [expr {$condition && $pause}]
}

# Run folder locks

# A run folder is locked by the file KEY.lock beside it, which names the
# owner's host, pid and process start time. A lock whose process has ended
# on this host is stale and is taken over.
proc copadscan::spice::lock {rundir label} {
    set path $rundir.lock
    set owner [dict create host [info hostname] pid [pid] start [Process_start [pid]] \
        since [clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ] label $label]

    # The lock is a hard link to a file already written, so that it appears
    # whole or not at all and only where no lock exists.
    set written $path.[pid]
    copadscan::write_file $written $owner\n
    try {
        for {set attempt 0} {$attempt < 2} {incr attempt} {
            if {![catch {file link -hard $path $written} message options]} {
                return
            }
            if {[lrange [dict get $options -errorcode] 0 1] ne {POSIX EEXIST}} {
                copadscan::fail lock "cannot lock $rundir: $message"
            }
            set held [Lock_owner $path]
            if {[Alive $held]} {
                set what [expr {[dict get $held label] eq "" ? "" : " ([dict get $held label])"}]
                copadscan::fail busy "$rundir$what is in use by process [dict get $held pid] on [dict get $held host] since [dict get $held since]; another copadscan is running decks in this build folder, so run this step again when it has ended"
            }
            file delete -force $path
        }
    } finally {
        file delete -force $written
    }
    copadscan::fail lock "cannot lock $rundir: $path came back after its stale owner was removed"
}

proc copadscan::spice::unlock {rundir} {
    set path $rundir.lock
    if {[catch {Lock_owner $path} held]} {
        return
    }
    if {[dict get $held host] eq [info hostname] && [dict get $held pid] == [pid]} {
        file delete -force $path
    }
}

proc copadscan::spice::Lock_owner {path} {
    if {[catch {copadscan::read_file $path} text]} {
        copadscan::fail lock "$path: cannot read the lock: $text"
    }
    set text [string trim $text]
    if {[catch {dict size $text}]
        || [lsort [dict keys $text]] ne {host label pid since start}
        || ![string is integer -strict [dict get $text pid]]} {
        copadscan::fail lock "$path: garbled lock '$text'; remove it if no copadscan runs in this build folder"
    }
    return $text
}

# A lock of another host cannot be checked from here and counts as held.
proc copadscan::spice::Alive {owner} {
    if {[dict get $owner host] ne [info hostname]} {
        return 1
    }
    set start [Process_start [dict get $owner pid]]
    return [expr {$start ne "" && $start eq [dict get $owner start]}]
}

# Start time of a process in clock ticks, field 22 of /proc/PID/stat, or
# empty when no such process runs. The pid alone could be reused.
proc copadscan::spice::Process_start {pid} {
    if {[catch {open /proc/$pid/stat r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    return [lindex $fields 19]
}

# Cache entries

# A run is filed with the SHA-256 of every file in it. An entry is taken
# only when those digests and run-deck's log and output checks still hold;
# a damaged one is removed, so that its deck runs again.
proc copadscan::spice::write_digests {rundir} {
    set names {}
    foreach name [lsort [glob -nocomplain -tails -directory $rundir * .*]] {
        if {$name ni {. .. sha256sums}} {
            lappend names $name
        }
    }
    set digests [digest_files [lmap name $names {file join $rundir $name}]]
    set text ""
    foreach name $names {
        append text "[dict get $digests [file join $rundir $name]]  $name\n"
    }
    copadscan::write_file [file join $rundir sha256sums] $text
}

proc copadscan::spice::verify {cachedir} {
    set sums [file join $cachedir sha256sums]
    if {![file isfile $sums]} {
        return [list "no sha256sums"]
    }
    set listed [dict create]
    set number 0
    foreach line [split [string trimright [copadscan::read_file $sums] \n] \n] {
        incr number
        if {![regexp {^([0-9a-f]{64})  (\S+)$} $line -> digest name]} {
            return [list "sha256sums line $number is garbled: '$line'"]
        }
        dict set listed $name $digest
    }

    set problems {}
    set present [lsort [glob -nocomplain -tails -directory $cachedir * .*]]
    foreach name $present {
        if {$name ni {. .. sha256sums} && ![dict exists $listed $name]} {
            lappend problems "$name is not in sha256sums"
        }
    }
    set paths {}
    dict for {name digest} $listed {
        if {$name ni $present} {
            lappend problems "$name is missing"
        } else {
            lappend paths [file join $cachedir $name]
        }
    }
    set digests [digest_files $paths]
    foreach path $paths {
        if {[dict get $digests $path] ne [dict get $listed [file tail $path]]} {
            lappend problems "[file tail $path] differs from its digest"
        }
    }
    if {[llength $problems]} {
        return $problems
    }

    if {[catch {read_expect [file join $cachedir expect.txt]} expect]} {
        return [list $expect]
    }
    lappend problems {*}[check_log [read_log [file join $cachedir ngspice.log]] [dict get $expect tags] ngspice.log]
    foreach output [dict get $expect outputs] {
        if {![file isfile [file join $cachedir $output]] || [file size [file join $cachedir $output]] == 0} {
            lappend problems "output $output is missing or empty"
        }
    }
    return $problems
}

# True for a sound entry. The entries found sound are kept for the process.
proc copadscan::spice::cached {cachedir label} {
    variable sound
    if {[info exists sound($cachedir)]} {
        return 1
    }
    if {![file isdirectory $cachedir]} {
        return 0
    }
    set problems [verify $cachedir]
    if {[llength $problems] == 0} {
        set sound($cachedir) 1
        return 1
    }
    puts "cache entry $cachedir ($label) is damaged, removed, and its deck runs again:\n  [join $problems "\n  "]"
    file delete -force $cachedir
    return 0
}

# Logs are read with line feeds alone ending lines, so that line numbers
# match the file. DC sweeps print their progress after carriage returns.
proc copadscan::spice::read_log {path} {
    return [copadscan::read_file $path lf]
}

# Lines of a log as {number part}, a part for each carriage return
proc copadscan::spice::Log_parts {text} {
    set parts {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach part [split $line \r] {
            if {[string trim $part] ne ""} {
                lappend parts $number $part
            }
        }
    }
    return $parts
}

# One run

proc copadscan::spice::run_deck {rundir} {
    set rundir [file normalize $rundir]
    set key [file tail $rundir]
    if {![regexp {^[0-9a-f]{64}$} $key] || [file tail [file dirname $rundir]] ne "runs"} {
        copadscan::fail spice "run-deck: $rundir is not a run folder (runs/KEY)"
    }
    set label ""
    catch {set label [dict get [read_expect [file join $rundir expect.txt]] label]}
    lock $rundir $label
    try {
        # Another process may have run and filed this deck while we waited.
        set cachedir [file join [file dirname [file dirname $rundir]] cache $key]
        if {![file isdirectory $rundir] && [cached $cachedir $label]} {
            return $cachedir
        }
        return [Run_locked $rundir]
    } finally {
        unlock $rundir
    }
}

proc copadscan::spice::Run_locked {rundir} {
    variable spiceinit
    variable ngspice
    variable launch
    variable orphan_guard
    set key [file tail $rundir]
    set deck [file join $rundir deck.sp]
    set log [file join $rundir ngspice.log]
    foreach name {deck.sp .spiceinit expect.txt} {
        if {![file isfile [file join $rundir $name]]} {
            copadscan::fail spice "run-deck: $rundir has no $name"
        }
    }
    set expect [read_expect [file join $rundir expect.txt]]
    set label [dict get $expect label]
    set cache [file join [file dirname [file dirname $rundir]] cache]

    # Leftovers of an earlier attempt
    foreach path [glob -nocomplain -directory $rundir * .*] {
        if {[file tail $path] ni {deck.sp .spiceinit expect.txt . ..}} {
            file delete -force $path
        }
    }

    # A host with another kit or ngspice would file its result under a key
    # that does not describe it, so the key is taken again before running.
    set problems {}
    set text [copadscan::read_file $deck]
    if {[copadscan::read_file [file join $rundir .spiceinit]] ne $spiceinit} {
        lappend problems ".spiceinit differs from the runner's"
    } elseif {[catch {key $text $rundir} now]} {
        lappend problems "cannot take the key: $now"
    } elseif {$now ne $key} {
        lappend problems "the deck's key is now $now: an included file or the ngspice version changed after the job was written"
    }

    if {[llength $problems] == 0} {
        # ngspice buffers stdout in blocks when it goes to a file, so stderr
        # lines could land inside a tagged line. stdbuf keeps stdout in lines.
        # bash starts ngspice so that its builtin times gives the CPU time of
        # the run, which Tcl cannot read from a child. bash also notes
        # ngspice's own pid and the signal that ended it, if one did.
        set here [pwd]
        set started [clock milliseconds]
        cd $rundir
        try {
            set pipe [open |[list {*}$orphan_guard bash -c $launch $ngspice < /dev/null 2>@1] r]
        } finally {
            cd $here
        }
        set channel [open $log w]
        fconfigure $pipe -translation binary
        fconfigure $channel -translation binary
        fcopy $pipe $channel
        close $channel
        set status 0
        if {[catch {close $pipe} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS { set status [lindex $code 2] }
                CHILDKILLED { set status [lindex $code 2] }
                default { set status "failed: $message" }
            }
        }
        set ended [clock milliseconds]
        if {[file isfile [file join $rundir signal.txt]]} {
            set status [string trim [copadscan::read_file [file join $rundir signal.txt]]]
        }
        copadscan::write_file [file join $rundir status] $status\n
        copadscan::write_file [file join $rundir seconds] [format %.1f [expr {($ended - $started) / 1000.0}]]\n
        set times [file join $rundir times.txt]
        if {[catch {cpu_seconds [copadscan::read_file $times] $times} cpu]} {
            lappend problems $cpu
        } else {
            copadscan::write_file [file join $rundir usage] \
                [dict create started_ms $started ended_ms $ended cpu_seconds $cpu]\n
        }

        # Checks
        if {$status ne "0"} {
            if {[string is integer -strict $status]} {
                lappend problems "ngspice exit status $status"
            } else {
                lappend problems "ngspice ended by $status"
            }
        }
        lappend problems {*}[check_log [read_log $log] [dict get $expect tags] ngspice.log]
        foreach output [dict get $expect outputs] {
            set path [file join $rundir $output]
            if {![file isfile $path]} {
                lappend problems "output $output was not written"
            } elseif {[file size $path] == 0} {
                lappend problems "output $output is empty"
            }
        }
    }

    if {[llength $problems] > 0} {
        copadscan::write_file [file join $rundir FAILED] [join $problems \n]\n
        copadscan::fail run "run of deck $deck ($label) failed, log $log:\n  [join $problems "\n  "]"
    }

    # Into the cache, with a digest of every file
    if {[file exists [file join $rundir FAILED]]} {
        copadscan::fail run "run of deck $deck ($label) holds a FAILED marker and is not cached"
    }
    write_digests $rundir
    set cachedir [file join $cache $key]
    set temporary [file join $cache .tmp-$key-[pid]]
    file mkdir $cache
    file delete -force $temporary

    # A rename onto an existing folder would move the run inside it, so a
    # key that another build filed first keeps that entry.
    if {![cached $cachedir $label]} {
        file copy $rundir $temporary
        if {[catch {file rename $temporary $cachedir} message]} {
            file delete -force $temporary
            copadscan::fail run "run of deck $deck: cannot move it into $cachedir: $message"
        }
    }
    file delete -force $rundir
    return $cachedir
}

# CPU seconds of the children of a shell, user and system, from the second
# line of bash's times output
proc copadscan::spice::cpu_seconds {text where} {
    set lines [split [string trim $text] \n]
    set pattern {^(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [lindex $lines 1] -> user_minutes user system_minutes system]} {
        copadscan::fail spice "$where: expected two lines of bash times output, not '[string trim $text]'"
    }
    return [expr {60 * $user_minutes + $user + 60 * $system_minutes + $system}]
}

# Pool

proc copadscan::spice::run {jobs args} {
    set emit ""
    set prefix ""
    set failures ""
    if {[llength $args] % 2 != 0} {
        copadscan::fail spice "run: options come in pairs: $args"
    }
    foreach {option value} $args {
        switch -- $option {
            -emit { set emit $value }
            -progress { set prefix $value }
            -failures { set failures $value }
            default { copadscan::fail spice "run: unknown option '$option'" }
        }
    }
    if {$failures ne ""} {
        upvar 1 $failures failed
        set failed [dict create]
    }

    # Uncached runs, each key once, the most costly first
    set waiting {}
    set ordered [lsort -decreasing -command [namespace current]::Compare_cost $jobs]
    foreach job $ordered {
        foreach name {key label rundir cachedir} {
            if {[catch {dict get $job $name}]} {
                copadscan::fail spice "run: job has no $name: $job"
            }
        }
        set rundir [dict get $job rundir]
        if {![file isdirectory [dict get $job cachedir]] && $rundir ni $waiting} {
            if {![file isfile [file join $rundir deck.sp]]} {
                copadscan::fail spice "run: job [dict get $job label] has no run folder $rundir"
            }
            lappend waiting $rundir
        }
    }

    if {$emit ne ""} {
        set root [file normalize $copadscan::root]
        set lines ""
        foreach rundir $waiting {
            set path [file normalize $rundir]
            if {[string first $root/ $path] == 0} {
                set path [string range $path [string length $root/] end]
            }
            append lines "bin/copadscan run-deck $path\n"
        }
        copadscan::write_file $emit $lines
        if {[llength $waiting] > 0} {
            copadscan::fail uncached "[llength $waiting] of [llength $jobs] runs are not cached; run the lines of $emit, then this step again"
        }
    } elseif {$failures eq ""} {
        pool $waiting $prefix
    } elseif {[catch {pool $waiting $prefix} message options]
              && [dict get $options -errorcode] ne {COPADSCAN run}} {
        # Only the runs' own failures become column misses below
        return -options $options $message
    }

    # With -failures, a run that failed gives an empty folder and its
    # problems, from the FAILED file of its run folder, under its label.
    set folders {}
    foreach job $jobs {
        set cachedir [dict get $job cachedir]
        if {![file isdirectory $cachedir]} {
            if {$failures eq ""} {
                copadscan::fail run "run: job [dict get $job label] left no cache folder $cachedir"
            }
            set marker [file join [dict get $job rundir] FAILED]
            set message "the run left no cache folder and no FAILED file in [dict get $job rundir]"
            if {[file isfile $marker]} {
                set message "[string trim [copadscan::read_file $marker]] (log [file join [dict get $job rundir] ngspice.log])"
            }
            dict set failed [dict get $job label] $message
            lappend folders ""
            continue
        }
        lappend folders $cachedir
    }
    return $folders
}

proc copadscan::spice::Compare_cost {a b} {
    set first [expr {[dict exists $a cost] ? [dict get $a cost] : 1.0}]
    set second [expr {[dict exists $b cost] ? [dict get $b cost] : 1.0}]
    return [expr {$first < $second ? -1 : ($first > $second ? 1 : 0)}]
}

proc copadscan::spice::pool {rundirs prefix} {
    variable worker
    variable orphan_guard
    variable pool
    set limit [pool_size]
    array unset pool
    set pool(running) 0
    set pool(done) 0
    set pool(failed) {}
    set pool(peak) 0
    set total [llength $rundirs]
    set queue $rundirs

    while {[llength $queue] > 0 || $pool(running) > 0} {
        while {[llength $queue] > 0 && $pool(running) < $limit} {
            set queue [lassign $queue rundir]
            if {[catch {open |[list {*}$orphan_guard {*}$worker $rundir < /dev/null 2>@1] r} channel]} {
                lappend pool(failed) "$rundir: cannot start the worker: $channel"
                incr pool(done)
                continue
            }
            fconfigure $channel -blocking 0
            set pool(output,$channel) ""
            fileevent $channel readable [list [namespace current]::collect $channel $rundir]
            incr pool(running)
            set pool(peak) [expr {max($pool(peak), $pool(running))}]
        }
        if {$pool(running) > 0} {
            vwait [namespace current]::pool(done)
            if {$prefix ne ""} {
                puts "$prefix: $pool(done) of $total runs done"
            }
        }
    }

    if {[llength $pool(failed)] > 0} {
        copadscan::fail run "[llength $pool(failed)] of $total runs failed:\n[join $pool(failed) \n]"
    }
}

proc copadscan::spice::collect {channel rundir} {
    variable pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        set output [string trim $pool(output,$channel)]
        if {$output eq ""} {
            set output "$rundir: the worker failed without a message"
        }
        lappend pool(failed) $output
    }
    unset pool(output,$channel)
    incr pool(running) -1
    incr pool(done)
}

# Results

proc copadscan::spice::results {cachedir} {
    set cachedir [file normalize $cachedir]
    set cache [file join [build_folder] cache]
    if {[file dirname $cachedir] ne [file normalize $cache]} {
        copadscan::fail spice "results: $cachedir is not a folder of the cache $cache"
    }
    if {![cached $cachedir $cachedir]} {
        copadscan::fail spice "results: $cachedir is no sound cache entry; run the step again"
    }
    set log [file join $cachedir ngspice.log]
    return [tagged [read_log $log] $log]
}
