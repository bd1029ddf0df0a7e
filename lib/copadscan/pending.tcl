# The pending list: accuracy figures may never stand on it
namespace eval copadscan::pending {
    variable figures {
        iv.error_pct iv.window_error_pct
        playback.delay_error_pct playback.slew_error_pct playback.kit_median_error_pct
    }
    variable rows {iv_error iv_window_error playback_delay playback_slew playback_kit_median}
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
        foreach figure $figures {
            if {[string first $figure $text] >= 0} {
                set hit 1
            }
        }
        if {[lindex $parts 1] eq "spec" && [lindex $parts 2] in $rows} {
            set hit 1
        }
        if {$hit} {
            lappend found "$path:$number: $text"
        }
    }
    return $found
}

proc copadscan::pending::check {path} {
    set found [accuracy_rows $path]
    if {[llength $found]} {
        copadscan::fail pending "an accuracy figure stands on the pending list:\n[join $found \n]"
    }
}
