package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

test pending-1.1 {part rows and comments pass, even where they name the playback bench} -body {
    copadscan::pending::accuracy_rows [makeFile "# rows\ndesign:part:playback  the playback bench is not built yet\ncopadscan:spec:modes  two modes differ\n" pending.a]
} -result {}

test pending-1.2 {a row naming an accuracy figure is found} -body {
    llength [copadscan::pending::accuracy_rows [makeFile "design:part:iv  iv.window_error_pct is 7 at ss\n" pending.b]]
} -result 1

test pending-1.3 {a row keyed by an accuracy spec row is found} -body {
    copadscan::pending::check [makeFile "copadscan:spec:playback_delay  9% at ff\n" pending.c]
} -returnCodes error -match glob -result {an accuracy figure stands on the pending list:*pending.c:1: copadscan:spec:playback_delay*}

test pending-1.7 {the window row of the I-V bench is found by its spec name} -body {
    llength [copadscan::pending::accuracy_rows [makeFile "copadscan:spec:iv_window  6% at ss\n" pending.e]]
} -result 1

test pending-1.8 {a pattern or a bare spec key that covers an accuracy row is found} -body {
    lmap text {"copadscan:spec:iv_*  open" "copadscan:spec  open" "*:spec:*  open" "copadscan:spec:iv_monotonic  open"} {
        llength [copadscan::pending::accuracy_rows [makeFile "$text\n" pending.f]]
    }
} -result {1 1 1 0}

test pending-1.9 {spec rows and figure names are found in any case} -body {
    lmap text {
        "copadscan:spec:IV_Error some reason"
        "x:IV.ERROR_PCT some reason"
        "copadscan:spec:iv_error some reason"
        "x:iv.error_pct some reason"
        "copadscan:Spec:Iv_Error some reason"
        "x:Iv.Error_Pct some reason"
        "design:part:iv  Playback.Slew_Error_PCT is 7 at ss"
        "COPADSCAN:SPEC:PLAYBACK_*  open"
        "copadscan:SPEC  open"
    } {
        llength [copadscan::pending::accuracy_rows [makeFile "$text\n" pending.l]]
    }
} -result {1 1 1 1 1 1 1 1 1}

test pending-1.10 {rows that name no accuracy figure pass in any case} -body {
    lmap text {
        "copadscan:SPEC:IV_Monotonic  open"
        "copadscan:Spec:Playback  open"
        "design:PART:Playback  the playback bench is not built yet"
        "x:IV.ERROR  open"
    } {
        llength [copadscan::pending::accuracy_rows [makeFile "$text\n" pending.m]]
    }
} -result {0 0 0 0}

test pending-1.11 {check fails on an upper-case spec row, naming the file and line} -body {
    copadscan::pending::check [makeFile "# rows\ncopadscan:spec:IV_Error some reason\n" pending.n]
} -returnCodes error -match glob -result {an accuracy figure stands on the pending list:*pending.n:2: copadscan:spec:IV_Error some reason}

test pending-1.4 {a row whose key has no check fails} -body {
    copadscan::pending::accuracy_rows [makeFile "iv.error_pct\n" pending.d]
} -returnCodes error -match glob -result {*pending.d:1: 'iv.error_pct' is not a KEY*}

test pending-1.5 {a missing list fails} -body {
    copadscan::pending::check [file join [temporaryDirectory] no_pending]
} -returnCodes error -match glob -result {*no_pending: no such file}

test pending-1.6 {the project's list holds no accuracy figure} -body {
    copadscan::pending::accuracy_rows [file join $copadscan::root signoff pending]
} -result {}

test pending-2.1 {a left-out mode or column needs its own row, and a written one needs none} -body {
    set build [makeDirectory pending_build]
    file mkdir [file join $build pad iv]
    copadscan::write_file [file join $build pad iv modes.tsv] [join {
        "mode\tmodel_type\tleft_out\tstatus"
        "dm100\tI/O_open_drain\t-\twritten"
        "dm110\tI/O\tmin\twritten without min: fit moves 5.7%"
        "dm111\tI/O\tall\tleft out: fit moves 45%"
    } \n]\n
    lmap rows {
        "design:part:vt  not built"
        "design:iv_left_out:dm111  45%\ndesign:iv_left_out:dm110.min  5.7%"
        "design:iv_left_out:dm111.typ  45%\ndesign:iv_left_out:dm110  5.7%\ndesign:iv_left_out:dm100  0%"
    } {
        llength [copadscan::pending::unlisted_modes [makeFile "$rows\n" pending.g] $build]
    }
} -result {2 0 2}

test pending-2.2 {check fails on an unlisted left-out mode, naming the key} -body {
    copadscan::pending::check [makeFile "design:part:vt  not built\n" pending.j] [file join [temporaryDirectory] pending_build]
} -returnCodes error -match glob -result {a mode left out of the I-V tables has no design:iv_left_out row*design:iv_left_out:dm110.min is missing*design:iv_left_out:dm111 is missing*}

test pending-2.3 {a garbled modes table fails} -body {
    set build [makeDirectory pending_garbled]
    file mkdir [file join $build pad iv]
    copadscan::write_file [file join $build pad iv modes.tsv] "mode\tmodel_type\tleft_out\tstatus\ndm111\tI/O\n"
    copadscan::pending::unlisted_modes [makeFile "design:part:vt  not built\n" pending.k] $build
} -returnCodes error -match glob -result {*modes.tsv:2: 2 fields, the header has 4}

cleanupTests
