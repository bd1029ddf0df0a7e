package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

# Setup
set cases [file join [file dirname [file normalize [info script]]] cases extract]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] copadscan-extract-[pid]]
file delete -force $scratch
file mkdir $scratch
copadscan::spice::configure -build [file join $scratch build] -jobs 2

proc case {name} {
    return [file join $::cases $name]
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    copadscan::write_file $path $text
    return $path
}

# Layout files

test extract-1.1 {a cell's .mag files through its use lines, each read once, in name order} -body {
    set mags [copadscan::extract::mag_files top [list [case kit]]]
    list [dict keys $mags] [file tail [dict get $mags leaf]]
} -result {{leaf middle top} leaf.mag}

test extract-1.2 {the first folder that holds a cell gives it} -body {
    set mags [copadscan::extract::mag_files top [list [case copy] [case kit]]]
    lmap name [dict keys $mags] {file tail [file dirname [dict get $mags $name]]}
} -result {copy copy copy}

test extract-1.3 {a cell that no folder holds fails naming it and its user} -body {
    copadscan::extract::mag_files orphan [list [case kit]]
} -returnCodes error -match glob -result {missing.mag: no such file in */kit, used by */orphan.mag}

test extract-1.4 {a garbled use line fails naming the file and line} -body {
    copadscan::extract::mag_files garbled [list [case kit]]
} -returnCodes error -match glob -result {*/garbled.mag:3: expected 'use CELL INSTANCE', not 'use leaf'}

# Cache key

test extract-2.1 {the key follows the contents of every .mag, not their paths} -body {
    set script [copadscan::extract::extract_script top {$search} {$ext}]
    set kitKey [copadscan::extract::key [copadscan::extract::mag_files top [list [case kit]]] 8.3.629 $script]
    set copyKey [copadscan::extract::key [copadscan::extract::mag_files top [list [case copy]]] 8.3.629 $script]
    set folder [file join $scratch changed]
    file mkdir $folder
    foreach name {top middle leaf} {
        file copy -force [case kit/$name.mag] $folder
    }
    copadscan::write_file [file join $folder leaf.mag] \
        [string map {{rect 0 0 100 100} {rect 0 0 100 102}} [copadscan::read_file [case kit/leaf.mag]]]
    set changedKey [copadscan::extract::key [copadscan::extract::mag_files top [list $folder]] 8.3.629 $script]
    list [expr {$kitKey eq $copyKey}] [expr {$kitKey eq $changedKey}]
} -result {1 0}

test extract-2.2 {the key follows magic's version and the script} -body {
    set mags [copadscan::extract::mag_files top [list [case kit]]]
    set script [copadscan::extract::extract_script top {$search} {$ext}]
    set base [copadscan::extract::key $mags 8.3.629 $script]
    list [expr {$base eq [copadscan::extract::key $mags 8.3.630 $script]}] \
        [expr {$base eq [copadscan::extract::key $mags 8.3.629 "$script\nextract no coupling"]}]
} -result {0 0}

# Tool and runs

test extract-3.1 {a magic that is not on PATH fails naming it} -setup {
    set saved $copadscan::extract::magic
    set copadscan::extract::magic magic-that-is-not-installed
} -body {
    copadscan::extract::version
} -cleanup {
    set copadscan::extract::magic $saved
} -returnCodes error -result {magic (magic-that-is-not-installed) is not on PATH}

test extract-3.2 {a layout that does not exist fails naming the file} -body {
    copadscan::extract::netlists [file join $cases kit nothere.mag] {} [file join $scratch nothere]
} -returnCodes error -match glob -result {*/kit/nothere.mag: no such file}

test extract-3.3 {a magic script that ends in an error fails naming magic, the script and the log} -body {
    set folder [file join $scratch failing]
    file mkdir $folder
    copadscan::extract::Run_magic "nosuchcommand now" $folder [file join $folder failing.log]
} -returnCodes error -match glob -result {magic on failing.tcl in */failing ended in an error (log */failing.log): *magic script error*}

test extract-3.4 {a .mag with a format error fails naming it} -body {
    set badFolder [file join $scratch badkit]
    file mkdir $badFolder
    file copy -force [case kit/leaf.mag] $badFolder
    copadscan::write_file [file join $badFolder top.mag] "magic\ntech sky130A\nmagscale 1 2\nuse leaf  leaf_0\n<< end >>\n"
    copadscan::extract::netlists [file join $badFolder top.mag] {} [file join $scratch badkit_out]
} -returnCodes error -match glob -result {magic on magic.tcl in */badkit_out/ext: File top contained format error (log */badkit_out/magic.log)}

test extract-3.5 {the cell is extracted into the build and not beside its .mag, then taken from the cache} -body {
    set copyFolder [file join $scratch kitcopy]
    file mkdir $copyFolder
    foreach name {top middle leaf} {
        file copy -force [case kit/$name.mag] $copyFolder
    }
    set first [copadscan::extract::netlists [file join $copyFolder top.mag] {} [file join $scratch small1]]
    set second [copadscan::extract::netlists [file join $copyFolder top.mag] {} [file join $scratch small2]]
    list [dict get $first cached] [dict get $second cached] [expr {[dict get $first key] eq [dict get $second key]}] \
        [llength [glob -nocomplain -directory $copyFolder *.ext]] \
        [file isfile [file join $scratch small2 ext top.ext]] [file isfile [dict get $second merged]]
} -result {0 1 1 0 1 1}

# Merged netlist

test extract-4.1 {floating and zero capacitors are dropped and counted, inline comments taken off} -body {
    set subckt [copadscan::extract::read_subckt [case merged.spice]]
    set cleaned [copadscan::extract::clean $subckt merged.spice]
    list [dict get $cleaned floating] [dict get $cleaned zero] \
        [lmap element [dict get $cleaned elements] {lindex $element 1 0}]
} -result {1 1 {X0 X1 X2 R0 C0 C3}}

test extract-4.2 {a capacitor value that is not a number fails naming the line} -body {
    set path [scratch_file badcap.spice ".subckt cell A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A B lots\n.ends\n"]
    copadscan::extract::clean [copadscan::extract::read_subckt $path] $path
} -returnCodes error -match glob -result {*/badcap.spice:3: capacitor value 'lots' is not a number}

test extract-4.3 {a continuation before any statement, an element outside the subcircuit and a missing .ends fail} -body {
    set results {}
    foreach {name text} {
        early.spice "+ A B\n.subckt cell A B\n.ends\n"
        outside.spice ".subckt cell A B\n.ends\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        open.spice ".subckt cell A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    } {
        catch {copadscan::extract::read_subckt [scratch_file $name $text]} message
        lappend results [file tail $message]
    }
    set results
} -result {{early.spice:1: continuation before any statement} {outside.spice:3: element outside the subcircuit} {open.spice: no complete .subckt}}

test extract-4.4 {ports follow the schematic's order by name} -body {
    copadscan::extract::port_order {B A VDD VSS} {A B VSS VDD} cell.spice
} -result {A B VSS VDD}

test extract-4.5 {a port missing on either side fails naming it} -body {
    set results {}
    foreach {extracted schematic} {{A B VDD} {A B VDD VSS} {A B VDD VSS X} {A B VDD VSS}} {
        catch {copadscan::extract::port_order $extracted $schematic cell.spice} message
        lappend results $message
    }
    set results
} -result {{cell.spice: ports of the schematic missing from the extraction: VSS} {cell.spice: ports of the extraction missing from the schematic: X}}

test extract-4.6 {a substitution replaces the model of the lines of its model and layout size only} -body {
    set subckt [copadscan::extract::read_subckt [case merged.spice]]
    set substitution {from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 layout {w 5.57 l 0.6}}
    lassign [copadscan::extract::substitute [dict get $subckt elements] [list $substitution] merged.spice] elements replaced
    list $replaced [lindex $elements 2 1]
} -result {{0 X2} {X2 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.57 l=0.6}}

test extract-4.7 {a substitution whose size is not in the extraction fails} -body {
    set subckt [copadscan::extract::read_subckt [case merged.spice]]
    set substitution {from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 layout {w 5.4 l 0.6}}
    copadscan::extract::substitute [dict get $subckt elements] [list $substitution] merged.spice
} -returnCodes error -result {merged.spice: no sky130_fd_pr__esd_nfet_g5v0d10v5 of w 5.4 l 0.6 in the extraction for the substitution by sky130_fd_pr__nfet_g5v0d10v5}

test extract-4.8 {a substitution whose layout size is not w and l fails} -body {
    set subckt [copadscan::extract::read_subckt [case merged.spice]]
    set substitution {from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 layout {w 5.57}}
    copadscan::extract::substitute [dict get $subckt elements] [list $substitution] merged.spice
} -returnCodes error -result {substitution by sky130_fd_pr__nfet_g5v0d10v5: layout 'w 5.57' is not w and l in um}

test extract-4.9 {the simulated netlist is cleaned, substituted and wrapped in the schematic's port order} -body {
    set substitution {from sky130_fd_pr__esd_nfet_g5v0d10v5 to sky130_fd_pr__nfet_g5v0d10v5 layout {w 5.57 l 0.6}}
    set result [copadscan::extract::simulated [case merged.spice] cell {A B VSS VDD} [list $substitution] 8.3.629]
    set lines [split [string trim [dict get $result text]] \n]
    list [lindex $lines 2] [llength $lines] [dict get $result devices] [dict get $result capacitors] [lindex $lines end]
} -result {{.subckt cell A B VSS VDD} 10 4 2 {.ends cell}}

# Merged lines against fingers

test extract-5.1 {parallel fingers of two widths merged into one line of fractional M keep their total W times M} -body {
    copadscan::extract::check_merge [case unmerged.spice] [case merged.spice]
} -result 4

test extract-5.2 {a finger dropped from the unmerged netlist fails naming its group} -body {
    set text [copadscan::read_file [case unmerged.spice]]
    set path [scratch_file dropped.spice [string map [list "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15\n" ""] $text]]
    copadscan::extract::check_merge $path [case merged.spice]
} -returnCodes error -match glob -result {*merged.spice keeps the total W*M of its fingers in */dropped.spice in 3 groups, not in 1: sky130_fd_pr__nfet_01v8 L=0.15 on A VSS VSS Y: fingers W*M 2.0, merged 3.75}

test extract-5.3 {a device without W fails naming the line} -body {
    set path [scratch_file now.spice ".subckt cell A B\nX0 A B A B sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n"]
    copadscan::extract::widths [copadscan::extract::read_subckt $path] $path
} -returnCodes error -match glob -result {*/now.spice:2: X0 has no w}

file delete -force $scratch
cleanupTests
