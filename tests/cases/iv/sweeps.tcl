# Made-up sweeps of three columns for iv.test. Sourced, this file gives the
# currents; run with tclsh, it writes the sweep files and row-limit tables.
namespace eval ivcase {
    variable columns {
        ss {vddio 0.2 steps 20 scale 0.8}
        tt {vddio 0.3 steps 30 scale 1.0}
        ff {vddio 0.4 steps 40 scale 1.2}
    }
    variable sweep {-60 80}
}

# Currents into the pad at k steps of 10 mV, for VDDIO at v steps and a
# column scale s. The disabled current is flat from one step below VDDIO to
# one step above, so that both clamp tables extend flat past their ends.
proc ivcase::disabled {k v s} {
    if {$k < 0} {
        return [expr {2e-3 * $s * $k}]
    }
    if {$k <= $v - 1} {
        return [expr {1e-5 * $s * $k}]
    }
    set rail [expr {1e-5 * $s * ($v - 1)}]
    if {$k <= $v + 1} {
        return $rail
    }
    return [expr {$rail + 3e-3 * $s * ($k - $v - 1)}]
}

# Driver differences, bending to a tenth of their slope at VDDIO/2
proc ivcase::pulldown {k v s} {
    set knee [expr {$v / 2}]
    if {$k <= $knee} {
        return [expr {1e-3 * $s * $k}]
    }
    return [expr {1e-3 * $s * ($knee + ($k - $knee) / 10.0)}]
}

proc ivcase::pullup {x v s} {
    set knee [expr {$v / 2}]
    if {$x <= $knee} {
        return [expr {-2e-3 * $s * $x}]
    }
    return [expr {-2e-3 * $s * ($knee + ($x - $knee) / 10.0)}]
}

# Currents of the three states at k
proc ivcase::states {k v s} {
    set off [disabled $k $v $s]
    return [dict create \
        onhigh [expr {$off + [pullup [expr {$v - $k}] $v $s]}] \
        onlow [expr {$off + [pulldown $k $v $s]}] \
        disabled $off]
}

# Files

proc ivcase::write {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# wrdata writes the current out of the pad, the negative of ours.
proc ivcase::write_sweeps {folder} {
    variable columns
    variable sweep
    lassign $sweep first last
    dict for {column properties} $columns {
        file mkdir [file join $folder $column]
        foreach state {onhigh onlow disabled} {
            set text ""
            for {set k $first} {$k <= $last} {incr k} {
                set current [dict get [states $k [dict get $properties steps] [dict get $properties scale]] $state]
                append text [format "% .8e  % .8e \n" [expr {$k * 0.01}] [expr {-$current}]]
            }
            write [file join $folder $column $state.txt] $text
        }
    }
}

proc ivcase::write_rows {path count} {
    set text "# $count rows\nvoltage\ttt\n"
    for {set k 0} {$k < $count} {incr k} {
        append text [format "%.4f\t%.6e\n" [expr {$k * 0.01}] [expr {1e-4 * $k}]]
    }
    write $path $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    ivcase::write_sweeps $here
    ivcase::write_rows [file join $here rows100.tsv] 100
    ivcase::write_rows [file join $here rows101.tsv] 101
}
