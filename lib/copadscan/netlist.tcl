# Netlist reader. It parses a kit SPICE netlist into subcircuits, flattens one
# pad's hierarchy into devices with hierarchical names, applies the pad spec's
# device substitutions and checks every MOSFET against its model bins. It then
# finds the nets on the pad, sorts the devices there by role and traces the
# output FETs' gates back to the pad's input pins.
namespace eval copadscan::netlist {
    # Instance W and L are in microns because the kit's models set
    # .option scale=1.0u, so bins in metres are compared after this factor.
    variable scale 1e-6

    # A number as spice_number reads it, or a bare name. Most of the kit's
    # 25,000 parameter values are tested against this alone.
    variable plain {^(?:[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*|[a-z_][a-z0-9_]*)$}
}

# Parsing

proc copadscan::netlist::parse {path} {
    return [parse_text [copadscan::read_file $path] $path]
}

# A file that holds nothing but one .include line, as signoff's netlist does
# when it names a netlist of the project, is read through to that file.
proc copadscan::netlist::parse_included {path} {
    set text [copadscan::read_file $path]
    set statements {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend statements $line
        }
    }
    if {[llength $statements] == 1 && [regexp -nocase {^\.include\s+(.+)$} [lindex $statements 0] -> included]} {
        set included [string trim $included {"' }]
        if {[file pathtype $included] eq "relative"} {
            set included [file join [file dirname $path] $included]
        }
        return [parse $included]
    }
    return [parse_text $text $path]
}

proc copadscan::netlist::parse_text {text name} {
    set parsed [dict create file $name subckts {} elements {}]
    set open ""
    set ended 0

    foreach statement [Statements $text $name] {
        lassign $statement number kind body
        set where "$name:$number"
        if {$ended} {
            copadscan::fail netlist "$where: statement after .end"
        }

        if {$kind eq "pininfo"} {
            if {$open eq ""} {
                copadscan::fail netlist "$where: *.PININFO outside a subcircuit"
            }
            set subckt [Pininfo $body $subckt $where]
            continue
        }

        set fields [Fields $body]
        set head [string tolower [lindex $fields 0]]
        switch -glob -- $head {
            .subckt {
                if {$open ne ""} {
                    copadscan::fail netlist "$where: .SUBCKT inside subcircuit [dict get $subckt name]"
                }
                set subckt [Subckt $fields $where]
                set open [string tolower [dict get $subckt name]]
                if {[dict exists $parsed subckts $open]} {
                    copadscan::fail netlist "$where: subcircuit [dict get $subckt name] defined twice"
                }
                dict set subckt line $number
            }
            .ends {
                if {$open eq ""} {
                    copadscan::fail netlist "$where: .ENDS without .SUBCKT"
                }
                if {[llength $fields] > 2} {
                    copadscan::fail netlist "$where: .ENDS takes at most one name"
                }
                if {[llength $fields] == 2 && [string tolower [lindex $fields 1]] ne $open} {
                    copadscan::fail netlist "$where: .ENDS [lindex $fields 1] closes subcircuit [dict get $subckt name]"
                }
                dict set parsed subckts $open $subckt
                set open ""
            }
            .end {
                set ended 1
            }
            .* {
                copadscan::fail netlist "$where: unsupported control statement [lindex $fields 0]"
            }
            default {
                set element [Element $fields $where]
                dict set element line $number
                if {$open eq ""} {
                    dict lappend parsed elements $element
                    continue
                }
                set key [string tolower [dict get $element name]]
                if {[dict exists $subckt names $key]} {
                    copadscan::fail netlist "$where: element [dict get $element name] appears twice in [dict get $subckt name]"
                }
                dict set subckt names $key [llength [dict get $subckt elements]]
                dict lappend subckt elements $element
            }
        }
    }
    if {$open ne ""} {
        copadscan::fail netlist "$name:[dict get $subckt line]: .SUBCKT [dict get $subckt name] not closed by end of file"
    }

    Resolve parsed
    return $parsed
}

# Join continuation lines into statements of {line kind text}. Comment and
# blank lines may sit between a statement and its continuation, as ngspice
# allows, and *.PININFO lines come out after the statement they follow.
proc copadscan::netlist::Statements {text name} {
    set statements {}
    set pending ""
    set start 0
    set continuable 0
    set pininfo {}
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set first [string index $line 0]

        if {$first eq "+"} {
            if {!$continuable} {
                copadscan::fail netlist "$name:$number: continuation line with nothing to continue"
            }
            append pending " " [string range $line 1 end]
            continue
        }
        if {$first eq "*"} {
            if {[regexp -nocase {^\*\.pininfo\s+(.*)$} $line -> body]} {
                lappend pininfo [list $number pininfo $body]
            }
            continue
        }
        if {$line eq ""} {
            continue
        }

        if {$pending ne ""} {
            lappend statements [list $start statement $pending]
        }
        lappend statements {*}$pininfo
        set pininfo {}
        set pending $line
        set start $number
        set continuable [expr {![regexp -nocase {^\.end} $line]}]
    }
    if {$pending ne ""} {
        lappend statements [list $start statement $pending]
    }
    lappend statements {*}$pininfo
    return $statements
}

# Whitespace-separated fields, with spaces around '=' taken out
proc copadscan::netlist::Fields {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

proc copadscan::netlist::Subckt {fields where} {
    if {[llength $fields] < 2} {
        copadscan::fail netlist "$where: .SUBCKT without a name"
    }
    set ports [lrange $fields 2 end]
    set seen {}
    foreach port $ports {
        if {[string first = $port] >= 0} {
            copadscan::fail netlist "$where: subcircuit parameter '$port' is not supported"
        }
        if {[dict exists $seen [string tolower $port]]} {
            copadscan::fail netlist "$where: port $port listed twice"
        }
        dict set seen [string tolower $port] 1
    }
    return [dict create name [lindex $fields 1] ports $ports pininfo {} \
        strays {} elements {} names {}]
}

# The kit names a few pins in *.PININFO that its port list lacks. Such a
# line is kept as a stray and fails only when that cell is flattened as the
# top, where directions are used.
proc copadscan::netlist::Pininfo {body subckt where} {
    set ports {}
    foreach port [dict get $subckt ports] {
        dict set ports [string tolower $port] $port
    }
    foreach field [regexp -all -inline {\S+} $body] {
        if {![regexp {^(.+):([IOB])$} $field -> pin direction]} {
            copadscan::fail netlist "$where: *.PININFO entry '$field' is not NAME:I, NAME:O or NAME:B"
        }
        if {![dict exists $ports [string tolower $pin]]} {
            dict lappend subckt strays "$where: *.PININFO names $pin, which is not a port of [dict get $subckt name]"
            continue
        }
        dict set subckt pininfo [dict get $ports [string tolower $pin]] $direction
    }
    return $subckt
}

proc copadscan::netlist::Element {fields where} {
    set name [lindex $fields 0]
    set letter [string toupper [string index $name 0]]
    if {$letter ni {R C D M X}} {
        copadscan::fail netlist "$where: unknown element letter '[string index $name 0]' in $name"
    }

    set positional {}
    set params [dict create]
    set fields [lrange $fields 1 end]
    for {set index 0} {$index < [llength $fields]} {incr index} {
        set field [lindex $fields $index]
        if {[string first = $field] < 0 && [dict size $params] == 0} {
            lappend positional $field
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $field -> key value]} {
            copadscan::fail netlist "$where: parameter '$field' of $name is not name=value"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            copadscan::fail netlist "$where: parameter $key of $name given twice"
        }

        # An expression with spaces in it was split into fields, so the
        # fields up to its closing brace or quote are joined again.
        while {[string index $value 0] in {\{ ' \"} && [Unclosed $value] && $index + 1 < [llength $fields]} {
            incr index
            append value " " [lindex $fields $index]
        }
        if {$value eq "" || [regexp {^[A-Za-z_][A-Za-z0-9_]*=(?!=)} $value]} {
            copadscan::fail netlist "$where: parameter $key of $name has no value"
        }
        set fault [ValueFault $value]
        if {$fault ne ""} {
            copadscan::fail netlist "$where: parameter $key of $name is '$value', $fault"
        }
        dict set params $key $value
    }

    set element [dict create name $name letter $letter model "" value "" params $params]
    set count [llength $positional]
    switch -- $letter {
        M {
            if {$count < 5} {
                copadscan::fail netlist "$where: $name has too few nodes (needs drain, gate, source, bulk and a model)"
            }
            if {$count > 5} {
                copadscan::fail netlist "$where: $name has too many nodes ([expr {$count - 1}], a MOSFET has 4)"
            }
            dict set element nodes [lrange $positional 0 3]
            dict set element model [lindex $positional 4]
        }
        X {
            if {$count < 2} {
                copadscan::fail netlist "$where: $name has too few nodes (needs at least one node and a subcircuit or model)"
            }
            dict set element nodes [lrange $positional 0 end-1]
            dict set element model [lindex $positional end]
        }
        default {
            if {$count < 2} {
                copadscan::fail netlist "$where: $name has too few nodes (needs 2)"
            }
            dict set element nodes [lrange $positional 0 1]
            foreach field [lrange $positional 2 end] {
                if {[IsNumber $field]} {
                    if {[dict get $element value] ne ""} {
                        copadscan::fail netlist "$where: $name has two values"
                    }
                    dict set element value $field
                } elseif {[dict get $element model] ne ""} {
                    copadscan::fail netlist "$where: $name has an unexpected field '$field'"
                } else {
                    dict set element model $field
                }
            }
            if {$letter eq "D" && [dict get $element model] eq ""} {
                copadscan::fail netlist "$where: diode $name has no model"
            }
            if {[dict get $element model] eq "" && [dict get $element value] eq ""} {
                copadscan::fail netlist "$where: $name has neither a value nor a model"
            }
        }
    }
    return $element
}

proc copadscan::netlist::IsNumber {text} {
    return [expr {![catch {copadscan::spice_number $text}]}]
}

# Whether a value opens a brace or a quote that it does not close
proc copadscan::netlist::Unclosed {value} {
    set first [string index $value 0]
    if {$first eq "\{"} {
        return [expr {[regexp -all {\{} $value] > [regexp -all {\}} $value]}]
    }
    if {$first in {' \"}} {
        return [expr {[llength [split $value $first]] == 2}]
    }
    return 0
}

# Why a parameter value is none of the forms a netlist can hold, or "" when
# it is one: a number, a name, or an expression in braces or quotes whose
# parentheses balance. The kit's cells pass names such as topography=normal
# and w=nw, so names are let through to ngspice.
proc copadscan::netlist::ValueFault {value} {
    variable plain
    if {[regexp -nocase $plain $value]} {
        return ""
    }
    set first [string index $value 0]
    if {$first eq "\{"} {
        set close "\}"
        set fault "whose braces do not balance"
    } elseif {$first in {' \"}} {
        set close $first
        set fault "whose quotes do not pair"
    } else {
        return "not a number, a name or an expression in braces or quotes"
    }
    if {[string length $value] < 2 || [string index $value end] ne $close} {
        return $fault
    }

    set body [string range $value 1 end-1]
    set braces 0
    set parentheses 0
    foreach character [split $body ""] {
        switch -- $character {
            ( { incr parentheses }
            ) { incr parentheses -1 }
        }
        if {$close eq "\}"} {
            switch -- $character {
                "\{" { incr braces }
                "\}" { incr braces -1 }
            }
        } elseif {$character eq $close} {
            return $fault
        }
        if {$braces < 0} {
            return $fault
        }
        if {$parentheses < 0} {
            return "whose parentheses do not balance"
        }
    }
    if {$braces != 0} {
        return $fault
    }
    if {$parentheses != 0} {
        return "whose parentheses do not balance"
    }
    if {[string trim $body] eq ""} {
        return "an empty expression"
    }
    return ""
}

# Kind and MOSFET type of a kit model, from the sky130 model names
proc copadscan::netlist::ModelKind {model} {
    set model [string tolower $model]
    if {[regexp {^sky130_fd_pr__(?:esd_|special_)?([np])fet_} $model -> type]} {
        return [list mos $type]
    }
    foreach {pattern kind} {
        sky130_fd_pr__res_* res
        sky130_fd_pr__diode_* diode
        sky130_fd_pr__cap_* cap
    } {
        if {[string match $pattern $model]} {
            return [list $kind ""]
        }
    }
    return {}
}

# Node counts of each device kind: a resistor may carry a body terminal
proc copadscan::netlist::NodeRange {kind} {
    return [dict get {mos {4 4} res {2 3} diode {2 2} cap {2 3}} $kind]
}

# Give every element its kind, or the subcircuit it instantiates, and check
# its node count against that. An instance that does not match its
# subcircuit, or names nothing known, is marked broken and fails only where
# that cell is used, because the kit has such instances in cells no pad of
# ours reaches.
proc copadscan::netlist::Resolve {parsedName} {
    upvar 1 $parsedName parsed
    set name [dict get $parsed file]
    set subckts [dict get $parsed subckts]
    dict for {key subckt} $subckts {
        set resolved {}
        foreach element [dict get $subckt elements] {
            lappend resolved [ResolveElement $element $subckts $name]
        }
        dict set subckts $key elements $resolved
    }
    dict set parsed subckts $subckts

    set resolved {}
    foreach element [dict get $parsed elements] {
        lappend resolved [ResolveElement $element $subckts $name]
    }
    dict set parsed elements $resolved
}

proc copadscan::netlist::ResolveElement {element subckts name} {
    set where "$name:[dict get $element line]"
    set model [dict get $element model]
    set nodes [dict get $element nodes]
    set type ""
    switch -- [dict get $element letter] {
        R { set kind res }
        C { set kind cap }
        D { set kind diode }
        M {
            lassign [ModelKind $model] kind type
            if {$kind ne "mos"} {
                copadscan::fail netlist "$where: cannot tell whether MOSFET model $model is n or p"
            }
        }
        X {
            set key [string tolower $model]
            if {[dict exists $subckts $key]} {
                set ports [llength [dict get $subckts $key ports]]
                dict set element kind subckt
                dict set element type ""
                if {[llength $nodes] != $ports} {
                    dict set element kind broken
                    dict set element problem "$where: [dict get $element name] has [llength $nodes] nodes, subcircuit $model has $ports ports"
                }
                return $element
            }
            lassign [ModelKind $model] kind type
            if {$kind eq ""} {
                dict set element kind broken
                dict set element type ""
                dict set element problem "$where: [dict get $element name] instantiates $model, which is neither a subcircuit here nor a known kit model"
                return $element
            }
            lassign [NodeRange $kind] least most
            if {[llength $nodes] < $least} {
                copadscan::fail netlist "$where: [dict get $element name] has too few nodes ([llength $nodes], model $model needs $least)"
            }
            if {[llength $nodes] > $most} {
                copadscan::fail netlist "$where: [dict get $element name] has too many nodes ([llength $nodes], model $model takes $most)"
            }
        }
    }
    dict set element kind $kind
    dict set element type $type
    return $element
}

proc copadscan::netlist::Lookup {parsed cell} {
    set key [string tolower $cell]
    if {![dict exists $parsed subckts $key]} {
        copadscan::fail netlist "[dict get $parsed file]: no subcircuit named $cell"
    }
    return [dict get $parsed subckts $key]
}

# Substitutions

# Check each substitution against the netlist and return them keyed by
# lower-case cell and element name.
proc copadscan::netlist::Substitutions {parsed substitutions} {
    set keyed {}
    foreach substitution $substitutions {
        if {[catch {dict size $substitution}]
                || [lsort [dict keys [dict remove $substitution layout]]] ne {cell device from to}} {
            copadscan::fail netlist "substitution '$substitution' needs exactly the keys cell, device, from and to, and may give the layout's size"
        }
        dict with substitution {}
        set subckt [Lookup $parsed $cell]
        set key [string tolower $device]
        if {![dict exists $subckt names $key]} {
            copadscan::fail netlist "substitution of $device in $cell: [dict get $parsed file] has no element $device in $cell"
        }
        set element [lindex [dict get $subckt elements] [dict get $subckt names $key]]
        set model [string tolower [dict get $element model]]
        if {$model ne [string tolower $from]} {
            copadscan::fail netlist "substitution of $device in $cell: its model is $model, not $from"
        }
        if {[lindex [ModelKind $to] 0] ne [dict get $element kind]} {
            copadscan::fail netlist "substitution of $device in $cell: $to is not a [dict get $element kind] model"
        }
        if {[dict exists $keyed [string tolower $cell] $key]} {
            copadscan::fail netlist "substitution of $device in $cell: given twice"
        }
        dict set keyed [string tolower $cell] $key [string tolower $to]
    }
    return $keyed
}

proc copadscan::netlist::substituted {flat} {
    return [dict get $flat substitutions]
}

# Flattening

proc copadscan::netlist::flatten {parsed top {substitutions {}}} {
    set subckt [Lookup $parsed $top]
    set keyed [Substitutions $parsed $substitutions]
    if {[llength [dict get $subckt strays]] > 0} {
        copadscan::fail netlist [lindex [dict get $subckt strays] 0]
    }

    set ports {}
    set map {}
    foreach port [dict get $subckt ports] {
        set direction ""
        if {[dict exists $subckt pininfo $port]} {
            set direction [dict get $subckt pininfo $port]
        }
        lappend ports [dict create name $port direction $direction]
        dict set map [string tolower $port] $port
    }

    set flat [dict create top [dict get $subckt name] file [dict get $parsed file] \
        ports $ports devices {} substitutions {}]
    set devices {}
    set records {}
    set spellings {}
    Expand $parsed $subckt "" $map $keyed devices records spellings

    set used {}
    foreach record $records {
        dict set used [string tolower [dict get $record cell]] [string tolower [dict get $record device]] 1
    }
    foreach substitution $substitutions {
        if {![dict exists $used [string tolower [dict get $substitution cell]] [string tolower [dict get $substitution device]]]} {
            copadscan::fail netlist "substitution of [dict get $substitution device] in [dict get $substitution cell]: the cell is not used under $top"
        }
    }

    set substituted {}
    foreach record $records {
        lappend substituted [dict remove $record cell device]
    }
    dict set flat devices $devices
    dict set flat substitutions $substituted
    return $flat
}

proc copadscan::netlist::Expand {parsed subckt prefix map keyed devicesName recordsName spellingsName {cells {}}} {
    upvar 1 $devicesName devices $recordsName records $spellingsName spellings
    set cell [dict get $subckt name]
    set cellKey [string tolower $cell]
    if {$cellKey in $cells} {
        copadscan::fail netlist "[dict get $parsed file]:[dict get $subckt line]: subcircuit $cell contains itself"
    }
    lappend cells $cellKey
    set spelling [Spelling $subckt spellings]

    foreach element [dict get $subckt elements] {
        set nodes {}
        foreach node [dict get $element nodes] {
            set key [string tolower $node]
            if {[dict exists $map $key]} {
                lappend nodes [dict get $map $key]
            } elseif {$key eq "0"} {
                lappend nodes 0
            } else {
                lappend nodes $prefix[dict get $spelling $key]
            }
        }
        set name $prefix[dict get $element name]

        if {[dict get $element kind] eq "broken"} {
            copadscan::fail netlist [dict get $element problem]
        }
        if {[dict get $element kind] eq "subckt"} {
            set child [dict get $parsed subckts [string tolower [dict get $element model]]]
            set childMap {}
            foreach port [dict get $child ports] node $nodes {
                dict set childMap [string tolower $port] $node
            }
            Expand $parsed $child $name/ $childMap $keyed devices records spellings $cells
            continue
        }

        set model [string tolower [dict get $element model]]
        set params [dict get $element params]
        set elementKey [string tolower [dict get $element name]]
        if {[dict exists $keyed $cellKey $elementKey]} {
            set to [dict get $keyed $cellKey $elementKey]
            set record [dict create name $name from $model to $to \
                cell $cell device [dict get $element name]]
            foreach size {w l} {
                if {![dict exists $params $size]} {
                    copadscan::fail netlist "[dict get $parsed file]:[dict get $element line]: substituted device $name has no $size"
                }
                dict set record $size [dict get $params $size]
            }
            lappend records $record
            set model $to
        }

        set device [dict create name $name kind [dict get $element kind] model $model \
            nodes $nodes params $params line [dict get $element line] cell $cell]
        if {[dict get $element kind] eq "mos"} {
            dict set device type [dict get $element type]
        }
        if {[dict get $element value] ne ""} {
            dict set device value [dict get $element value]
        }
        lappend devices $device
    }
}

# One spelling for each net of a cell: a port as declared, any other net as
# first written, since SPICE names differ only in case.
proc copadscan::netlist::Spelling {subckt spellingsName} {
    upvar 1 $spellingsName spellings
    set key [string tolower [dict get $subckt name]]
    if {[dict exists $spellings $key]} {
        return [dict get $spellings $key]
    }
    set spelling {}
    foreach port [dict get $subckt ports] {
        dict set spelling [string tolower $port] $port
    }
    foreach element [dict get $subckt elements] {
        foreach node [dict get $element nodes] {
            set lower [string tolower $node]
            if {![dict exists $spelling $lower]} {
                dict set spelling $lower $node
            }
        }
    }
    dict set spellings $key $spelling
    return $spelling
}

# Writing

# Subcircuits under TOP, each after those it instantiates
proc copadscan::netlist::Used {parsed top} {
    set order {}
    set seen {}
    UsedVisit $parsed [string tolower $top] order seen {}
    return $order
}

proc copadscan::netlist::UsedVisit {parsed key orderName seenName cells} {
    upvar 1 $orderName order $seenName seen
    if {$key in $cells} {
        copadscan::fail netlist "[dict get $parsed file]:[dict get $parsed subckts $key line]: subcircuit [dict get $parsed subckts $key name] contains itself"
    }
    if {[dict exists $seen $key]} {
        return
    }
    dict set seen $key 1
    foreach element [dict get $parsed subckts $key elements] {
        if {[dict get $element kind] eq "broken"} {
            copadscan::fail netlist [dict get $element problem]
        }
        if {[dict get $element kind] eq "subckt"} {
            UsedVisit $parsed [string tolower [dict get $element model]] order seen [linsert $cells end $key]
        }
    }
    lappend order $key
}

proc copadscan::netlist::write {parsed top substitutions} {
    set subckt [Lookup $parsed $top]
    set keyed [Substitutions $parsed $substitutions]
    set used [Used $parsed $top]
    foreach substitution $substitutions {
        if {[string tolower [dict get $substitution cell]] ni $used} {
            copadscan::fail netlist "substitution of [dict get $substitution device] in [dict get $substitution cell]: the cell is not used under $top"
        }
    }

    # The text names neither the source file nor the *.PININFO directions,
    # so that signoff's copy of the netlist, which has no *.PININFO, writes
    # the same text and its decks hit the cache. Directions are in ports.tsv.
    set lines [list "* [dict get $subckt name], prepared by copadscan"]
    foreach key $used {
        set subckt [dict get $parsed subckts $key]
        lappend lines "" ".subckt [dict get $subckt name] [join [dict get $subckt ports]]"
        foreach element [dict get $subckt elements] {
            set model [dict get $element model]
            set elementKey [string tolower [dict get $element name]]
            if {[dict exists $keyed $key $elementKey]} {
                set model [dict get $keyed $key $elementKey]
            }
            set fields [list [dict get $element name] {*}[dict get $element nodes]]
            if {$model ne ""} {
                lappend fields $model
            }
            if {[dict get $element value] ne ""} {
                lappend fields [dict get $element value]
            }
            dict for {name value} [dict get $element params] {
                lappend fields $name=$value
            }
            lappend lines [join $fields]
        }
        lappend lines ".ends [dict get $subckt name]"
    }
    return [join $lines \n]\n
}

# Hash of the flat circuit

proc copadscan::netlist::hash {flat} {
    set lines {}
    foreach device [dict get $flat devices] {
        set fields [list [dict get $device name] [dict get $device kind] [dict get $device model]]
        if {[dict exists $device type]} {
            lappend fields [dict get $device type]
        }
        lappend fields {*}[dict get $device nodes]
        if {[dict exists $device value]} {
            lappend fields [dict get $device value]
        }
        foreach name [lsort [dict keys [dict get $device params]]] {
            lappend fields $name=[dict get $device params $name]
        }
        lappend lines [string tolower [join $fields]]
    }
    return [copadscan::sha256 [join [lsort $lines] \n]]
}

# Model bins

# Bins of each MOSFET subcircuit of a model file, by lower-case name. A
# .model inside a subcircuit belongs to that subcircuit only, as in ngspice,
# and a subcircuit that wraps another takes the bins of the one it wraps.
proc copadscan::netlist::bins {modelfile} {
    set statements {}
    foreach statement [Statements [copadscan::read_file $modelfile] $modelfile] {
        lassign $statement number kind text
        if {$kind eq "statement"} {
            lappend statements $number $text
        }
    }

    set models {}
    set uses {}
    set cells {}
    set open ""
    foreach {number statement} $statements {
        set fields [Fields [string tolower $statement]]
        set head [lindex $fields 0]
        if {$head eq ".subckt"} {
            set open [lindex $fields 1]
            dict set cells $open 1
            dict set uses $open {}
        } elseif {$head eq ".ends"} {
            set open ""
        } elseif {$head eq ".model"} {
            set bin [ModelBin $fields $modelfile:$number]
            if {$bin ne ""} {
                regsub {\.[0-9]+$} [lindex $fields 1] "" base
                dict lappend models [list $open $base] $bin
            }
        } elseif {$open ne "" && [string index $head 0] in {m x}} {
            set positional {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend positional $field
            }
            dict lappend uses $open [lindex $positional end]
        }
    }

    set result {}
    foreach cell [dict keys $cells] {
        set found [CellBins $cell $uses $models {}]
        if {[llength $found] > 0} {
            dict set result $cell $found
        }
    }
    return $result
}

proc copadscan::netlist::ModelBin {fields where} {
    set bin [dict create model [lindex $fields 1]]
    set limits {}
    foreach field [lrange $fields 3 end] {
        if {[regexp {^(lmin|lmax|wmin|wmax)=(.*)$} $field -> key value]} {
            if {[catch {copadscan::spice_number $value} number]} {
                copadscan::fail netlist "$where: $key of [lindex $fields 1] is not a number: $value"
            }
            dict set limits $key $number
        }
    }
    if {[dict size $limits] == 0} {
        return ""
    }
    set missing {}
    foreach key {lmin lmax wmin wmax} {
        if {![dict exists $limits $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        copadscan::fail netlist "$where: model [lindex $fields 1] has bin limits but no [join $missing {, }]"
    }
    return [dict merge $bin $limits]
}

proc copadscan::netlist::CellBins {cell uses models path} {
    if {$cell in $path} {
        return {}
    }
    set found {}
    foreach model [dict get $uses $cell] {
        if {[dict exists $models [list $cell $model]]} {
            lappend found {*}[dict get $models [list $cell $model]]
        } elseif {[dict exists $models [list "" $model]]} {
            lappend found {*}[dict get $models [list "" $model]]
        } elseif {[dict exists $uses $model]} {
            lappend found {*}[CellBins $model $uses $models [linsert $path end $cell]]
        }
    }
    return $found
}

# Check every MOSFET of a flat circuit against its model's bins and return
# how many were checked. W is taken per finger.
proc copadscan::netlist::check_bins {flat bins} {
    variable scale
    set checked 0
    foreach device [dict get $flat devices] {
        if {[dict get $device kind] ne "mos"} {
            continue
        }
        set name [dict get $device name]
        set model [dict get $device model]
        if {![dict exists $bins $model]} {
            copadscan::fail bins "$name: model $model has no bins in the model file"
        }
        set params [dict get $device params]
        foreach size {w l} {
            if {![dict exists $params $size]} {
                copadscan::fail bins "$name: model $model, no $size given"
            }
        }
        set where "[dict get $flat file]:[dict get $device line]"
        set fingers 1
        if {[dict exists $params nf]} {
            set fingers [Dimension $params nf $name $where]
        }
        set w [Size [expr {[Dimension $params w $name $where] / $fingers}]]
        set l [Size [Dimension $params l $name $where]]
        set fits 0
        foreach bin [dict get $bins $model] {
            if {[InBin $l [dict get $bin lmin] [dict get $bin lmax]]
                && [InBin $w [dict get $bin wmin] [dict get $bin wmax]]} {
                set fits 1
                break
            }
        }
        if {!$fits} {
            copadscan::fail bins "$name: model $model has no bin for w=[dict get $params w] l=[dict get $params l]"
        }
        incr checked
    }
    return $checked
}

# W, L or NF of a MOSFET as a positive number. The parser lets names and
# expressions through for ngspice to evaluate, but the bin check needs the
# number itself.
proc copadscan::netlist::Dimension {params key name where} {
    set value [dict get $params $key]
    if {[catch {copadscan::spice_number $value} number] || !($number > 0 && $number < Inf)} {
        copadscan::fail bins "$where: $key of $name is '$value', which the bin check cannot read as a positive number"
    }
    return $number
}

# ngspice 45 with ngbehavior=hsa, as our runs set it, picks a bin in single
# precision: the size is the single product of scale and the instance value,
# and a bin holds min <= size < max with both limits rounded to single. Runs
# at the edges of the esd_nfet_g5v0d10v5 bin agree with this, where the double
# rule would pass w=105 and fail l=1.05.
proc copadscan::netlist::Single {value} {
    binary scan [binary format f $value] f single
    return $single
}

proc copadscan::netlist::Size {value} {
    variable scale
    return [Single [expr {[Single $scale] * [Single $value]}]]
}

proc copadscan::netlist::InBin {size least most} {
    return [expr {[Single $least] <= $size && $size < [Single $most]}]
}

# Pad nets and device classes

# Rails of a RAILS dict, by lower-case name, with their volts
proc copadscan::netlist::Rails {rails} {
    set lower {}
    dict for {rail volts} $rails {
        if {[catch {expr {double($volts)}} value]} {
            copadscan::fail netlist "rail $rail: '$volts' is not a voltage"
        }
        dict set lower [string tolower $rail] $value
    }
    return $lower
}

proc copadscan::netlist::Ports {flat} {
    set ports {}
    foreach port [dict get $flat ports] {
        dict set ports [string tolower [dict get $port name]] $port
    }
    return $ports
}

proc copadscan::netlist::pad_nets {flat padpin rails} {
    set ports [Ports $flat]
    if {![dict exists $ports [string tolower $padpin]]} {
        copadscan::fail netlist "[dict get $flat top] has no port $padpin"
    }
    set rails [Rails $rails]
    set pad [dict get $ports [string tolower $padpin] name]

    set neighbours {}
    foreach device [dict get $flat devices] {
        if {[dict get $device kind] eq "res"} {
            lassign [dict get $device nodes] a b
            dict lappend neighbours $a $b
            dict lappend neighbours $b $a
        }
    }

    set nets [list $pad]
    set seen [dict create $pad 1]
    for {set index 0} {$index < [llength $nets]} {incr index} {
        set net [lindex $nets $index]
        if {![dict exists $neighbours $net]} {
            continue
        }
        foreach next [dict get $neighbours $net] {
            if {[dict exists $seen $next] || [dict exists $rails [string tolower $next]]} {
                continue
            }
            dict set seen $next 1
            lappend nets $next
        }
    }
    return $nets
}

proc copadscan::netlist::classify {flat padnets rails} {
    set rails [Rails $rails]
    set onPad {}
    foreach net $padnets {
        dict set onPad $net 1
    }

    set result {}
    foreach device [dict get $flat devices] {
        set touches 0
        foreach node [dict get $device nodes] {
            if {[dict exists $onPad $node]} {
                set touches 1
                break
            }
        }
        if {$touches} {
            lappend result [list [dict get $device name] [Class $device $onPad $rails]]
        }
    }
    return $result
}

proc copadscan::netlist::Class {device onPad rails} {
    switch -- [dict get $device kind] {
        diode { return esd }
        mos {}
        default { return other }
    }
    lassign [dict get $device nodes] drain gate source bulk
    if {[dict exists $onPad $drain]} {
        set far $source
    } elseif {[dict exists $onPad $source]} {
        set far $drain
    } elseif {[dict exists $onPad $gate]} {
        return receiver
    } else {
        return other
    }

    if {$gate eq $source || [dict exists $rails [string tolower $gate]]} {
        return esd
    }
    set farKey [string tolower $far]
    if {[dict exists $rails $farKey]} {
        if {[dict get $rails $farKey] > 0} {
            return pullup
        }
        return pulldown
    }
    return other
}

# Control cone

# Nets joined by MOSFET channels and resistors, seen from a few nets. Rails
# and top-level ports end the walk and are returned apart from the inner nets.
proc copadscan::netlist::Block {seeds channels stops} {
    set inner {}
    set edges {}
    set seen {}
    foreach net $seeds {
        if {[dict exists $seen $net]} {
            continue
        }
        dict set seen $net 1
        if {[dict exists $stops [string tolower $net]]} {
            lappend edges $net
        } else {
            lappend inner $net
        }
    }
    for {set index 0} {$index < [llength $inner]} {incr index} {
        set current [lindex $inner $index]
        if {![dict exists $channels $current]} {
            continue
        }
        foreach next [dict get $channels $current] {
            if {[dict exists $seen $next]} {
                continue
            }
            dict set seen $next 1
            if {[dict exists $stops [string tolower $next]]} {
                lappend edges $next
            } else {
                lappend inner $next
            }
        }
    }
    return [list $inner $edges]
}

proc copadscan::netlist::cone {flat outputs rails} {
    set rails [Rails $rails]
    set ports [Ports $flat]
    set stops $ports
    dict for {rail volts} $rails {
        dict set stops $rail 1
    }

    # channels and gates by net
    set channels {}
    set resistors {}
    set gates {}
    set gated {}
    set byName {}
    foreach device [dict get $flat devices] {
        dict set byName [dict get $device name] $device
        switch -- [dict get $device kind] {
            mos {
                lassign [dict get $device nodes] drain gate source
                dict lappend channels $drain $source
                dict lappend channels $source $drain
                dict lappend gates $drain $gate
                dict lappend gates $source $gate
                dict lappend gated $gate $device
            }
            res {
                lassign [dict get $device nodes] a b
                dict lappend channels $a $b
                dict lappend channels $b $a
                dict lappend resistors $a $b
                dict lappend resistors $b $a
            }
        }
    }

    # trace back from each output gate
    set pins {}
    set queue {}
    set seen {}
    foreach output $outputs {
        if {![dict exists $byName $output]} {
            copadscan::fail netlist "[dict get $flat top]: no device $output"
        }
        set device [dict get $byName $output]
        if {[dict get $device kind] ne "mos"} {
            copadscan::fail netlist "$output is not a MOSFET"
        }
        lappend queue [lindex [dict get $device nodes] 1]
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {[dict exists $seen $net]} {
            continue
        }
        dict set seen $net 1
        set key [string tolower $net]
        if {[dict exists $rails $key]} {
            continue
        }
        if {[dict exists $ports $key]} {
            dict set pins [dict get $ports $key name] 1
            continue
        }
        lassign [Block [list $net] $channels $stops] inner edges
        foreach node $inner {
            if {[dict exists $gates $node]} {
                lappend queue {*}[dict get $gates $node]
            }
        }
        foreach node $edges {
            set key [string tolower $node]
            if {![dict exists $rails $key]} {
                dict set pins [dict get $ports $key name] 1
            }
        }
    }

    # domain of each input pin from its first stage
    set result {}
    foreach pin [lsort [dict keys $pins]] {
        set direction [dict get $ports [string tolower $pin] direction]
        if {$direction eq ""} {
            copadscan::fail netlist "[dict get $flat top]: port $pin has no direction, so the cone cannot tell an input from an output"
        }
        if {$direction ne "I"} {
            continue
        }
        dict set result $pin [Domain $pin $resistors $channels $gated $stops $rails]
    }
    return $result
}

proc copadscan::netlist::Domain {pin resistors channels gated stops rails} {
    lassign [Block [list $pin] $resistors [dict remove $stops [string tolower $pin]]] reached

    set supplies {}
    foreach net $reached {
        if {![dict exists $gated $net]} {
            continue
        }
        foreach device [dict get $gated $net] {
            lassign [dict get $device nodes] drain gate source
            lassign [Block [list $drain $source] $channels $stops] inner edges
            foreach edge $edges {
                set key [string tolower $edge]
                if {[dict exists $rails $key] && [dict get $rails $key] > 0} {
                    dict set supplies $edge [dict get $rails $key]
                }
            }
        }
    }
    if {[dict size $supplies] == 0} {
        copadscan::fail netlist "input $pin: no device gated by it reaches a positive rail"
    }

    # lowest rail first, by name among equal voltages
    set ordered {}
    foreach {rail volts} [lsort -stride 2 -index 1 -real [lsort -stride 2 -index 0 $supplies]] {
        lappend ordered $rail
    }
    set first [lindex $ordered 0]
    set domain core
    if {[dict get $supplies $first] > 2.5} {
        set domain hv
    }
    return [dict create domain $domain first_rail $first rails $ordered]
}
