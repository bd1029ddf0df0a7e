package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set limits [file join [file dirname [file normalize [info script]]] cases limits]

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

test util-2.3 {a table of only a header line has no rows} -body {
    copadscan::read_table [makeFile "pin\tlevel" header_only.tsv]
} -result {}

test util-2.4 {a comment line before the header is skipped} -body {
    copadscan::read_table [makeFile "# levels\npin\tlevel" commented.tsv]
} -result {}

test util-2.5 {a line after a comment and the header is counted from the top of the file} -body {
    copadscan::read_table [makeFile "# levels\npin\tlevel\nOUT" commented_short.tsv]
} -returnCodes error -match glob -result {*commented_short.tsv:3: 1 fields, the header has 2}

# Limits files
test util-3.1 {the locked limits give the I-V bounds} -body {
    list [copadscan::spec_limit iv_error] [copadscan::spec_limit iv_window]
} -result {5 5}

test util-3.2 {a small positive max is taken} -body {
    expr {[copadscan::spec_limit iv_error [file join $limits small.toml]] == 1e-9}
} -result 1

test util-3.3 {an infinite max fails naming the file, row and value} -body {
    copadscan::spec_limit iv_error [file join $limits inf.toml]
} -returnCodes error -match glob -result {*/limits/inf.toml: spec row iv_error has max = inf, not a finite number greater than zero}

test util-3.4 {a max of minus infinity fails} -body {
    copadscan::spec_limit iv_error [file join $limits minus_inf.toml]
} -returnCodes error -match glob -result {*/limits/minus_inf.toml: spec row iv_error has max = -inf, not a finite number greater than zero}

test util-3.5 {a max of nan fails} -body {
    copadscan::spec_limit iv_error [file join $limits nan.toml]
} -returnCodes error -match glob -result {*/limits/nan.toml: spec row iv_error has max = nan, not a finite number greater than zero}

test util-3.6 {a negative max fails} -body {
    copadscan::spec_limit iv_error [file join $limits negative.toml]
} -returnCodes error -match glob -result {*/limits/negative.toml: spec row iv_error has max = -1, not a finite number greater than zero}

test util-3.7 {a max of zero fails} -body {
    copadscan::spec_limit iv_error [file join $limits zero.toml]
} -returnCodes error -match glob -result {*/limits/zero.toml: spec row iv_error has max = 0, not a finite number greater than zero}

test util-3.8 {a string, a boolean or an array as max fails} -body {
    lmap file {string.toml boolean.toml array.toml} {
        catch {copadscan::spec_limit iv_error [file join $limits $file]} message
        string range $message [string length $limits] end
    }
} -result {{/string.toml: spec row iv_error has max = "5", not a finite number greater than zero} {/boolean.toml: spec row iv_error has max = true, not a finite number greater than zero} {/array.toml: spec row iv_error has max = [5], not a finite number greater than zero}}

test util-3.9 {a garbled limits file fails naming the file, line and column} -body {
    copadscan::spec_limit iv_error [file join $limits garbled.toml]
} -returnCodes error -match glob -result {*/limits/garbled.toml: not valid TOML: * (at line 4, column 9)}

test util-3.10 {a garbled limits file gives no Python traceback} -body {
    catch {copadscan::spec_limit iv_error [file join $limits garbled.toml]} message
    string match *Traceback* $message
} -result 0

test util-3.11 {a missing limits file fails naming it} -body {
    copadscan::spec_limit iv_error [file join $limits no_such.toml]
} -returnCodes error -match glob -result {*/limits/no_such.toml: no such file}

test util-3.12 {a limits file without the row fails} -body {
    copadscan::spec_limit iv_error [file join $limits no_row.toml]
} -returnCodes error -match glob -result {*/limits/no_row.toml: no spec row is named iv_error}

test util-3.13 {a limits file with the row twice fails} -body {
    copadscan::spec_limit iv_error [file join $limits two_rows.toml]
} -returnCodes error -match glob -result {*/limits/two_rows.toml: 2 spec rows are named iv_error}

test util-3.14 {a row without max fails} -body {
    copadscan::spec_limit iv_error [file join $limits no_max.toml]
} -returnCodes error -match glob -result {*/limits/no_max.toml: spec row iv_error has no max}

test util-3.15 {spec that is not an array of tables fails} -body {
    copadscan::spec_limit iv_error [file join $limits not_tables.toml]
} -returnCodes error -match glob -result {*/limits/not_tables.toml: spec is not an array of tables}

cleanupTests
