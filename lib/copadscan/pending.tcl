# The pending list: accuracy figures may never stand on it, and every mode
# left out of a run's I-V or V-t tables must stand on it by name
namespace eval copadscan::pending {
    variable figures {
        iv.error_pct iv.window_error_pct
        playback.delay_error_pct playback.slew_error_pct playback.kit_median_error_pct
    }
    variable rows {iv_error iv_window playback_delay playback_slew playback_kit_median}

    # Whitespace to Python's str.split, with which signoff splits a row. Tcl's
    # own set misses U+001C to U+001F and adds U+180E, U+200B, U+2060 and
    # U+FEFF, so the set is spelled out here.
    variable blank "\t\n\u000b\f\r\u001c\u001d\u001e\u001f \u0085\u00a0\u1680\u2000\u2001\u2002\u2003\u2004\u2005\u2006\u2007\u2008\u2009\u200a\u2028\u2029\u202f\u205f\u3000"
}

# Rows of the list as line number, key and trimmed text, split as signoff
# splits them. The key ends at the first whitespace character of any kind.
proc copadscan::pending::entries {path} {
    variable blank
    set entries {}
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        set text [string trim $line $blank]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set key [lindex [split $text $blank] 0]

        # A character that Tcl calls space but signoff keeps in the key would
        # make the two read different keys, so the row is refused.
        if {[regexp {[[:space:]]} $key space]} {
            copadscan::fail pending [format "%s:%d: the key '%s' holds U+%04X, which signoff does not read as a space" $path $number $key [scan $space %c]]
        }
        lappend entries $number $key $text
    }
    return $entries
}

# Rows of the list that hold an accuracy figure, by figure name or spec row
proc copadscan::pending::accuracy_rows {path} {
    variable figures
    variable rows
    set found {}
    foreach {number key text} [entries $path] {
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
            if {[llength $parts] == 2 || [lindex $parts 2] eq ""} {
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

# Modes and columns that a run left out of its I-V or V-t tables and the
# list does not name, as design:iv_left_out:MODE for a whole mode and
# design:iv_left_out:MODE.COLUMN for one column, and the same under
# design:vt_left_out. The V-t step's left_out holds only the columns it
# left out itself, not those the I-V step had made NA.
proc copadscan::pending::unlisted_modes {path build} {
    set keys {}
    foreach {number key text} [entries $path] {
        lappend keys $key
    }
    set missing {}
    foreach step {iv vt} {
        foreach table [lsort [glob -nocomplain -directory $build */$step/modes.tsv]] {
            foreach row [copadscan::read_table $table] {
                set mode [dict get $row mode]
                foreach column [split [dict get $row left_out] ,] {
                    set key [expr {$column eq "all" ? "design:${step}_left_out:$mode" : "design:${step}_left_out:$mode.$column"}]
                    if {$column ne "-" && $key ni $keys} {
                        lappend missing "$table: $key is missing; $mode is [dict get $row status]"
                    }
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
        copadscan::fail pending "a mode left out of the I-V or V-t tables has no left-out row on $path:\n[join $missing \n]"
    }
}
