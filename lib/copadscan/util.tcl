# Shared helpers: errors, files and numbers
namespace eval copadscan {}

# Fail with a message and the COPADSCAN error code, so callers can tell our
# errors from Tcl's own.
proc copadscan::fail {what message} {
    return -code error -errorcode [list COPADSCAN $what] $message
}

proc copadscan::read_file {path} {
    if {![file exists $path]} {
        fail file "$path: no such file"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary file and a rename, so readers never see half a file.
proc copadscan::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc copadscan::sha256 {text} {
    package require sha256
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# Parse a SPICE number with an optional scale suffix (1.5k, 10u, 3meg).
proc copadscan::spice_number {text} {
    set value [string tolower [string trim $text]]
    if {[regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> mantissa suffix]} {
        set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
        set scale 1.0
        foreach {name factor} $scales {
            if {[string match $name* $suffix]} {
                set scale $factor
                break
            }
        }
        return [expr {$mantissa * $scale}]
    }
    fail number "not a number: '$text'"
}

# Cores this process may use. nproc also obeys OMP_NUM_THREADS, which every
# ngspice run sets to 1, so that variable is dropped for the count.
proc copadscan::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
        || ![string is integer -strict $count] || $count < 1} {
        fail cores "nproc gave no core count: $count"
    }
    return $count
}

# Tab-separated table with a header line, as a list of dicts
proc copadscan::read_table {path} {
    set lines [split [string trimright [read_file $path] \n] \n]
    set header [split [lindex $lines 0] \t]
    if {[lindex $header 0] eq ""} {
        fail table "$path:1: no header line"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            fail table "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc copadscan::write_table {path header rows} {
    set text [join $header \t]\n
    foreach row $rows {
        set fields {}
        foreach name $header {
            lappend fields [dict get $row $name]
        }
        append text [join $fields \t]\n
    }
    write_file $path $text
}
