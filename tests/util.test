package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

test util-1.1 {SPICE numbers with and without a scale} -body {
    lmap {text value} {1.5k 1500 10u 1e-5 3meg 3e6 2.5 2.5 -4e-3 -0.004 7mil 1.778e-4 1f 1e-15} {
        expr {abs([copadscan::spice_number $text] / $value - 1.0) < 1e-12}
    }
} -result {1 1 1 1 1 1 1}

test util-1.2 {a garbled number fails} -body {
    copadscan::spice_number 1.2.3k
} -returnCodes error -result {not a number: '1.2.3k'}

test util-1.3 {a missing number fails} -body {
    copadscan::spice_number ""
} -returnCodes error -result {not a number: ''}

test util-1.4 {a missing file fails naming it} -body {
    copadscan::read_file [file join [temporaryDirectory] no_such_file]
} -returnCodes error -match glob -result {*no_such_file: no such file}

test util-1.5 {a written file reads back whole} -setup {
    set utilPath [file join [temporaryDirectory] written.txt]
} -body {
    copadscan::write_file $utilPath "a\tb\n"
    copadscan::read_file $utilPath
} -cleanup {
    file delete $utilPath
} -result "a\tb\n"

test util-1.7 {a write past the file size limit fails naming the path and leaves no temporary file} -setup {
    set folder [file join [temporaryDirectory] full_disk]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder write.tcl]
    copadscan::write_file $script [string map [list @LIB@ [file join $copadscan::root lib] @PATH@ [file join $folder big.txt]] {
        lappend auto_path @LIB@
        package require copadscan
        copadscan::write_file @PATH@ small\n
        catch {copadscan::write_file @PATH@ [string repeat x 100000]} message
        puts $message
    }]
} -body {
    # bash's ulimit stands in for a full disk. SIGXFSZ is ignored, so that
    # the write fails with EFBIG instead of ending the process.
    set message [exec bash -c "ulimit -f 64; trap '' XFSZ; exec [info nameofexecutable] $script"]
    list [string match "cannot write $folder/big.txt: error writing \"$folder/big.txt.tmp*\": file too large" $message] \
        [lsort [glob -tails -directory $folder *]] [string trim [copadscan::read_file [file join $folder big.txt]]]
} -cleanup {
    file delete -force $folder
} -result {1 {big.txt write.tcl} small}

test util-1.8 {a file that cannot be created fails naming its path} -body {
    set folder [makeDirectory file_parent]
    copadscan::write_file [file join $folder plain] x
    copadscan::write_file [file join $folder plain inside.txt] x
} -cleanup {
    file delete -force [file join [temporaryDirectory] file_parent]
} -returnCodes error -match glob -result {cannot write */file_parent/plain/inside.txt: *}

test util-1.6 {the core count ignores OMP_NUM_THREADS} -setup {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
} -body {
    expr {[copadscan::cores] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    if {$saved eq ""} { unset ::env(OMP_NUM_THREADS) } else { set ::env(OMP_NUM_THREADS) $saved }
} -result 1

test util-2.1 {a table reads back as dicts} -setup {
    set utilPath [file join [temporaryDirectory] table.tsv]
} -body {
    copadscan::write_table $utilPath {pin level} [list {pin OUT level 1} {pin OE_N level 0}]
    copadscan::read_table $utilPath
} -cleanup {
    file delete $utilPath
} -result {{pin OUT level 1} {pin OE_N level 0}}

test util-2.2 {an empty table file fails} -body {
    copadscan::read_table [makeFile "" empty.tsv]
} -returnCodes error -match glob -result {*empty.tsv:1: no header line}

cleanupTests
