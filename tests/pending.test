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

test pending-1.8 {a pattern, a bare spec key or an empty item that covers an accuracy row is found} -body {
    lmap text {"copadscan:spec:iv_*  open" "copadscan:spec  open" "*:spec:*  open" "copadscan:spec:iv_monotonic  open" "copadscan:spec:  open"} {
        llength [copadscan::pending::accuracy_rows [makeFile "$text\n" pending.f]]
    }
} -result {1 1 1 0 1}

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
} -returnCodes error -match glob -result {a mode left out of the I-V or V-t tables has no left-out row*design:iv_left_out:dm110.min is missing*design:iv_left_out:dm111 is missing*}

test pending-2.4 {a column the V-t step left out needs a vt_left_out row; one the I-V step made NA needs none there} -body {
    set build [makeDirectory pending_vt]
    file mkdir [file join $build pad vt]
    copadscan::write_file [file join $build pad vt modes.tsv] [join {
        "mode\tmodel_type\tna\tleft_out\tstatus"
        "dm100\tI/O_open_drain\tmax\tmax\twritten without max: unsettled"
        "dm110\tI/O\tmin\t-\twritten without min: its I-V column is NA"
        "dm101\tI/O_open_source\ttyp\tall\tleft out: unsettled"
    } \n]\n
    lmap rows {
        "design:iv_left_out:dm110.min  5.7%"
        "design:vt_left_out:dm100.max  unsettled\ndesign:vt_left_out:dm101  unsettled"
    } {
        copadscan::pending::unlisted_modes [makeFile "$rows\n" pending.v] $build
    }
} -match glob -result {{*design:vt_left_out:dm100.max is missing*design:vt_left_out:dm101 is missing*} {}}

test pending-2.3 {a garbled modes table fails} -body {
    set build [makeDirectory pending_garbled]
    file mkdir [file join $build pad iv]
    copadscan::write_file [file join $build pad iv modes.tsv] "mode\tmodel_type\tleft_out\tstatus\ndm111\tI/O\n"
    copadscan::pending::unlisted_modes [makeFile "design:part:vt  not built\n" pending.k] $build
} -returnCodes error -match glob -result {*modes.tsv:2: 2 fields, the header has 4}

# Rows with other whitespace. The files are written as UTF-8 whatever the
# system encoding, and the rows are spelled with \u escapes.
proc pending_file {name text} {
    set path [makeFile "" $name]
    copadscan::write_file $path $text
    return $path
}

test pending-3.1 {a key that ends at a no-break space is read as signoff reads it} -body {
    copadscan::pending::accuracy_rows [pending_file pending.nbsp "# rows\ncopadscan:spec:iv_error\u00a0open at ss\n"]
} -result [list "[file join [temporaryDirectory] pending.nbsp]:2: copadscan:spec:iv_error\u00a0open at ss"]

test pending-3.2 {check fails on a no-break-space row, naming the file and line} -body {
    copadscan::pending::check [pending_file pending.nbsp_check "design:part:vt  not built\ncopadscan:spec:iv_error\u00a0open at ss\n"] [makeDirectory pending_empty_build]
} -returnCodes error -match glob -result {an accuracy figure stands on the pending list:*pending.nbsp_check:2: copadscan:spec:iv_error*}

test pending-3.3 {every other whitespace character of signoff ends the key} -body {
    set separators [list \u000b \f \u001c \u001d \u001e \u001f \u0085 \u1680 \
        \u2000 \u2001 \u2002 \u2003 \u2004 \u2005 \u2006 \u2007 \u2008 \u2009 \u200a \
        \u2028 \u2029 \u202f \u205f \u3000]
    lmap separator $separators {
        llength [copadscan::pending::accuracy_rows [pending_file pending.space "copadscan:spec:iv_error${separator}open\n"]]
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test pending-3.4 {whitespace before the key or after it is trimmed as signoff trims it} -body {
    lmap text [list "\u001ccopadscan:spec:iv_error open" "\u3000copadscan:spec:iv_window\u00a0" "\u00a0\u001fcopadscan:spec:iv_error\u2028\u001f"] {
        llength [copadscan::pending::accuracy_rows [pending_file pending.trim "$text\n"]]
    }
} -result {1 1 1}

test pending-3.5 {comments and blank lines behind whitespace of any kind are skipped} -body {
    copadscan::pending::accuracy_rows [pending_file pending.comment "\u001c# copadscan:spec:iv_error\n\u3000# copadscan:spec:iv_window\n\u00a0\u001d\n"]
} -result {}

test pending-3.6 {ordinary rows with a tab after the key pass} -body {
    copadscan::pending::check [pending_file pending.tab "design:part:vt\tnot built\ncopadscan:spec:iv_monotonic\topen\n"] [makeDirectory pending_tab_build]
} -result {}

test pending-3.7 {a key holding a character that Tcl calls space and signoff does not fails, naming the file and line} -body {
    lmap character [list \u180e \u200b \u2060 \ufeff] {
        catch {copadscan::pending::accuracy_rows [pending_file pending.hidden "# rows\ncopadscan:spec:iv_error${character}x open\n"]} message
        string map [list [file join [temporaryDirectory] pending.hidden] FILE $character ""] $message
    }
} -result [lmap code {180E 200B 2060 FEFF} {
    string cat "FILE:2: the key 'copadscan:spec:iv_errorx' holds U+$code, which signoff does not read as a space"
}]

test pending-3.8 {left-out modes are found by keys that end at a tab or another whitespace character} -body {
    set build [makeDirectory pending_space_build]
    file mkdir [file join $build pad iv]
    copadscan::write_file [file join $build pad iv modes.tsv] "mode\tmodel_type\tleft_out\tstatus\ndm110\tI/O\tmin\twritten without min\ndm111\tI/O\tall\tleft out\n"
    lmap rows [list "design:iv_left_out:dm111\u00a045%\ndesign:iv_left_out:dm110.min\t5.7%" "design:iv_left_out:dm111\u200945%\ndesign:iv_left_out:dm110.min\u001f5.7%"] {
        copadscan::pending::unlisted_modes [pending_file pending.modes "$rows\n"] $build
    }
} -result {{} {}}

cleanupTests
