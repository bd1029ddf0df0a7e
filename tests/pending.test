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

test pending-1.4 {a row whose key has no check fails} -body {
    copadscan::pending::accuracy_rows [makeFile "iv.error_pct\n" pending.d]
} -returnCodes error -match glob -result {*pending.d:1: 'iv.error_pct' is not a KEY*}

test pending-1.5 {a missing list fails} -body {
    copadscan::pending::check [file join [temporaryDirectory] no_pending]
} -returnCodes error -match glob -result {*no_pending: no such file}

test pending-1.6 {the project's list holds no accuracy figure} -body {
    copadscan::pending::accuracy_rows [file join $copadscan::root signoff pending]
} -result {}

cleanupTests
