# Layout extraction of a pad cell. magic extracts the kit's .mag in batch, with
# coupling capacitance and no resistance, into a folder of the build, and the
# .ext files are cached under a key of the layout's contents, magic's version
# and the script. ext2spice then writes every finger for the comparison with
# the schematic, and the merged netlist that the decks simulate.
namespace eval copadscan::extract {
    variable magic magic

    # Kit files below the kit root
    variable magicrc {sky130A libs.tech magic sky130A.magicrc}

    # magic prints this last, so a script that stopped early is told apart
    variable done_marker "copadscan: magic script done"
}

# Layout files

# Every .mag that the cell reads through its `use` lines, as a dict of cell
# name to path. Each cell is looked up in the folders in order, as magic's
# search path does.
proc copadscan::extract::mag_files {cell folders} {
    set found [dict create]
    set waiting [list [list $cell ""]]
    while {[llength $waiting] > 0} {
        set waiting [lassign $waiting item]
        lassign $item name parent
        if {[dict exists $found $name]} {
            continue
        }
        set path ""
        foreach folder $folders {
            if {[file isfile [file join $folder $name.mag]]} {
                set path [file join $folder $name.mag]
                break
            }
        }
        if {$path eq ""} {
            set user [expr {$parent eq "" ? "" : ", used by $parent"}]
            copadscan::fail extract "$name.mag: no such file in [join $folders {, }]$user"
        }
        dict set found $name $path
        set number 0
        foreach line [split [copadscan::read_file $path] \n] {
            incr number
            if {![string match "use *" $line]} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 3} {
                copadscan::fail extract "$path:$number: expected 'use CELL INSTANCE', not '$line'"
            }
            lappend waiting [list [lindex $fields 1] $path]
        }
    }
    return [dict create {*}[concat {*}[lmap name [lsort [dict keys $found]] {list $name [dict get $found $name]}]]]
}

# Cache key of an extraction. It holds each cell's name and contents, not
# its path, so a copy of the kit elsewhere hits the same entry.
proc copadscan::extract::key {mags version script} {
    set digests [copadscan::spice::digest_files [dict values $mags]]
    set text "magic $version\nscript [copadscan::sha256 $script]\n"
    dict for {name path} $mags {
        append text "$name [dict get $digests $path]\n"
    }
    return [copadscan::sha256 $text]
}

# Tool

proc copadscan::extract::version {} {
    variable magic
    if {[auto_execok $magic] eq ""} {
        copadscan::fail extract "magic ($magic) is not on PATH"
    }
    if {[catch {exec $magic --version 2>@1} output]} {
        copadscan::fail extract "$magic --version failed: $output"
    }
    set output [string trim $output]
    if {![regexp {^8\.3\.\d+$} $output]} {
        copadscan::fail extract "$magic --version printed '$output', where magic 8.3 is needed"
    }
    return $output
}

proc copadscan::extract::Run_magic {script folder log} {
    variable magic
    variable magicrc
    variable done_marker
    set rc [file join [copadscan::liberty::kit_root] {*}$magicrc]
    if {![file isfile $rc]} {
        copadscan::fail extract "$rc: no such file"
    }
    set path [file join $folder [file rootname [file tail $log]].tcl]
    copadscan::write_file $path [Guarded $script]
    set log [file normalize $log]
    set status [catch {
        exec sh -c {cd "$1" && log=$2 && shift 2 && exec "$@" </dev/null >"$log" 2>&1} \
            sh $folder $log $magic -dnull -noconsole -rcfile $rc [file tail $path]
    } message]
    set text [expr {[file isfile $log] ? [copadscan::read_file $log] : ""}]

    # magic makes an empty cell of one it cannot read, and goes on
    if {[regexp -line {^(?:Cell \S+ couldn't be read|File \S+ contained format error).*$} $text line]} {
        copadscan::fail extract "magic on [file tail $path] in $folder: $line (log $log)"
    }
    if {$status || [string first $done_marker $text] < 0} {
        set tail [join [lrange [split [string trimright $text \n] \n] end-4 end] " | "]
        copadscan::fail extract "magic on [file tail $path] in $folder ended in an error (log $log): [expr {$status ? "$message | " : ""}]$tail"
    }
    return $text
}

# The script's first error is printed and ends magic, which would otherwise
# wait for input after it.
proc copadscan::extract::Guarded {script} {
    variable done_marker
    return [join [list \
        "if {\[catch {" \
        $script \
        "} message\]} {" \
        "    puts stderr \"copadscan: magic script error: \$message\"" \
        "    quit -noprompt" \
        "}" \
        "puts stdout \"$done_marker\"" \
        "quit -noprompt" \
        ""] \n]
}

# Scripts

# The .ext files go into folder by `extract path`: without it magic writes
# them beside the kit's .mag files. The search path replaces the kit's, so
# that magic reads the cells that the cache key was made of.
proc copadscan::extract::extract_script {cell search folder} {
    return [join [list \
        "crashbackups stop" \
        "drc off" \
        "path search [list $search]" \
        "load $cell -dereference" \
        "select top cell" \
        "extract path [list $folder]" \
        "extract do capacitance" \
        "extract do coupling" \
        "extract no resistance" \
        "extract no adjust" \
        "extract all" \
        ] \n]
}

proc copadscan::extract::spice_script {cell unmerged merged} {
    return [join [list \
        "crashbackups stop" \
        "drc off" \
        "ext2spice lvs" \
        "ext2spice subcircuit top on" \
        "ext2spice hierarchy off" \
        "ext2spice merge none" \
        "ext2spice -o [list $unmerged] $cell" \
        "ext2spice format ngspice" \
        "ext2spice cthresh 0" \
        "ext2spice rthresh infinite" \
        "ext2spice merge aggressive" \
        "ext2spice -o [list $merged] $cell" \
        ] \n]
}

# Extraction

# Extract the layout's cell into folder, or take its .ext files from the
# cache, then write the unmerged and merged netlists there. Returns a dict of
# the paths, the key, whether the cache held it, magic's feedback errors and
# the "no such node" warnings of ext2spice. The layout's own folder is
# searched before the others.
proc copadscan::extract::netlists {layout folders folder} {
    set version [version]
    if {![file isfile $layout]} {
        copadscan::fail extract "$layout: no such file"
    }
    set cell [file rootname [file tail $layout]]
    set mags [mag_files $cell [list [file dirname $layout] {*}$folders]]
    set ext [file join $folder ext]
    file mkdir $ext
    set ext [file normalize $ext]
    set search [lmap path [list [file dirname $layout] {*}$folders] {file normalize $path}]
    set script [extract_script $cell {$search} {$ext}]
    set key [key $mags $version $script]
    set cachedir [file join [copadscan::spice::build_folder] cache extract-$key]

    set cached [file isfile [file join $cachedir magic.log]]
    if {$cached} {
        foreach path [glob -nocomplain -directory $cachedir *.ext] {
            if {[catch {file copy -force $path $ext} message]} {
                copadscan::fail extract "cannot write $ext from the cache: $message"
            }
        }
        set log_text [copadscan::read_file [file join $cachedir magic.log]]
    } else {
        set log [file join $folder magic.log]
        set log_text [Run_magic [extract_script $cell [join $search] $ext] $ext $log]
        if {![file isfile [file join $ext $cell.ext]]} {
            copadscan::fail extract "magic wrote no $cell.ext into $ext (log $log)"
        }
        set partial $cachedir.partial[pid]
        file delete -force $partial
        file mkdir $partial
        foreach path [glob -directory $ext *.ext] {
            file copy $path $partial
        }
        file copy $log [file join $partial magic.log]
        file delete -force $cachedir
        file rename $partial $cachedir
    }

    set unmerged [file join [file normalize $folder] unmerged.spice]
    set merged [file join [file normalize $folder] merged.spice]
    file delete -force $unmerged $merged
    set spice_text [Run_magic [spice_script $cell $unmerged $merged] $ext [file join $folder ext2spice.log]]
    foreach path [list $unmerged $merged] {
        if {![file isfile $path]} {
            copadscan::fail extract "ext2spice wrote no [file tail $path] (log [file join $folder ext2spice.log])"
        }
    }
    set errors 0
    regexp {Total of (\d+) errors?} $log_text -> errors
    set warnings [lsort -unique [regexp -all -inline -line {^connect\(\d\): no such node .*$} $spice_text]]
    return [dict create unmerged $unmerged merged $merged key $key cached $cached version $version \
        feedback_errors $errors no_such_node [llength $warnings] cells [dict size $mags]]
}

# Merged netlist

# Statements of one subcircuit in an ext2spice file: its name, ports and
# elements as lists of fields, with continuation lines joined and comments,
# inline ones after '$' among them, taken off.
proc copadscan::extract::read_subckt {path} {
    set statements {}
    set number 0
    foreach line [split [copadscan::read_file $path] \n] {
        incr number
        set cut [string first { $ } $line]
        if {$cut >= 0} {
            set line [string range $line 0 $cut-1]
        }
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                copadscan::fail extract "$path:$number: continuation before any statement"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    set subckt ""
    set ports {}
    set elements {}
    set ended 0
    foreach statement $statements {
        lassign $statement number line
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            if {$subckt ne ""} {
                copadscan::fail extract "$path:$number: a second .subckt, where one cell was extracted"
            }
            set subckt [lindex $fields 1]
            set ports [lrange $fields 2 end]
        } elseif {$head eq ".ends"} {
            set ended 1
        } elseif {$head eq ".end"} {
        } elseif {[string index $head 0] eq "."} {
            copadscan::fail extract "$path:$number: unexpected statement [lindex $fields 0]"
        } elseif {$subckt eq "" || $ended} {
            copadscan::fail extract "$path:$number: element outside the subcircuit"
        } else {
            lappend elements [list $number $fields]
        }
    }
    if {$subckt eq "" || !$ended} {
        copadscan::fail extract "$path: no complete .subckt"
    }
    return [dict create name $subckt ports $ports elements $elements]
}

# Nodes, model and parameters of a device line. Capacitors give no model.
proc copadscan::extract::device {fields where} {
    set name [lindex $fields 0]
    set params [dict create]
    set positional {}
    foreach field [lrange $fields 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $field -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] > 0} {
            copadscan::fail extract "$where: $name has '$field' after its parameters"
        } else {
            lappend positional $field
        }
    }
    switch -- [string tolower [string index $name 0]] {
        c {
            if {[llength $positional] != 3 || [dict size $params] > 0} {
                copadscan::fail extract "$where: capacitor $name needs two nodes and a value"
            }
            return [dict create kind c nodes [lrange $positional 0 1] value [lindex $positional 2] params {}]
        }
        r - x {
            if {[llength $positional] < 3} {
                copadscan::fail extract "$where: $name needs nodes and a model"
            }
            return [dict create kind device nodes [lrange $positional 0 end-1] model [lindex $positional end] params $params]
        }
        default {
            copadscan::fail extract "$where: unexpected element $name"
        }
    }
}

# Capacitors on nodes that touch no device or port make the operating point
# singular, so they are dropped, and so are those of value 0, which
# `cthresh 0` writes. Returns the kept elements and both counts.
proc copadscan::extract::clean {subckt where} {
    set touched [dict create]
    foreach port [dict get $subckt ports] {
        dict set touched $port 1
    }
    set devices {}
    foreach element [dict get $subckt elements] {
        lassign $element number fields
        set device [device $fields $where:$number]
        if {[dict get $device kind] eq "device"} {
            foreach node [dict get $device nodes] {
                dict set touched $node 1
            }
        }
        lappend devices [list $number $fields $device]
    }
    set kept {}
    set floating 0
    set zero 0
    foreach item $devices {
        lassign $item number fields device
        if {[dict get $device kind] eq "c"} {
            if {[catch {copadscan::spice_number [dict get $device value]} farads]} {
                copadscan::fail extract "$where:$number: capacitor value '[dict get $device value]' is not a number"
            }
            if {$farads == 0} {
                incr zero
                continue
            }
            lassign [dict get $device nodes] first second
            if {![dict exists $touched $first] || ![dict exists $touched $second]} {
                incr floating
                continue
            }
        }
        lappend kept [list $number $fields]
    }
    return [dict create elements $kept floating $floating zero $zero]
}

# The schematic's ports by name and in its order
proc copadscan::extract::port_order {extracted schematic where} {
    set missing {}
    foreach port $schematic {
        if {$port ni $extracted} {
            lappend missing $port
        }
    }
    set extra {}
    foreach port $extracted {
        if {$port ni $schematic} {
            lappend extra $port
        }
    }
    if {[llength $missing] || [llength $extra]} {
        set problems {}
        if {[llength $missing]} {
            lappend problems "ports of the schematic missing from the extraction: [join $missing]"
        }
        if {[llength $extra]} {
            lappend problems "ports of the extraction missing from the schematic: [join $extra]"
        }
        copadscan::fail extract "$where: [join $problems {; }]"
    }
    return $schematic
}

# Replace the model of every device line whose model, W and L match a
# substitution's layout size. Returns the elements and, per substitution, the
# device names it replaced.
proc copadscan::extract::substitute {elements substitutions where} {
    set replaced [dict create]
    set index 0
    foreach substitution $substitutions {
        set size [dict get $substitution layout]
        if {[catch {dict size $size}] || [lsort [dict keys $size]] ne {l w}
                || ![string is double -strict [dict get $size w]] || ![string is double -strict [dict get $size l]]} {
            copadscan::fail extract "substitution by [dict get $substitution to]: layout '$size' is not w and l in um"
        }
        dict set replaced $index {}
        incr index
    }
    set result {}
    foreach element $elements {
        lassign $element number fields
        set device [device $fields $where:$number]
        set index 0
        foreach substitution $substitutions {
            if {[dict get $device kind] eq "device"
                    && [string equal -nocase [dict get $device model] [dict get $substitution from]]
                    && [Same_size $device [dict get $substitution layout]]} {
                set position [expr {[llength [dict get $device nodes]] + 1}]
                lset fields $position [dict get $substitution to]
                dict lappend replaced $index [lindex $fields 0]
                break
            }
            incr index
        }
        lappend result [list $number $fields]
    }
    dict for {index names} $replaced {
        if {[llength $names] == 0} {
            set substitution [lindex $substitutions $index]
            copadscan::fail extract "$where: no [dict get $substitution from] of [dict get $substitution layout] in the extraction for the substitution by [dict get $substitution to]"
        }
    }
    return [list $result $replaced]
}

proc copadscan::extract::Same_size {device size} {
    dict for {name value} $size {
        if {![dict exists $device params $name]} {
            return 0
        }
        if {[catch {copadscan::spice_number [dict get $device params $name]} found]
                || abs($found - $value) > 1e-9 * max(abs($value), 1e-12)} {
            return 0
        }
    }
    return 1
}

# Merged lines against fingers

# Total W times M per model, L, gate, bulk and pair of channel nodes (or the
# two ends of a resistor). Aggressive merging joins parallel fingers of
# different W into one line of fractional M, so W times M is what it keeps.
proc copadscan::extract::widths {subckt where} {
    set totals [dict create]
    foreach element [dict get $subckt elements] {
        lassign $element number fields
        set device [device $fields $where:$number]
        if {[dict get $device kind] ne "device"} {
            continue
        }
        set params [dict get $device params]
        foreach name {w l} {
            if {![dict exists $params $name]} {
                copadscan::fail extract "$where:$number: [lindex $fields 0] has no $name"
            }
        }
        if {[catch {
            set w [copadscan::spice_number [dict get $params w]]
            set m [expr {[dict exists $params m] ? [copadscan::spice_number [dict get $params m]] : 1}]
            set l [copadscan::spice_number [dict get $params l]]
        }]} {
            copadscan::fail extract "$where:$number: [lindex $fields 0] has a W, L or M that is not a number"
        }
        set nodes [dict get $device nodes]
        if {[llength $nodes] == 4} {
            lassign $nodes drain gate source bulk
            set group [list [string tolower [dict get $device model]] [format %.6g $l] $gate $bulk [lsort [list $drain $source]]]
        } else {
            set group [list [string tolower [dict get $device model]] [format %.6g $l] [lsort $nodes]]
        }
        dict set totals $group [expr {([dict exists $totals $group] ? [dict get $totals $group] : 0.0) + $w * $m}]
    }
    return $totals
}

proc copadscan::extract::check_merge {unmerged merged} {
    set fingers [widths [read_subckt $unmerged] $unmerged]
    set lines [widths [read_subckt $merged] $merged]
    set problems {}
    dict for {group total} $fingers {
        set found [expr {[dict exists $lines $group] ? [dict get $lines $group] : 0.0}]
        if {abs($found - $total) > 1e-6 * $total} {
            lappend problems "[lindex $group 0] L=[lindex $group 1] on [join [lrange $group 2 end]]: fingers W*M $total, merged $found"
        }
    }
    dict for {group total} $lines {
        if {![dict exists $fingers $group]} {
            lappend problems "[lindex $group 0] L=[lindex $group 1] on [join [lrange $group 2 end]]: merged W*M $total, no fingers"
        }
    }
    if {[llength $problems]} {
        copadscan::fail extract "$merged keeps the total W*M of its fingers in $unmerged in [expr {[dict size $fingers] - [llength $problems]}] groups, not in [llength $problems]: [join [lrange $problems 0 2] {; }]"
    }
    return [dict size $fingers]
}

# Simulated netlist

# The merged extraction, cleaned, substituted and wrapped in the schematic's
# port order, as text. Returns the text and its counts.
proc copadscan::extract::simulated {merged cell ports substitutions version} {
    set subckt [read_subckt $merged]
    if {![string equal -nocase [dict get $subckt name] $cell]} {
        copadscan::fail extract "$merged: subcircuit [dict get $subckt name], where $cell was extracted"
    }
    set order [port_order [dict get $subckt ports] $ports $merged]
    set cleaned [clean $subckt $merged]
    lassign [substitute [dict get $cleaned elements] $substitutions $merged] elements replaced
    set lines [list \
        "* $cell, extracted from the kit's layout by magic $version, merged, written by copadscan" \
        "" \
        ".subckt $cell [join $order]"]
    set devices 0
    foreach element $elements {
        lassign $element number fields
        lappend lines [join $fields]
        if {[string tolower [string index [lindex $fields 0] 0]] ne "c"} {
            incr devices
        }
    }
    lappend lines ".ends $cell"
    return [dict create text [join $lines \n]\n devices $devices capacitors [expr {[llength $elements] - $devices}] \
        floating [dict get $cleaned floating] zero [dict get $cleaned zero] replaced $replaced]
}
