package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

set cases [file join [file dirname [file normalize [info script]]] cases report]
set spec [dict create cell sky130_test__pad columns {
    typ {process tt condition tt_tt_025C_1v80_0v20}
    min {process ss condition ss_ss_025C_1v60_0v16}}]
set vddios {typ 0.2 min 0.16}

# A fresh copy of the case project, with one file taken out when asked
proc case_root {{remove ""}} {
    set root [makeDirectory report_root]
    file delete -force $root
    file copy [file join $::cases root] $root
    if {$remove ne ""} {
        file delete [file join $root build sky130_test__pad $remove]
    }
    return $root
}

proc case_build {root args} {
    return [file join $root build sky130_test__pad {*}$args]
}

proc section {root} {
    set saved $copadscan::root
    set copadscan::root $root
    try {
        return [dict get [copadscan::report::iv_section $::spec $::vddios] full]
    } finally {
        set copadscan::root $saved
    }
}

# Histogram

test report-1.1 {a value on each bin edge counts in that bin} -body {
    copadscan::report::histogram {0 0.1 0.5 1 2 5}
} -result {2 1 1 1 1 0}

test report-1.2 {a value just past each bin edge counts in the next bin} -body {
    list [copadscan::report::histogram 0.1001] [copadscan::report::histogram 0.5001] \
        [copadscan::report::histogram 1.0001] [copadscan::report::histogram 2.0001] \
        [copadscan::report::histogram 5.0001]
} -result {{0 1 0 0 0 0} {0 0 1 0 0 0} {0 0 0 1 0 0} {0 0 0 0 1 0} {0 0 0 0 0 1}}

# Worst point

test report-2.1 {the worst point is found with the larger error second or first} -body {
    set small [dict create table pulldown voltage 0.0037 error_pct 0.2]
    set large [dict create table pulldown voltage 1.0037 error_pct 0.7]
    list [dict get [copadscan::report::worst [list $small $large]] voltage] \
        [dict get [copadscan::report::worst [list $large $small]] voltage]
} -result {1.0037 1.0037}

test report-2.2 {no points fail} -body {
    copadscan::report::worst {}
} -returnCodes error -result {no off-grid points to pick the worst from}

# Section

test report-3.1 {the section bins, picks the worst point and plots the written mode only} -body {
    set root [case_root]
    set text [section $root]
    set plots [lsort [glob -tails -directory [case_build $root plots] *]]
    list [string match "*| up to 0.1 | 3 ### | 0 | 1 # | 1 # |*" $text] \
        [string match "*| 0.1 to 0.5 | 1 # | 1 # | 0 | 0 |*" $text] \
        [string match "*| over 5 | 1 # | 0 | 0 |*" $text] \
        [string match "*| pullup | tt | 0.1037 | -0.001037 | -0.001057 | 0.5001 |*" $text] \
        [string match "*| dm100_slow0 | I/O_open_drain | left out |*" $text] \
        [string match "*| tt | 4 | 28.4 |*" $text] \
        [string match "*ran at tt and took 20.1 s of wall time*" $text] \
        [llength $plots] [lsearch -all -inline $plots *dm100*]
} -result {1 1 1 1 1 1 1 12 {}}

proc vt_text {root} {
    set saved $copadscan::root
    set copadscan::root $root
    try {
        return [copadscan::report::vt_section $::spec]
    } finally {
        set copadscan::root $saved
    }
}

test report-3.5 {the V-t section gives the status, each transient, [Ramp], C_comp and a plot of each table} -body {
    set root [case_root]
    set text [vt_text $root]
    set plots [lsort [glob -tails -directory [case_build $root plots] vt.*.png]]
    list [string match "*| dm110_slow0 | I/O | min | written without min |*" $text] \
        [string match "*| typ | rising | fixture | VSSIO | 100.0 | 256 | 0 | 0.000 | 0.000 | 1.000 | 2.000 | 1.000 | -2.000 | 3 | 120 | 4.5 |*" $text] \
        [string match "*| typ | falling | 0.060000 | 6.000000e-10 | 0.1 | 100.0 |*" $text] \
        [string match "*typ 0.606 pF*" $text] [string match "*| rising fixture | build/sky130_test__pad/plots/vt.dm110_slow0.rising.fixture.png | 256 |*" $text] \
        [string match "*ran at tt and took 41.5 s of wall time*" $text] [llength $plots]
} -result {1 1 1 1 1 1 6}

test report-3.6 {a missing V-t mode list or raw waveform fails with its path} -body {
    list [catch {vt_text [case_root vt/modes.tsv]} first] $first \
        [catch {vt_text [case_root tt/vt/dm110_slow0.falling.ramp.tsv]} second] $second
} -match glob -result {1 {*/vt/modes.tsv: no such file} 1 {*/tt/vt/dm110_slow0.falling.ramp.tsv: no such file}}

test report-3.2 {a missing mode list fails with its path} -body {
    section [case_root iv/modes.tsv]
} -returnCodes error -match glob -result {*/build/sky130_test__pad/iv/modes.tsv: no such file}

test report-3.3 {a missing summary fails with its path} -body {
    section [case_root iv/dm110_slow0/summary.tsv]
} -returnCodes error -match glob -result {*/iv/dm110_slow0/summary.tsv: no such file}

test report-3.4 {missing off-grid points fail with their path} -body {
    section [case_root iv/dm110_slow0/offgrid.tt.tsv]
} -returnCodes error -match glob -result {*/iv/dm110_slow0/offgrid.tt.tsv: no such file}

test report-3.5 {a written mode without its table file fails with the path} -body {
    section [case_root iv/dm110_slow0/pullup.tsv]
} -returnCodes error -match glob -result {*/iv/dm110_slow0/pullup.tsv: no such file}

test report-3.6 {a written mode without its sweeps fails with the path} -body {
    section [case_root tt/iv/dm110_slow0.sweeps.tsv]
} -returnCodes error -match glob -result {*/tt/iv/dm110_slow0.sweeps.tsv: no such file}

test report-3.7 {a garbled error fails with the file and row} -body {
    set root [case_root]
    set path [case_build $root iv dm110_slow0 offgrid.tt.tsv]
    copadscan::write_file $path [string map [list "\t0.5001\t" "\tlow\t"] [copadscan::read_file $path]]
    section $root
} -returnCodes error -match glob -result {*/offgrid.tt.tsv: error_pct of row 6: 'low' is not a number}

test report-3.8 {a row with a field too few fails with the file and line} -body {
    set root [case_root]
    set path [case_build $root iv dm110_slow0 figures.tsv]
    copadscan::write_file $path "column\tcorner\terror_pct\twindow_error_pct\ntyp\ttt\t0.6\n"
    section $root
} -returnCodes error -match glob -result {*/figures.tsv:2: 3 fields, the header has 4}

test report-3.9 {a deck without a time fails with the file and label} -body {
    set root [case_root]
    set path [case_build $root deck_times.tsv]
    copadscan::write_file $path [string map [list "iv checks dm110_slow0 tt\t2.4\n" ""] [copadscan::read_file $path]]
    section $root
} -returnCodes error -match glob -result {*/deck_times.tsv: no time for the deck 'iv checks dm110_slow0 tt'}

test report-3.10 {a run without an iv step time fails} -body {
    set root [case_root]
    copadscan::write_file [case_build $root times.tsv] "netlist\t-\t3.1\t1970-01-01T00:00:00Z\n"
    section $root
} -returnCodes error -match glob -result {*/times.tsv: no time of the iv step}

test report-3.11 {a mode status other than written or left out fails} -body {
    set root [case_root]
    set path [case_build $root iv modes.tsv]
    copadscan::write_file $path [string map {"left out: error_pct 6.2% at tt" "left out"} [copadscan::read_file $path]]
    section $root
} -returnCodes error -match glob -result {*/iv/modes.tsv: mode dm100_slow0 has the status 'left out'}

test report-3.12 {a sweep point off the 10 mV grid fails with the path} -body {
    set root [case_root]
    set path [case_build $root tt iv dm110_slow0.sweeps.tsv]
    copadscan::write_file $path [string map [list "\n0.05\t" "\n0.055\t"] [copadscan::read_file $path]]
    section $root
} -returnCodes error -match glob -result {*/dm110_slow0.sweeps.tsv:31: point at 0.055 V, expected 0.05 V}

test report-3.13 {a mode written without a column is plotted with the columns it has} -body {
    set root [case_root]
    set path [case_build $root iv modes.tsv]
    copadscan::write_file $path [string map [list "\t-\twritten" "\tmin\twritten without min: fit 5.7%"] \
        [copadscan::read_file $path]]
    set text [section $root]
    list [string match "*| dm110_slow0 | I/O | written without min |*" $text] \
        [string match "*This mode is written without min: fit 5.7%.*" $text] \
        [llength [glob -directory [case_build $root plots] dm110_slow0.*.png]]
} -result {1 1 4}

# Plots

test report-4.1 {a plot writes its data, script and PNG} -body {
    set folder [makeDirectory report_plot]
    set png [copadscan::report::plot $folder case.pulldown "case \[Pulldown\]" [list \
        [dict create title sweep style "with lines" points {-0.01 -1e-4 0.00 0 0.01 1e-4}] \
        [dict create title rows style "with points" points {-0.0100 -1e-4 0.0100 1e-4}]]]
    list [file tail $png] [expr {[file size $png] > 0}] \
        [file exists [file join $folder case.pulldown.dat]] [file exists [file join $folder case.pulldown.gp]]
} -result {case.pulldown.png 1 1 1}

test report-4.2 {a missing gnuplot fails the plot and names the command} -body {
    set folder [makeDirectory report_plot_missing]
    set saved $copadscan::report::gnuplot
    set copadscan::report::gnuplot gnuplot-not-installed
    try {
        copadscan::report::plot $folder case.pullup case [list \
            [dict create title sweep style "with lines" points {0 0 0.01 1e-4}]]
    } finally {
        set copadscan::report::gnuplot $saved
    }
} -returnCodes error -match glob -result {cannot plot with 'gnuplot-not-installed */case.pullup.gp': couldn't execute "gnuplot-not-installed"*}

test report-4.3 {a failing gnuplot script fails the section and leaves no PNG} -body {
    set root [case_root]
    set saved $copadscan::report::gnuplot
    set copadscan::report::gnuplot false
    try {
        catch {section $root} message
    } finally {
        set copadscan::report::gnuplot $saved
    }
    list [string match "cannot plot with 'false */plots/dm110_slow0.pulldown.gp'*" $message] \
        [glob -nocomplain -directory [case_build $root plots] *.png]
} -result {1 {}}

test report-5.1 {the short copy keeps the statuses, the figures of every mode and corner and the step time} -body {
    set saved $copadscan::root
    set copadscan::root [case_root]
    try {
        set short [dict get [copadscan::report::iv_section $::spec $::vddios] short]
    } finally {
        set copadscan::root $saved
    }
    list [regexp {\| dm110_slow0 \| tt \| typ \| [0-9.]+ \| [0-9.]+ \|} $short] \
        [regexp {dm100_slow0 is left out} $short] [regexp {### I-V step time} $short] \
        [regexp {### Mode} $short] [regexp {#####} $short]
} -result {1 1 1 0 0}

# Whole report and its short copy

set report_spec [dict merge $spec {netlist sky130_test__pad.spice tie {PAD_A_ESD_0_H}}]

# The case spec with its pad spec and netlist in a case root
proc root_spec {root} {
    return [dict merge $::report_spec [dict create file [file join $root sky130_test__pad.tcl] \
        netlist [file join $root sky130_test__pad.spice]]]
}

# report::write on a case root, with VDDIO from the case kit's Liberty files.
# The netlist step's record of its inputs is written first unless asked not.
proc report_write {root {sources 1}} {
    set saved [list $copadscan::root $::env(PDK_ROOT)]
    set copadscan::root $root
    set ::env(PDK_ROOT) [file join $::cases pdk]
    set spec [root_spec $root]
    try {
        if {$sources} {
            copadscan::steps::Write_sources $spec [case_build $root netlist sources.tsv]
        }
        copadscan::report::write $spec
    } finally {
        lassign $saved copadscan::root ::env(PDK_ROOT)
    }
}

proc report_publish {root} {
    set saved $copadscan::root
    set copadscan::root $root
    try {
        copadscan::report::publish $::report_spec
    } finally {
        set copadscan::root $saved
    }
}

proc report_git {root args} {
    exec git -C $root -c user.name=test -c user.email=test@example.invalid -c commit.gpgsign=false {*}$args 2>@1
}

# Case root as a git repository, one commit of made-up sources with build/ ignored
proc report_repository {} {
    set root [case_root]
    foreach folder {lib decks pads bin doc} {
        copadscan::write_file [file join $root $folder case.txt] "first\n"
    }
    copadscan::write_file [file join $root .gitignore] "/build/\n"
    report_git $root init -q
    report_git $root add -A
    report_git $root commit -q -m first
    report_steps $root [report_git $root rev-parse HEAD] clean
    return $root
}

# The case's step times, each row from the commit and tree given
proc report_steps {root commit tree} {
    set path [case_build $root times.tsv]
    set text ""
    foreach line [split [string trim [copadscan::read_file $path]] \n] {
        append text [join [concat [lrange [split $line \t] 0 3] [list $commit $tree]] \t]\n
    }
    copadscan::write_file $path $text
}

proc report_short {root name} {
    return [case_build $root short sky130_test__pad.$name]
}

proc report_files {folder} {
    return [lsort [glob -nocomplain -tails -directory $folder *]]
}

test report-6.1 {the report writes its short copy under build and nothing in reports} -body {
    set root [case_root]
    copadscan::write_file [file join $root reports sky130_test__pad.md] "committed\n"
    report_write $root
    set short [report_short $root md]
    list [report_files [file join $root reports]] \
        [copadscan::read_file [file join $root reports sky130_test__pad.md]] \
        [report_files [case_build $root short]] \
        [expr {[copadscan::read_file [report_short $root sensitisation.tsv]] eq [copadscan::read_file [case_build $root sensitisation.tsv]]}] \
        [string match "# Generated by `bin/copadscan report`*\niv checks dm100_slow0 tt\t2.5\n*" [copadscan::read_file [report_short $root deck_times.tsv]]] \
        [regexp -line {^\| Commit \| ([0-9a-f]{40}|unknown) \|$} [copadscan::read_file $short]] \
        [regexp -line {^\| Working tree \| (clean|uncommitted changes|unknown|steps ran from other commits) \|$} [copadscan::read_file $short]]
} -result {sky130_test__pad.md {committed
} {sky130_test__pad.deck_times.tsv sky130_test__pad.md sky130_test__pad.sensitisation.tsv} 1 1 1 1}

test report-6.2 {a report that fails leaves no short copy of an earlier run} -body {
    set root [case_root]
    copadscan::write_file [report_short $root md] "earlier run\n"
    file delete [case_build $root iv modes.tsv]
    list [catch {report_write $root}] [file exists [case_build $root short]]
} -result {1 0}

# Copy into reports/

test report-7.1 {the report of a clean commit is copied to reports with that commit} -body {
    set root [report_repository]
    report_write $root
    report_publish $root
    set commit [report_git $root rev-parse HEAD]
    set text [copadscan::read_file [file join $root reports sky130_test__pad.md]]
    list [report_files [file join $root reports]] \
        [lmap name {md sensitisation.tsv deck_times.tsv} {
            expr {[copadscan::read_file [report_short $root $name]] eq [copadscan::read_file [file join $root reports sky130_test__pad.$name]]}
        }] \
        [string match "*\n| Commit | $commit |\n| Working tree | clean |\n*" $text]
} -result {{sky130_test__pad.deck_times.tsv sky130_test__pad.md sky130_test__pad.sensitisation.tsv} {1 1 1} 1}

test report-7.2 {the report of a tree with uncommitted changes is refused, naming the report and commit} -body {
    set root [report_repository]
    set commit [report_git $root rev-parse HEAD]
    copadscan::write_file [file join $root lib case.txt] "changed\n"
    report_write $root
    list [catch {report_publish $root} message] \
        [expr {$message eq "[report_short $root md]: made from commit $commit with uncommitted changes; commit them and run the flow again"}] \
        [file exists [file join $root reports]]
} -result {1 1 0}

test report-7.3 {each missing short file fails with its path} -body {
    set root [report_repository]
    report_write $root
    set messages {}
    foreach name {md sensitisation.tsv deck_times.tsv} {
        set path [report_short $root $name]
        file rename $path $path.kept
        catch {report_publish $root} message
        file rename $path.kept $path
        lappend messages [expr {$message eq "$path: no such file, so the report of the last run is not complete"}]
    }
    list $messages [file exists [file join $root reports]]
} -result {{1 1 1} 0}

test report-7.4 {an unknown commit, a short one or one the repository does not have fails} -body {
    set root [report_repository]
    report_write $root
    set path [report_short $root md]
    set text [copadscan::read_file $path]
    set commit [report_git $root rev-parse HEAD]
    set short [string range $commit 0 11]
    set missing [string repeat 0 40]
    set results {}
    foreach made [list unknown $short $missing] expected [list \
        "$path: made from the unknown commit 'unknown'" \
        "$path: made from the unknown commit '$short'" \
        "$path: made from commit $missing, which the repository does not have"] {
        copadscan::write_file $path [string map [list "| Commit | $commit |" "| Commit | $made |"] $text]
        catch {report_publish $root} message
        lappend results [expr {$message eq $expected ? 1 : $message}]
    }
    list {*}$results [file exists [file join $root reports]]
} -result {1 1 1 0}

test report-7.5 {a Run table without a commit or tree row, or with one twice, fails} -body {
    set root [report_repository]
    report_write $root
    set path [report_short $root md]
    set text [copadscan::read_file $path]
    set commit [report_git $root rev-parse HEAD]
    set messages {}
    foreach {from to} [list "| Commit | $commit |\n" "" "| Working tree | clean |\n" "" \
        "| Working tree | clean |\n" "| Working tree | clean |\n| Working tree | clean |\n" \
        "## Run" "## Run of the last step"] {
        copadscan::write_file $path [string map [list $from $to] $text]
        catch {report_publish $root} message
        lappend messages [string map [list $path PATH] $message]
    }
    list {*}$messages [file exists [file join $root reports]]
} -result {{PATH: the Run table has no Commit} {PATH: the Run table has no Working tree} {PATH: the Run table gives the Working tree twice} {PATH: the Run table has no Commit} 0}

test report-7.6 {a commit whose sources differ from HEAD in each source folder is refused, one outside them is not} -body {
    set root [report_repository]
    report_write $root
    set commit [report_git $root rev-parse HEAD]
    set expected "[report_short $root md]: made from commit $commit, whose files in lib, decks, pads or bin differ from those of HEAD"
    set results {}
    foreach folder {lib decks pads bin} {
        copadscan::write_file [file join $root $folder case.txt] "second\n"
        report_git $root commit -q -a -m second
        catch {report_publish $root} message
        lappend results [expr {$message eq $expected ? 1 : $message}]
        report_git $root reset -q --hard $commit
    }
    set missing [file exists [file join $root reports]]
    copadscan::write_file [file join $root doc case.txt] "second\n"
    report_git $root commit -q -a -m second
    report_publish $root
    list $results $missing [report_files [file join $root reports]]
} -result {{1 1 1 1} 0 {sky130_test__pad.deck_times.tsv sky130_test__pad.md sky130_test__pad.sensitisation.tsv}}

test report-7.7 {a step run from another commit or from uncommitted changes is refused} -body {
    set results {}
    foreach {commit tree} {0123456789012345678901234567890123456789 clean HEAD {uncommitted changes}} {
        set root [report_repository]
        if {$commit eq "HEAD"} {
            set commit [report_git $root rev-parse HEAD]
        }
        report_steps $root $commit $tree
        report_write $root
        catch {report_publish $root} message
        lappend results [regsub -all {[0-9a-f]{40}} [regsub {^\S+/} $message {}] COMMIT]
    }
    set results
} -result {{sky130_test__pad.md: made from commit COMMIT in a working tree of state 'steps ran from other commits'} {sky130_test__pad.md: made from commit COMMIT with uncommitted changes; commit them and run the flow again}}

# Inputs and tables a report needs

test report-8.1 {a pad spec changed after the netlist step fails naming both and the command} -body {
    set root [case_root]
    set spec [root_spec $root]
    copadscan::steps::Write_sources $spec [case_build $root netlist sources.tsv]
    copadscan::write_file [dict get $spec file] "# changed\n"
    catch {report_write $root 0} message
    set message
} -match glob -result "the prepared netlist in */build/sky130_test__pad/netlist was made from other inputs than the pad spec names now:
  */sky130_test__pad.tcl has sha256 * and the netlist step read */sky130_test__pad.tcl with sha256 *
run bin/copadscan netlist */sky130_test__pad.tcl"

test report-8.2 {a build without the netlist step's record fails naming the file and the command} -body {
    catch {report_write [case_root] 0} message
    set message
} -match glob -result {*/netlist/sources.tsv: no such file, so the netlist step has not run on this build; run bin/copadscan netlist */sky130_test__pad.tcl}

test report-8.3 {a build with tt results only names the corners run and the command} -body {
    catch {report_write [case_root modes.tsv]} message
    set message
} -match glob -result {*/modes.tsv: no such file; the sensitiser has results at tt, but only a run of every corner writes this file, and the corners already run come from the cache: run bin/copadscan sensitise */sky130_test__pad.tcl}

test report-8.4 {the report gives the recorded ngspice version and runs no ngspice} -setup {
    set saved $copadscan::spice::ngspice
    set copadscan::spice::version_line ""
    set copadscan::spice::ngspice /nonexistent/ngspice
} -body {
    set root [case_root]
    report_write $root
    regexp -line {^\| ngspice \| ngspice-45 \(report case\) \|$} [copadscan::read_file [case_build $root report.md]]
} -cleanup {
    set copadscan::spice::ngspice $saved
} -result 1

# Tables

# Message of report::write on a fresh case root with strings of one build
# file replaced, or the report if it is written
proc report_garbled {file replacements} {
    set root [case_root]
    set path [case_build $root {*}[file split $file]]
    set text [copadscan::read_file $path]
    foreach {from to} $replacements {
        if {[string first $from $text] < 0} {
            error "$path has no '$from'"
        }
    }
    copadscan::write_file $path [string map $replacements $text]
    if {[catch {report_write $root} message]} {
        return [string map [list [case_build $root]/ BUILD/] $message]
    }
    return [copadscan::read_file [case_build $root report.md]]
}

test report-9.1 {a row one field short fails naming the table and the row} -body {
    copadscan::report::Table {Pin {Run a} {Run b}} {{OE_N high-Z high-Z} {HLD_H_N pull-up}}
} -returnCodes error -result {table 'Pin': the row 'HLD_H_N | pull-up' has 2 fields, the header has 3}

test report-9.2 {a row one field long fails naming the table and the row} -body {
    copadscan::report::Table {Pin {Run a} {Run b}} {{OE_N high-Z high-Z 0} {HLD_H_N pull-up pull-down}}
} -returnCodes error -result {table 'Pin': the row 'OE_N | high-Z | high-Z | 0' has 4 fields, the header has 3}

test report-9.3 {rows with a field under each heading make the table} -body {
    copadscan::report::Table {Pin {Run a}} {{OE_N high-Z} {HLD_H_N {}}}
} -result "| Pin | Run a |\n|---|---|\n| OE_N | high-Z |\n| HLD_H_N |  |\n"

test report-9.4 {the holds table gives all nine columns of the file under their headings} -body {
    set root [case_root]
    report_write $root
    set text [copadscan::read_file [case_build $root report.md]]
    list [string match "*\n| Pin | Run a | Run b | Hold | Enable | IN, pad low, run a (V) | IN, pad high, run a (V) | IN, pad low, run b (V) | IN, pad high, run b (V) |\n|---|---|---|---|---|---|---|---|---|\n| HLD_H_N | pull-up | pull-down | 1 | 0 | 0.000121 | 1.79991 | 0.000122 | 1.79992 |\n| OE_N | high-Z | high-Z | 0 | 1 | 0.000118 | 1.79993 | 0.000119 | 1.79994 |\n\n*" $text]
} -result 1

test report-9.5 {a holds row one field short or one long fails with the file and line} -body {
    list [report_garbled tt/holds.tsv [list "\t1.79994\n" "\n"]] \
        [report_garbled tt/holds.tsv [list "\t1.79992\n" "\t1.79992\t1.8\n"]]
} -result {{BUILD/tt/holds.tsv:3: 8 fields, the header has 9} {BUILD/tt/holds.tsv:2: 10 fields, the header has 9}}

test report-9.6 {a holds column without a heading is shown under its own name} -body {
    set text [report_garbled tt/holds.tsv [list "inhigh_b\n" "inhigh_b\tinmid_a\n" \
        "1.79992\n" "1.79992\t0.9\n" "1.79994\n" "1.79994\t0.8\n"]]
    list [string match "*| IN, pad high, run b (V) | inmid_a |\n|---|---|---|---|---|---|---|---|---|---|\n| HLD_H_N | pull-up | pull-down | 1 | 0 | 0.000121 | 1.79991 | 0.000122 | 1.79992 | 0.9 |\n| OE_N | high-Z | high-Z | 0 | 1 | 0.000118 | 1.79993 | 0.000119 | 1.79994 | 0.8 |\n*" $text]
} -result 1

test report-9.7 {a missing holds file fails with its path, an empty one as having no header} -body {
    set root [case_root tt/holds.tsv]
    catch {report_write $root} missing
    set root [case_root]
    copadscan::write_file [case_build $root tt holds.tsv] ""
    catch {report_write $root} empty
    list [string map [list [case_build $root]/ BUILD/] $missing] [string map [list [case_build $root]/ BUILD/] $empty]
} -result {{BUILD/tt/holds.tsv: no such file} {BUILD/tt/holds.tsv: no header line}}

test report-9.8 {a row of the wrong length in any other file of a report table fails with the file and line} -body {
    lmap {file from to} {
        netlist/cone.tsv "OE_N\tcore\tVCCHIB\tVCCHIB\n" "OE_N\tcore\tVCCHIB\n"
        netlist/substitutions.tsv "\t0.6\n" "\t0.6\t1\n"
        modes.tsv "\t-\t100\n" "\t100\n"
        tt/figures.tsv "flip_changes\t0\n" "flip_changes\t0\t1\n"
        deck_times.tsv "sensitise holds tt\t115.4\n" "sensitise holds tt\n"
        times.tsv "netlist\t-\t3.1\t" "netlist\t3.1\t"
    } {
        report_garbled $file [list $from $to]
    }
} -result {{BUILD/netlist/cone.tsv:5: 3 fields, the header has 4} {BUILD/netlist/substitutions.tsv:2: 6 fields, the header has 5} {BUILD/modes.tsv:4: 11 fields, the header has 12} {BUILD/tt/figures.tsv:5: 3 fields, expected a figure name and its value} {BUILD/deck_times.tsv:5: 1 fields, expected a deck label and its seconds} {BUILD/times.tsv:1: expected a step, its corners, seconds, end time, commit and tree state}}

cleanupTests
