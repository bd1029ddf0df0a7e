# Shared helpers: errors, files and numbers
namespace eval copadscan {}

# Fail with a message and the COPADSCAN error code, so callers can tell our
# errors from Tcl's own.
proc copadscan::fail {what message} {
    return -code error -errorcode [list COPADSCAN $what] $message
}

proc copadscan::read_file {path {translation auto}} {
    if {![file exists $path]} {
        fail file "$path: no such file"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8 -translation $translation
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary file and a rename, so readers never see half a
# file. A failed write, such as on a full disk, leaves no temporary file.
proc copadscan::write_file {path text} {
    set temporary $path.tmp[pid]
    set channel ""
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        set channel ""
        file rename -force $temporary $path
    } message]} {
        if {$channel ne ""} {
            catch {close $channel}
        }
        catch {file delete -force $temporary}
        regsub -all {"file[0-9]+"} $message "\"$temporary\"" message
        fail file "cannot write $path: $message"
    }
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

# Tab-separated table with a header line, as a list of dicts. Comment lines
# that start with '# ' may stand before the header.
proc copadscan::read_table {path} {
    set lines [split [string trimright [read_file $path] \n] \n]
    set number 1
    while {[string match "# *" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr number
    }
    set header [split [lindex $lines 0] \t]
    if {[lindex $header 0] eq ""} {
        fail table "$path:$number: no header line"
    }
    set rows {}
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

# Largest value a spec row of the locked limits file allows. python3's tomllib
# reads the file, since tcllib has no TOML reader. The script prints the max
# or exits with a message, to which the file name is added here.
proc copadscan::spec_limit {name {path ""}} {
    if {$path eq ""} {
        set path [file join $copadscan::root signoff copadscan.limits.toml]
    }
    if {![file isfile $path]} {
        fail limits "$path: no such file"
    }
    set script {
import json, math, sys, tomllib

def shown(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[%s]" % ", ".join(shown(item) for item in value)
    return str(value)

path, name = sys.argv[1:3]
try:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
except tomllib.TOMLDecodeError as error:
    sys.exit("not valid TOML: %s" % error)
except (OSError, UnicodeDecodeError) as error:
    sys.exit("cannot be read: %s" % error)

spec = data.get("spec", [])
if not isinstance(spec, list) or not all(isinstance(row, dict) for row in spec):
    sys.exit("spec is not an array of tables")
rows = [row for row in spec if row.get("name") == name]
if not rows:
    sys.exit("no spec row is named %s" % name)
if len(rows) > 1:
    sys.exit("%d spec rows are named %s" % (len(rows), name))
if "max" not in rows[0]:
    sys.exit("spec row %s has no max" % name)

# bool is a kind of int in Python. An int is always finite, and math.isfinite
# would overflow on a large one, so only floats go through it.
value = rows[0]["max"]
number = isinstance(value, int) and not isinstance(value, bool) or isinstance(value, float) and math.isfinite(value)
if not number or value <= 0:
    sys.exit("spec row %s has max = %s, not a finite number greater than zero" % (name, shown(value)))
print(value)
}
    if {[catch {exec python3 -c $script $path $name 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output "" output
        fail limits "$path: [string trim $output]"
    }
    set value [string trim $output]
    if {![string is double -strict $value]} {
        fail limits "$path: spec row $name gave '$value' from python3, not a number"
    }
    return $value
}
