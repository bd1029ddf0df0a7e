# Run report: build/PAD/report.md, with a short copy in reports/
namespace eval copadscan::report {}

proc copadscan::report::Git {args} {
    if {[catch {exec git -C $copadscan::root {*}$args 2>/dev/null} output]} {
        return unknown
    }
    return [string trim $output]
}

proc copadscan::report::Table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc copadscan::report::Tsv {path} {
    set rows {}
    foreach line [split [string trim [copadscan::read_file $path]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        lappend rows [split $line \t]
    }
    return $rows
}

# Last time logged for each step and corner
proc copadscan::report::Times {spec} {
    set path [copadscan::pad::build $spec times.tsv]
    set last [dict create]
    foreach row [Tsv $path] {
        lassign $row step corner seconds when
        dict set last [list $step $corner] [list $step $corner $seconds $when]
    }
    return [dict values $last]
}

proc copadscan::report::write {spec} {
    set cell [dict get $spec cell]
    set build [copadscan::pad::build $spec]
    set corners {}
    dict for {column entry} [dict get $spec columns] {
        if {[file exists [file join $build [dict get $entry process] figures.tsv]]} {
            lappend corners [list $column [dict get $entry process] [dict get $entry condition]]
        }
    }
    set commit [Git rev-parse --short=12 HEAD]
    if {[Git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set cores [copadscan::cores]

    set text "# $cell\n\n"
    append text "This report was written by `bin/copadscan report` from the files of the last run in build/$cell.\n\n"
    append text "## Run\n\n"
    append text [Table {Item Value} [list \
        [list Commit $commit] \
        [list Date [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]] \
        [list Corners [join [lmap corner $corners {lindex $corner 1}] {, }]] \
        [list Cores $cores] \
        [list ngspice [copadscan::spice::version]]]]
    append text "\n"
    append text [Table {Column Process {Liberty condition}} $corners]
    append text "\nResistors and capacitors are nominal in every column, as the kit's tt, ss and ff sections include only the nominal files.\n\n"

    append text "## Step times\n\n"
    append text "Each line is the last run of that step. A run that found every deck in the cache takes seconds.\n\n"
    append text [Table {Step Corners Seconds {Ended (UTC)}} [Times $spec]]
    set decks [file join $build deck_times.tsv]
    if {[file exists $decks]} {
        append text "\nngspice time of each deck, as measured when it ran:\n\n"
        append text [Table {Deck Seconds} [Tsv $decks]]
    }

    append text "\n## Netlist\n\n"
    set substitutions [lrange [Tsv [file join $build netlist substitutions.tsv]] 1 end]
    append text "The pad's hierarchy is read from [dict get $spec netlist] and flattened. "
    append text "These devices fit no model bin and are replaced by the pad spec:\n\n"
    append text [Table {Device From To W L} $substitutions]
    append text "\nThe pins [join [dict get $spec tie] {, }] are tied to VSSA through 1 GOhm, so that every node has a DC path.\n\n"
    append text "Control cone, with the domain of each pin's first stage and the Liberty's related_power_pin:\n\n"
    append text [Table {Pin Domain {First stage rail} related_power_pin} [lrange [Tsv [file join $build netlist cone.tsv]] 1 end]]

    foreach corner $corners {
        set process [lindex $corner 1]
        append text "\n## Corner $process\n\n"
        append text "Holds and enables, from the write, flip and change transients (pad state at the end of runs a and b):\n\n"
        append text [Table {Pin {Run a} {Run b} Hold Enable} [lrange [Tsv [file join $build $process holds.tsv]] 1 end]]
        append text "\n"
        set figures {}
        set notes {}
        foreach row [Tsv [file join $build $process figures.tsv]] {
            lassign $row name value
            if {[string match *_note $name]} {
                lappend notes "- $value"
            } else {
                lappend figures [list $name $value]
            }
        }
        append text [Table {Figure Value} $figures]
        if {[llength $notes]} {
            append text "\n[join $notes \n]\n"
        }
    }

    append text "\n## Drive modes\n\n"
    set modes [Tsv [file join $build modes.tsv]]
    append text [Table [lindex $modes 0] [lrange $modes 1 end]]
    append text "\nThe whole sensitisation table is build/$cell/sensitisation.tsv, with a copy in reports/.\n"

    copadscan::write_file [file join $build report.md] $text
    set reports [file join $copadscan::root reports]
    copadscan::write_file [file join $reports $cell.md] $text
    file copy -force [file join $build sensitisation.tsv] [file join $reports $cell.sensitisation.tsv]
    puts "report: [file join $build report.md]"
}
