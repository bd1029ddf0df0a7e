# The pending list: accuracy figures may never stand on it, and every mode
# left out of a run's I-V tables must stand on it by name
namespace eval copadscan::pending {
    variable figures {
        iv.error_pct iv.window_error_pct
        playback.delay_error_pct playback.slew_error_pct playback.kit_median_error_pct
    }
    variable rows {iv_error iv_window playback_delay playback_slew playback_kit_median}
}

# Rows of the list that hold an accuracy figure, by figure name or spec row
proc copadscan::pending::accuracy_rows {path} {
    variable figures
    variable rows
    set found {}
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set key [lindex [split $text] 0]
        set parts [split $key :]
        if {[llength $parts] < 2} {
            copadscan::fail pending "$path:$number: '$key' is not a KEY of the form NAME:CHECK"
        }
        set hit 0
        set lower [string tolower $text]
        foreach figure $figures {
            if {[string first [string tolower $figure] $lower] >= 0} {
                set hit 1
            }
        }
        # A key without an item, or with a pattern, covers every row it
        # matches. Names are matched in any case, as IV_Error names iv_error.
        if {[string match -nocase [lindex $parts 1] spec]} {
            if {[llength $parts] == 2} {
                set hit 1
            }
            foreach row $rows {
                if {[string match -nocase [lindex $parts 2] $row]} {
                    set hit 1
                }
            }
        }
        if {$hit} {
            lappend found "$path:$number: $text"
        }
    }
    return $found
}

# Modes and columns that a run left out of its I-V tables and the list does
# not name, as design:iv_left_out:MODE for a whole mode and
# design:iv_left_out:MODE.COLUMN for one column
proc copadscan::pending::unlisted_modes {path build} {
    set keys {}
    foreach line [split [copadscan::read_file $path] \n] {
        set text [string trim $line]
        if {$text ne "" && [string index $text 0] ne "#"} {
            lappend keys [lindex [split $text] 0]
        }
    }
    set missing {}
    foreach table [lsort [glob -nocomplain -directory $build */iv/modes.tsv]] {
        foreach row [copadscan::read_table $table] {
            set mode [dict get $row mode]
            foreach column [split [dict get $row left_out] ,] {
                set key [expr {$column eq "all" ? "design:iv_left_out:$mode" : "design:iv_left_out:$mode.$column"}]
                if {$column ne "-" && $key ni $keys} {
                    lappend missing "$table: $key is missing; $mode is [dict get $row status]"
                }
            }
        }
    }
    return $missing
}

proc copadscan::pending::check {path {build ""}} {
    if {$build eq ""} {
        set build [file join $copadscan::root build]
    }
    set found [accuracy_rows $path]
    if {[llength $found]} {
        copadscan::fail pending "an accuracy figure stands on the pending list:\n[join $found \n]"
    }
    set missing [unlisted_modes $path $build]
    if {[llength $missing]} {
        copadscan::fail pending "a mode left out of the I-V tables has no design:iv_left_out row on $path:\n[join $missing \n]"
    }
}
