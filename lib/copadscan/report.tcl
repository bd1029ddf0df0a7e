# Run report: build/PAD/report.md, with a short copy in build/PAD/short/.
# The flow writes only under build/. `bin/copadscan reports` copies the short
# copy into reports/, and only for a run made from a clean tree whose sources
# are those of HEAD, so that a committed report names the commit that made it.
namespace eval copadscan::report {
    variable gnuplot gnuplot

    # Upper edges of the off-grid error bins, in percent of the curve's peak
    variable bins {0.1 0.5 1 2 5}
    variable colours {typ 1 min 2 max 7}

    # Folders whose files a run's results depend on
    variable sources {lib decks pads bin}

    # Headings of the netlist and holds tables. A column of the file that is
    # not named here is shown under its own name.
    variable headings {
        cone {pin Pin domain Domain first_rail {First stage rail} related_power_pin related_power_pin}
        substitutions {name Device from From to To w W l L}
        differences {
            model Model property Property schematic {Schematic (um)} layout {Layout (um)}
            found Found reason Reason
        }
        layout_substitutions {
            merged {Merged line} finger Finger model From to To schematic {Schematic device}
        }
        holds {
            pin Pin a {Run a} b {Run b} hold Hold enable Enable
            inlow_a {IN, pad low, run a (V)} inhigh_a {IN, pad high, run a (V)}
            inlow_b {IN, pad low, run b (V)} inhigh_b {IN, pad high, run b (V)}
        }
    }
}

proc copadscan::report::Git {args} {
    if {[catch {exec git -C $copadscan::root {*}$args 2>/dev/null} output]} {
        return unknown
    }
    return [string trim $output]
}

# Exit status and output of a git command in the project root
proc copadscan::report::Git_status {args} {
    if {[catch {exec git -C $copadscan::root {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# File names of the short copy, the same in build/PAD/short/ and reports/
proc copadscan::report::short_files {spec} {
    set cell [dict get $spec cell]
    return [list $cell.md $cell.sensitisation.tsv $cell.deck_times.tsv]
}

# A row whose field count differs from the header's fails, since Markdown
# would shift its fields under the wrong headings.
proc copadscan::report::Table {header rows} {
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            copadscan::fail report "table '[lindex $header 0]': the row '[join $row { | }]' has [llength $row] fields, the header has [llength $header]"
        }
    }
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# Line numbers and fields of a tab-separated file, comment lines left out
proc copadscan::report::Lines {path} {
    set lines {}
    set number 0
    foreach line [split [string trimright [copadscan::read_file $path] \n] \n] {
        incr number
        if {[string index $line 0] ne "#"} {
            lappend lines $number [split $line \t]
        }
    }
    return $lines
}

# Header and rows of a tab-separated file with a header line. Each row must
# have a field for every column, and the header comes back with the headings
# of the table named.
proc copadscan::report::Tsv_table {path {table ""}} {
    variable headings
    set lines [Lines $path]
    set header [lindex $lines 1]
    if {[llength $header] == 0} {
        copadscan::fail report "$path: no header line"
    }
    set rows {}
    foreach {number fields} [lrange $lines 2 end] {
        if {[llength $fields] != [llength $header]} {
            copadscan::fail report "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        lappend rows $fields
    }
    set names {}
    if {$table ne ""} {
        set names [dict get $headings $table]
    }
    set header [lmap name $header {
        expr {[dict exists $names $name] ? [dict get $names $name] : $name}
    }]
    return [list $header $rows]
}

# Rows of a tab-separated file without a header, each of count fields
proc copadscan::report::Fields {path count what} {
    set rows {}
    foreach {number fields} [Lines $path] {
        if {[llength $fields] != $count} {
            copadscan::fail report "$path:$number: [llength $fields] fields, expected $what"
        }
        lappend rows $fields
    }
    return $rows
}

# Last time logged for each step and corner
proc copadscan::report::Times {spec} {
    set path [copadscan::pad::build $spec times.tsv]
    set last [dict create]
    foreach {number row} [Lines $path] {
        if {[llength $row] ni {4 6}} {
            copadscan::fail report "$path:$number: expected a step, its corners, seconds, end time, commit and tree state"
        }
        lassign $row step corner seconds when commit tree
        if {$commit eq ""} {
            set commit unknown
            set tree unknown
        }
        dict set last [list $step $corner] [list $step $corner $seconds $when $commit $tree]
    }
    return [dict values $last]
}

# Commit of HEAD and the state of the tree: clean, uncommitted changes or
# unknown
proc copadscan::report::source_state {} {
    set commit [Git rev-parse HEAD]
    set tree unknown
    if {$commit ne "unknown"} {
        set status [Git status --porcelain --untracked-files=no]
        if {$status eq ""} {
            set tree clean
        } elseif {$status ne "unknown"} {
            set tree "uncommitted changes"
        }
    }
    return [list $commit $tree]
}

# The commit of a run: the one that every step and the report ran from, and
# clean only if each of them was
proc copadscan::report::Run_source {steps} {
    lassign [source_state] commit tree
    foreach row $steps {
        lassign $row - - - - step_commit step_tree
        if {$step_commit ne $commit} {
            return [list $commit "steps ran from other commits"]
        }
        if {$step_tree ne "clean"} {
            set tree $step_tree
        }
    }
    return [list $commit $tree]
}

proc copadscan::report::write {spec} {
    set cell [dict get $spec cell]
    set build [copadscan::pad::build $spec]

    # The plots are drawn again below, so an older report or short copy
    # would name plots that are gone if this run fails.
    file delete [file join $build report.md]
    file delete -force [file join $build short]
    copadscan::steps::check_sources $spec
    copadscan::steps::require_tables $spec
    set corners {}
    dict for {column entry} [dict get $spec columns] {
        if {[file exists [file join $build [dict get $entry process] figures.tsv]]} {
            lappend corners [list $column [dict get $entry process] [dict get $entry condition]]
        }
    }

    # Commit and state of the tree
    set steps [Times $spec]
    lassign [Run_source $steps] commit tree
    set cores [copadscan::cores]

    set text "# $cell\n\n"
    append text "This report was written by `bin/copadscan report` from the files of the last run in build/$cell. "
    append text "The short copy, which `bin/copadscan reports` copies to reports/, leaves out the time of each deck and the detail of each I-V table, which build/$cell/report.md holds.\n\n"
    append text "## Run\n\n"
    append text [Table {Item Value} [list \
        [list Commit $commit] \
        [list "Working tree" $tree] \
        [list Date [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]] \
        [list Corners [join [lmap corner $corners {lindex $corner 1}] {, }]] \
        [list Cores $cores] \
        [list ngspice [string trim [copadscan::read_file [file join $build ngspice.txt]]]]]]
    append text "\n"
    append text [Table {Column Process {Liberty condition}} $corners]
    append text "\nResistors and capacitors are nominal in every column, as the kit's tt, ss and ff sections include only the nominal files.\n\n"

    append text "## Step times\n\n"
    append text "Each line is the last run of that step. A run that found every deck in the cache takes seconds.\n\n"
    append text [Table {Step Corners Seconds {Ended (UTC)}} [lmap row $steps {lrange $row 0 3}]]

    # The short copy leaves out the time of each deck and the I-V detail.
    set short $text
    set decks [file join $build deck_times.tsv]
    if {[file exists $decks]} {
        append text "\nngspice time of each deck, as measured when it ran:\n\n"
        append text [Table {Deck Seconds} [Fields $decks 2 "a deck label and its seconds"]]
    }
    set middle ""

    append middle "\n## Netlist\n\n"
    append middle "The pad's hierarchy is read from [dict get $spec netlist] and flattened. "
    append middle "These devices fit no model bin and are replaced by the pad spec:\n\n"
    append middle [Table {*}[Tsv_table [file join $build netlist substitutions.tsv] substitutions]]
    if {[dict exists $spec layout]} {
        append middle [Extraction_section $spec $build]
    }
    append middle "\nThe pins [join [dict get $spec tie] {, }] are tied to VSSA through 1 GOhm, so that every node has a DC path.\n\n"
    append middle "Control cone, with the domain of each pin's first stage and the Liberty's related_power_pin:\n\n"
    append middle [Table {*}[Tsv_table [file join $build netlist cone.tsv] cone]]

    foreach corner $corners {
        set process [lindex $corner 1]
        append middle "\n## Corner $process\n\n"
        append middle "Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b, and IN with the pad driven low and high):\n\n"
        append middle [Table {*}[Tsv_table [file join $build $process holds.tsv] holds]]
        append middle "\n"
        set figures {}
        set notes {}
        foreach row [Fields [file join $build $process figures.tsv] 2 "a figure name and its value"] {
            lassign $row name value
            if {[string match *_note $name]} {
                lappend notes "- $value"
            } else {
                lappend figures [list $name $value]
            }
        }
        append middle [Table {Figure Value} $figures]
        if {[llength $notes]} {
            append middle "\n[join $notes \n]\n"
        }
    }

    append middle "\n## Drive modes\n\n"
    append middle [Table {*}[Tsv_table [file join $build modes.tsv]]]
    append middle "\nThe whole sensitisation table is build/$cell/sensitisation.tsv, which `bin/copadscan reports` copies to reports/.\n"

    set vddios [dict create]
    dict for {column entry} [dict get $spec columns] {
        dict set vddios $column [dict get [copadscan::corners::column $cell $column $entry] vddio]
    }
    set iv [iv_section $spec $vddios]
    set vt [vt_section $spec]
    append text $middle [dict get $iv full] $vt
    append short $middle [dict get $iv short] $vt

    copadscan::write_file [file join $build report.md] $text
    lassign [lmap name [short_files $spec] {file join $build short $name}] report sensitisation deck_times
    copadscan::write_file $report $short
    file copy -force [file join $build sensitisation.tsv] $sensitisation
    copadscan::write_file $deck_times \
        "# Generated by `bin/copadscan report` from build/$cell/deck_times.tsv. The pool starts the decks that took longest first.\n[copadscan::read_file $decks]"
    puts "report: [file join $build report.md]"
}

# Commit and working tree of the Run table of a report
# The layout extraction that the decks simulate, its comparison with the
# schematic and the substitutions in it
proc copadscan::report::Extraction_section {spec build} {
    set figures [dict create]
    foreach row [Fields [file join $build netlist extraction.tsv] 2 "an item and its value"] {
        dict set figures {*}$row
    }
    foreach name {magic cached devices capacitors floating_capacitors zero_capacitors compared_devices compared_nets feedback_errors no_such_node merged_groups} {
        if {![dict exists $figures $name]} {
            copadscan::fail report "[file join $build netlist extraction.tsv]: no item $name"
        }
    }
    set text "\n### Layout extraction\n\n"
    append text "The netlist step extracts [dict get $spec layout] with magic [dict get $figures magic], with coupling capacitance and no resistance, and writes it merged to build/[dict get $spec cell]/netlist/extracted.sp. "
    if {[copadscan::pad::simulates $spec] eq "layout"} {
        append text "The decks simulate that netlist. "
    } else {
        append text "The decks simulate the kit's netlist, as the pad spec's simulate says. "
    }
    append text "It holds [dict get $figures devices] devices and [dict get $figures capacitors] capacitors. "
    append text "[dict get $figures floating_capacitors] capacitors on nodes that touch no device or port and [dict get $figures zero_capacitors] of value 0 were dropped. "
    append text "magic reported [dict get $figures feedback_errors] feedback errors and ext2spice [dict get $figures no_such_node] 'no such node' warnings. "
    append text "Each of the [dict get $figures merged_groups] groups of parallel fingers keeps its total W times M in the merged netlist.\n\n"
    append text "netgen matched the unmerged extraction to the schematic with [dict get $figures compared_devices] devices and [dict get $figures compared_nets] nets on each side, and found these differences, each declared in the pad spec:\n\n"
    append text [Table {*}[Tsv_table [file join $build netlist differences.tsv] differences]]
    append text "\nSubstituted lines of the merged extraction, with the finger each stands for and the schematic device that netgen matched to it:\n\n"
    append text [Table {*}[Tsv_table [file join $build netlist layout_substitutions.tsv] layout_substitutions]]
    return $text
}

proc copadscan::report::Run_commit {path} {
    set found [dict create]
    set section ""
    foreach line [split [copadscan::read_file $path] \n] {
        if {[string match "## *" $line]} {
            set section [string range $line 3 end]
            continue
        }
        if {$section eq "Run" && [regexp {^\| (Commit|Working tree) \| (.*) \|$} $line -> item value]} {
            if {[dict exists $found $item]} {
                copadscan::fail report "$path: the Run table gives the $item twice"
            }
            dict set found $item $value
        }
    }
    foreach item {Commit {Working tree}} {
        if {![dict exists $found $item]} {
            copadscan::fail report "$path: the Run table has no $item"
        }
    }
    return [list [dict get $found Commit] [dict get $found "Working tree"]]
}

# Short copy of the last run into reports/, for a commit
proc copadscan::report::publish {spec} {
    variable sources
    set short [copadscan::pad::build $spec short]
    foreach name [short_files $spec] {
        if {![file isfile [file join $short $name]]} {
            copadscan::fail report "[file join $short $name]: no such file, so the report of the last run is not complete"
        }
    }

    # Commit of the run
    set path [file join $short [lindex [short_files $spec] 0]]
    lassign [Run_commit $path] commit tree
    if {![regexp {^[0-9a-f]{40}$} $commit]} {
        copadscan::fail report "$path: made from the unknown commit '$commit'"
    }
    switch -- $tree {
        clean {}
        "uncommitted changes" {
            copadscan::fail report "$path: made from commit $commit with uncommitted changes; commit them and run the flow again"
        }
        default {
            copadscan::fail report "$path: made from commit $commit in a working tree of state '$tree'"
        }
    }
    lassign [Git_status cat-file -e $commit^{commit}] code output
    if {$code != 0} {
        copadscan::fail report "$path: made from commit $commit, which the repository does not have"
    }
    lassign [Git_status diff --quiet $commit HEAD -- {*}$sources] code output
    if {$code == 1} {
        set folders "[join [lrange $sources 0 end-1] {, }] or [lindex $sources end]"
        copadscan::fail report "$path: made from commit $commit, whose files in $folders differ from those of HEAD"
    } elseif {$code != 0} {
        copadscan::fail report "$path: cannot compare commit $commit with HEAD: $output"
    }

    set reports [file join $copadscan::root reports]
    file mkdir $reports
    foreach name [short_files $spec] {
        file copy -force [file join $short $name] [file join $reports $name]
    }
    puts "reports: the report of commit $commit copied to $reports"
}

# I-V section

proc copadscan::report::Rows {path names} {
    set rows [copadscan::read_table $path]
    if {[llength $rows] == 0} {
        copadscan::fail report "$path: no rows"
    }
    foreach name $names {
        if {![dict exists [lindex $rows 0] $name]} {
            copadscan::fail report "$path: no column $name"
        }
    }
    return $rows
}

# Check the numeric fields of every row, naming the file and row on a failure
proc copadscan::report::Numbers {path rows names {blank ""}} {
    set index 0
    foreach row $rows {
        incr index
        foreach name $names {
            set value [dict get $row $name]
            if {$blank ne "" && $value eq $blank} {
                continue
            }
            copadscan::iv::Number $value "$path: $name of row $index"
        }
    }
    return $rows
}

# Points in each error bin. A value on an edge counts in the bin below the edge.
proc copadscan::report::histogram {values} {
    variable bins
    set counts [lrepeat [expr {[llength $bins] + 1}] 0]
    foreach value $values {
        set index [llength $bins]
        for {set i 0} {$i < [llength $bins]} {incr i} {
            if {$value <= [lindex $bins $i]} {
                set index $i
                break
            }
        }
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

proc copadscan::report::Bin_labels {} {
    variable bins
    set labels [list "up to [lindex $bins 0]"]
    foreach low [lrange $bins 0 end-1] high [lrange $bins 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "over [lindex $bins end]"
    return $labels
}

proc copadscan::report::Bar {count} {
    return [string trimright "$count [string repeat # $count]"]
}

# Off-grid point with the largest error_pct, the first of equal ones
proc copadscan::report::worst {rows} {
    if {[llength $rows] == 0} {
        copadscan::fail report "no off-grid points to pick the worst from"
    }
    set found [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row error_pct] > [dict get $found error_pct]} {
            set found $row
        }
    }
    return $found
}

# Corners, wall seconds and end time of the last run of a step in times.tsv
proc copadscan::report::Last_step_time {path step} {
    set last {}
    set number 0
    foreach line [split [string trimright [copadscan::read_file $path] \n] \n] {
        incr number
        set fields [split $line \t]
        if {[lindex $fields 0] eq $step} {
            if {[llength $fields] ni {4 6}} {
                copadscan::fail report "$path:$number: expected a step, its corners, seconds, end time, commit and tree state"
            }
            copadscan::iv::Number [lindex $fields 2] "$path:$number"
            set last $fields
        }
    }
    if {$last eq ""} {
        copadscan::fail report "$path: no time of the $step step"
    }
    return [lrange $last 1 3]
}

# ngspice seconds of each deck label
proc copadscan::report::Deck_seconds {path} {
    set seconds [dict create]
    set number 0
    foreach line [split [string trimright [copadscan::read_file $path] \n] \n] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 2} {
            copadscan::fail report "$path:$number: expected a deck label and its seconds"
        }
        dict set seconds [lindex $fields 0] [copadscan::iv::Number [lindex $fields 1] "$path:$number"]
    }
    return $seconds
}

# PNG of one table through a data file and a gnuplot script beside it. Each
# series is a dict of title, style and points (voltage and current pairs).
proc copadscan::report::plot {folder name title series {labels {{Table voltage (V)} {Current into the pad (A)}}}} {
    variable gnuplot
    set base [file join $folder $name]
    set data ""
    set lines {}
    set index 0
    foreach entry $series {
        append data "# [dict get $entry title]\n"
        foreach {v i} [dict get $entry points] {
            append data "$v\t$i\n"
        }
        append data \n\n
        lappend lines [format {'%s' index %d %s title '%s'} \
            $base.dat $index [dict get $entry style] [dict get $entry title]]
        incr index
    }
    copadscan::write_file $base.dat $data

    set script "set terminal pngcairo size 960,640 noenhanced\n"
    append script "set output '$base.png'\n"
    append script "set title '$title'\n"
    append script "set xlabel '[lindex $labels 0]'\n"
    append script "set ylabel '[lindex $labels 1]'\n"
    append script "set grid\nset key below\nset offsets graph 0.02, graph 0.02, graph 0.05, graph 0.05\n"
    append script "plot [join $lines ", \\\n    "]\n"
    copadscan::write_file $base.gp $script

    file delete $base.png
    if {[catch {exec $gnuplot $base.gp 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output "" output
        copadscan::fail report "cannot plot with '$gnuplot $base.gp': $output"
    }
    if {![file exists $base.png] || [file size $base.png] == 0} {
        copadscan::fail report "'$gnuplot $base.gp' wrote no $base.png"
    }
    return $base.png
}

# Plots of the written tables of one mode, each column against its raw curve
proc copadscan::report::Mode_plots {spec mode tables vddios ranges} {
    variable colours
    set build [copadscan::pad::build $spec]
    lassign [dict get $ranges sweep] first last
    set curves [dict create]

    set paths {}
    foreach table $tables {
        set written [copadscan::iv::read_table [file join $build iv $mode $table.tsv]]
        set lines {}
        set dots {}
        dict for {column values} [dict get $written columns] {
            if {"NA" in $values} {
                continue
            }
            if {![dict exists $spec columns $column]} {
                copadscan::fail report "[file join $build iv $mode $table.tsv]: column $column is not in the pad spec"
            }
            if {![dict exists $curves $column]} {
                set process [dict get $spec columns $column process]
                set sweeps [copadscan::iv::read_sweep_table [file join $build $process iv $mode.sweeps.tsv] $first $last]
                dict set curves $column [copadscan::iv::column_tables $sweeps $first [dict get $vddios $column] $ranges]
            }
            set label "$column ([dict get $spec columns $column process])"
            set colour [expr {[dict exists $colours $column] ? [dict get $colours $column] : 8}]
            set k [lindex [dict get $ranges $table] 0]
            set points {}
            foreach value [dict get $curves $column $table] {
                lappend points [copadscan::iv::volts $k] [format %.6e $value]
                incr k
            }
            lappend lines [dict create title "$label 10 mV sweep" style "with lines lc $colour" points $points]
            set points {}
            foreach v [dict get $written voltages] value $values {
                lappend points [format %.4f $v] [format %.6e $value]
            }
            lappend dots [dict create title "$label table rows" style "with points pt 7 ps 0.8 lc $colour" points $points]
        }
        if {[llength $lines] == 0} {
            copadscan::fail report "[file join $build iv $mode $table.tsv]: no column has values"
        }
        set series [concat $lines $dots]
        lappend paths $table [plot [file join $build plots] $mode.$table \
            "[dict get $spec cell] $mode [dict get $copadscan::iv::tables $table keyword]" $series]
    }
    return $paths
}

proc copadscan::report::iv_section {spec vddios} {
    set cell [dict get $spec cell]
    set build [copadscan::pad::build $spec]
    set ranges [copadscan::iv::ranges [dict values $vddios]]
    set path [file join $build iv modes.tsv]
    set modes [Rows $path {mode model_type status}]
    foreach row $modes {
        set status [dict get $row status]
        if {$status ne "written" && ![string match "left out: ?*" $status] && ![string match "written without ?*: ?*" $status]} {
            copadscan::fail report "$path: mode [dict get $row mode] has the status '[dict get $row status]'"
        }
    }
    file delete -force [file join $build plots]

    set text "\n## I-V tables\n\n"
    append text "The I-V step sweeps the pad at 10 mV in each drive mode and writes the tables of the modes that pass to build/$cell/iv/MODE/. "
    append text "A column whose monotone fit or off-grid error passes a limit is written as NA, and a mode whose typ column does so is left out.\n\n"
    append text [Table {Mode {Model type} Status} [lmap row $modes {
        list [dict get $row mode] [dict get $row model_type] [lindex [split [dict get $row status] :] 0]
    }]]
    append text "\nThe reason a mode is left out is given under the mode below. Raw steps are steps against the expected sign larger than 1 pA in the clamp-subtracted 10 mV curve, "
    append text "with the largest step and the table voltages where the first begins and the last ends. "
    append text "The fit change is the largest move of a point by the monotone fit, which the clamp tables do not have. "
    append text "The off-grid error compares the written table with fresh transistor points off the 10 mV grid, in percent of the curve's peak. "
    append text "In the histograms each # is one point, and a point on a bin's upper edge counts in that bin.\n"

    set used {}
    set figure_rows {}
    foreach entry $modes {
        set mode [dict get $entry mode]
        set folder [file join $build iv $mode]
        append text "\n### Mode $mode\n\n"
        if {[dict get $entry status] eq "written"} {
            append text "The tables of this mode are written.\n\n"
        } else {
            append text "This mode is [dict get $entry status].\n\n"
        }

        # Fit and violations
        set path [file join $folder summary.tsv]
        set summary [Rows $path {table column rows raw_steps raw_largest_a raw_from_v raw_to_v fit_change_a fit_change_pct fit_window_pct peak_a}]
        Numbers $path $summary {rows raw_steps raw_largest_a fit_change_a fit_change_pct fit_window_pct peak_a}
        Numbers $path $summary {raw_from_v raw_to_v} -
        set tables {}
        foreach row $summary {
            if {[dict get $row table] ni [dict keys $copadscan::iv::tables]} {
                copadscan::fail report "$path: unknown table [dict get $row table]"
            }
            if {[dict get $row table] ni $tables} {
                lappend tables [dict get $row table]
            }
        }
        append text [Table {Table Column Rows {Raw steps} {Largest step (A)} {From (V)} {To (V)} {Fit change (A)} {Fit change (% of peak)} {Fit change 0 to VDDIO (% of weakest drive)} {Peak (A)}} \
            [lmap row $summary {
                foreach name {raw_from_v raw_to_v} {
                    if {[dict get $row $name] ne "-"} {
                        dict set row $name [format %.2f [dict get $row $name]]
                    }
                }
                lmap name {table column rows raw_steps raw_largest_a raw_from_v raw_to_v fit_change_a fit_change_pct fit_window_pct peak_a} {
                    dict get $row $name
                }
            }]]

        # Off-grid error
        set path [file join $folder figures.tsv]
        set figures [Numbers $path [Rows $path {column corner error_pct window_error_pct}] {error_pct window_error_pct}]
        set worst_rows {}
        foreach figure $figures {
            set corner [dict get $figure corner]
            if {$corner ni $used} {
                lappend used $corner
            }
            lappend figure_rows [list $mode $corner [dict get $figure column] [dict get $figure error_pct] [dict get $figure window_error_pct]]
            append text "\nAt $corner ([dict get $figure column]) the worst off-grid error is [dict get $figure error_pct]% of the curve's peak "
            append text "over the whole range and [dict get $figure window_error_pct]% of the weakest drive between 0 and VDDIO.\n\n"
            set path [file join $folder offgrid.$corner.tsv]
            set points [Numbers $path [Rows $path {table voltage model_a truth_a error_pct window_error_pct}] \
                {voltage model_a truth_a error_pct}]
            set errors [dict create]
            set by_table [dict create]
            foreach point $points {
                dict lappend errors [dict get $point table] [dict get $point error_pct]
                dict lappend by_table [dict get $point table] $point
            }
            set columns [lmap table [dict keys $errors] {histogram [dict get $errors $table]}]
            set rows {}
            set index 0
            foreach label [Bin_labels] {
                lappend rows [list $label {*}[lmap counts $columns {Bar [lindex $counts $index]}]]
                incr index
            }
            append text [Table [list "Error at $corner (% of peak)" {*}[dict keys $errors]] $rows]
            foreach table [dict keys $errors] {
                set point [worst [dict get $by_table $table]]
                lappend worst_rows [list $table $corner [dict get $point voltage] \
                    [format %.4g [dict get $point model_a]] [format %.4g [dict get $point truth_a]] [dict get $point error_pct]]
            }
        }
        append text "\nWorst off-grid point of each table:\n\n"
        append text [Table {Table Corner {Voltage (V)} {Written (A)} {Transistor (A)} {Error (% of peak)}} $worst_rows]

        # Plots
        if {[string match written* [dict get $entry status]]} {
            set plots [Mode_plots $spec $mode $tables $vddios $ranges]
            append text "\nPlots of each table's rows against the raw 10 mV curves:\n\n"
            append text [Table {Table Plot} [lmap {table path} $plots {
                list $table [string range $path [string length $copadscan::root/] end]
            }]]
        }
    }

    # Short copy: statuses and figures
    set short "\n## I-V tables\n\n"
    append short "The I-V step writes the tables of the modes that pass to build/$cell/iv/MODE/. "
    append short "A column whose monotone fit or off-grid error passes a limit is written as NA, and a mode whose typ column does so is left out. "
    append short "build/$cell/report.md gives each table's fit, histograms of its off-grid errors and its plots.\n\n"
    append short [Table {Mode {Model type} Status} [lmap row $modes {
        list [dict get $row mode] [dict get $row model_type] [lindex [split [dict get $row status] :] 0]
    }]]
    set reasons {}
    foreach row $modes {
        if {[dict get $row status] ne "written"} {
            lappend reasons "- [dict get $row mode] is [dict get $row status]"
        }
    }
    if {[llength $reasons]} {
        append short "\n[join $reasons \n]\n"
    }
    append short "\nOff-grid errors of each mode's fitted tables, whether written or left out, in percent of the curve's peak over the whole range and of the weakest drive between 0 and VDDIO:\n\n"
    append short [Table {Mode Corner Column error_pct window_error_pct} $figure_rows]

    # Step time
    set timing "\n### I-V step time\n\n"
    set path [file join $build deck_times.tsv]
    set seconds [Deck_seconds $path]
    set rows {}
    dict for {column entry} [dict get $spec columns] {
        set corner [dict get $entry process]
        if {$corner ni $used} {
            continue
        }
        set decks 0
        set sum 0.0
        foreach row $modes {
            set mode [dict get $row mode]
            if {![file exists [file join $build iv $mode offgrid.$corner.tsv]]} {
                continue
            }
            foreach kind {sweeps checks} {
                set label "iv $kind $mode $corner"
                if {![dict exists $seconds $label]} {
                    copadscan::fail report "$path: no time for the deck '$label'"
                }
                incr decks
                set sum [expr {$sum + [dict get $seconds $label]}]
            }
        }
        lappend rows [list $corner $decks [format %.1f $sum]]
    }
    append timing "The ngspice seconds of each corner's I-V decks, as measured when they ran:\n\n"
    append timing [Table {Corner Decks {ngspice seconds}} $rows]
    lassign [Last_step_time [file join $build times.tsv] iv] corners wall ended
    append timing "\nThe last I-V step ran at [join [split $corners ,] {, }] and took $wall s of wall time, ending at $ended. "
    append timing "A step that finds every deck in the cache takes seconds.\n"
    append text $timing
    append short $timing
    return [dict create full $text short $short]
}

# V-t section

proc copadscan::report::vt_section {spec} {
    variable colours
    set cell [dict get $spec cell]
    set build [copadscan::pad::build $spec]
    set path [file join $build vt modes.tsv]
    set modes [Rows $path {mode model_type na left_out status}]
    foreach row $modes {
        set status [dict get $row status]
        if {$status ne "written" && ![string match "left out: ?*" $status] && ![string match "written without ?*: ?*" $status]} {
            copadscan::fail report "$path: mode [dict get $row mode] has the status '$status'"
        }
    }

    set text "\n## V-t tables\n\n"
    append text "The V-t step runs each edge of each mode with written I-V tables at three loads, the 50 pF fixture, a second fixture pulling toward the other rail and the \[Ramp\] load, "
    append text "and writes the reduced waveform tables to build/$cell/vt/MODE/. "
    append text "A transient runs at a 10 ps step from the ramp until the pad is 80% of the way to its final .op value and 8 tau of its load after that, for at most 2000 steps, then under truncation-error control until the edge has settled. "
    append text "A session that ngspice could not finish makes its column miss with ngspice's message. "
    append text "The first window is 256 ns and doubles at most twice. "
    append text "A column that does not settle, or whose first or last row lies further from the DC solution of the same column's I-V tables at the table's fixture than the specification's vt_endpoint limit, is written as NA, and a mode whose typ column does so is left out.\n\n"
    append text [Table {Mode {Model type} {NA columns} Status} [lmap row $modes {
        list [dict get $row mode] [dict get $row model_type] [dict get $row na] [lindex [split [dict get $row status] :] 0]
    }]]
    set reasons {}
    foreach row $modes {
        if {[dict get $row status] ne "written"} {
            lappend reasons "- [dict get $row mode] is [dict get $row status]"
        }
    }
    if {[llength $reasons]} {
        append text "\n[join $reasons \n]\n"
    }
    append text "\nIn the tables below, the settle distance is that of the last sample from the final .op value, and the movement is that of the last tenth of the window. "
    append text "The end-point errors are those of the written table's first and last rows against the I-V tables' DC solution, and the table solution against .op columns give the I-V tables' own error as a voltage at both ends. "
    append text "A table of 250 ns or more lets an IBIS 4.2 simulator take one edge per table length, so patterns above 2 MHz at 256 ns, and above 0.5 MHz at 1024 ns, are over-clocked for it.\n"

    set fields {column edge load rail ohms window_ns doublings distance_mv moved_mv first_error_mv last_error_mv
        op_start_v table_start_v op_final_v table_final_v rows points seconds}
    foreach entry $modes {
        set mode [dict get $entry mode]
        set folder [file join $build vt $mode]
        append text "\n### Mode $mode\n\n"
        set path [file join $folder summary.tsv]
        set summary [Rows $path $fields]
        Numbers $path $summary {window_ns doublings distance_mv moved_mv op_start_v table_start_v op_final_v table_final_v points seconds}
        Numbers $path $summary {first_error_mv last_error_mv rows} -
        append text [Table {Column Edge Load Rail R {Window (ns)} Doublings {Settle (mV)} {Moved (mV)} {First row (mV)} {Last row (mV)} {Start, table - .op (mV)} {End, table - .op (mV)} Rows Points {ngspice (s)}} \
            [lmap row $summary {
                list [dict get $row column] [dict get $row edge] [dict get $row load] [dict get $row rail] [dict get $row ohms] \
                    [dict get $row window_ns] [dict get $row doublings] [dict get $row distance_mv] [dict get $row moved_mv] \
                    [dict get $row first_error_mv] [dict get $row last_error_mv] \
                    [format %.3f [expr {1000 * ([dict get $row table_start_v] - [dict get $row op_start_v])}]] \
                    [format %.3f [expr {1000 * ([dict get $row table_final_v] - [dict get $row op_final_v])}]] \
                    [dict get $row rows] [dict get $row points] [dict get $row seconds]
            }]]
        if {[dict get $entry left_out] eq "all"} {
            continue
        }

        set path [file join $folder ramp.tsv]
        set ramps [Numbers $path [Rows $path {column edge dv_v dt_s r_load_ohm}] {dv_v dt_s r_load_ohm}]
        append text "\n\[Ramp\] from the \[Ramp\] load's waveform, 20% to 80% of the swing from its first row to its settled end:\n\n"
        append text [Table {Column Edge {dV (V)} {dt (s)} {dV/dt (V/ns)} {R_load (Ohm)}} [lmap row $ramps {
            list [dict get $row column] [dict get $row edge] [dict get $row dv_v] [dict get $row dt_s] \
                [format %.4g [expr {1e-9 * [dict get $row dv_v] / [dict get $row dt_s]}]] [dict get $row r_load_ohm]
        }]]
        set path [file join $folder c_comp.tsv]
        set comps [Numbers $path [Rows $path {column c_comp_f}] {c_comp_f}]
        append text "\nC_comp with the driver off and the pad at VDDIO/2, from an AC analysis at 10 MHz: "
        append text "[join [lmap row $comps {format "%s %.4g pF" [dict get $row column] [expr {1e12 * [dict get $row c_comp_f]}]}] {, }].\n"

        set plots {}
        foreach table [lsort [glob -nocomplain -directory $folder {rising.*.tsv} {falling.*.tsv}]] {
            set name [file rootname [file tail $table]]
            lassign [split $name .] edge load
            set written [copadscan::vt::read_waveform_table $table]
            set lines {}
            set dots {}
            dict for {column values} [dict get $written columns] {
                if {"NA" in $values} {
                    continue
                }
                set corner [dict get $spec columns $column process]
                set raw [copadscan::vt::read_raw [file join $build $corner vt $mode.$edge.$load.tsv]]
                set colour [expr {[dict exists $colours $column] ? [dict get $colours $column] : 8}]
                set points {}
                foreach t [dict get $raw times] v [dict get $raw values] {
                    lappend points [format %.6g [expr {1e9 * $t}]] [format %.6f $v]
                }
                lappend lines [dict create title "$column ($corner) transient" style "with lines lc $colour" points $points]
                set points {}
                foreach t [dict get $written times] v $values {
                    lappend points [format %.6g [expr {1e9 * $t}]] [format %.6f $v]
                }
                lappend dots [dict create title "$column ($corner) table rows" style "with points pt 7 ps 0.6 lc $colour" points $points]
            }
            set png [plot [file join $build plots] vt.$mode.$name "$cell $mode $edge waveform, $load load" \
                [concat $lines $dots] {{Time from the 50% point of OUT (ns)} {Pad voltage (V)}}]
            lappend plots [list "$edge $load" [string range $png [string length $copadscan::root/] end] \
                [format %.0f [expr {1e9 * [lindex [dict get $written times] end]}]]]
        }
        append text "\nPlots of each table's rows against its transients, with the table's length:\n\n"
        append text [Table {Table Plot {Length (ns)}} $plots]
    }

    # Step time
    lassign [Last_step_time [file join $build times.tsv] vt] corners wall ended
    append text "\n### V-t step time\n\n"
    append text "The last V-t step ran at [join [split $corners ,] {, }] and took $wall s of wall time, ending at $ended. "
    append text "Each transient's ngspice seconds are in the tables above, with its .op runs.\n"
    return $text
}
