package require tcltest 2.5
namespace import -force tcltest::*
package require copadscan

# Bad inputs a new user may try, each run as a command on a scratch copy of
# the project. Every case prints one line with its exit status and the first
# line of its message, and must end with the status and message given here.
# A case is added to the list below with the setup that plants its input.

set scratch [file join [temporaryDirectory] bad_inputs]
set kit_netlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]
set cell sky130_fd_io__top_gpiov2
set tclsh [info nameofexecutable]
set bad_cases [file join [file dirname [file normalize [info script]]] cases bad_inputs]

# The pad's layout extracted once, so that each copy's netlist step finds
# the .ext files in its cache instead of running magic again
set seed [file join $scratch seed]
file delete -force $seed
copadscan::spice::configure -build [file join $seed build]
set seed_spec [copadscan::pad::read [file join $copadscan::root pads $cell.tcl]]
copadscan::extract::netlists [dict get $seed_spec layout] [dict get $seed_spec mag_path] [file join $seed extraction]
set seed_cache [glob -directory [file join $seed build cache] extract-*]

# A fresh copy of the project's sources, with a pad spec copy.tcl that
# reads cases/copy.spice, a copy of the kit netlist
proc project {name} {
    set root [file join $::scratch $name]
    file delete -force $root
    file mkdir $root
    foreach folder {bin lib decks pads signoff} {
        file copy [file join $copadscan::root $folder] $root
    }
    file mkdir [file join $root build cache]
    foreach entry $::seed_cache {
        file copy $entry [file join $root build cache]
    }
    set spec [copadscan::read_file [file join $root pads $::cell.tcl]]
    regsub -line {^netlist .*$} $spec {netlist cases/copy.spice} spec
    copadscan::write_file [file join $root pads copy.tcl] $spec
    file mkdir [file join $root cases]
    file copy $::kit_netlist [file join $root cases copy.spice]
    return $root
}

# Exit status and output of a command run in a project root
proc attempt {root command} {
    set here [pwd]
    cd $root
    try {
        set code [catch {exec {*}$command 2>@1} output options]
    } finally {
        cd $here
    }
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    } else {
        set status 0
    }
    return [list $status $output]
}

proc copadscan_command {args} {
    return [list $::tclsh bin/copadscan {*}$args]
}

proc edit {path from to} {
    set text [copadscan::read_file $path]
    set at [string first $from $text]
    if {$at < 0} {
        error "$path holds no '$from'"
    }
    copadscan::write_file $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# Drive modes and the sensitisation table of gpiov2 in a scratch build,
# after the netlist step of the pad spec copy
proc built_tables {root} {
    attempt $root [copadscan_command netlist pads/copy.tcl]
    set build [file join $root build $::cell]
    file copy [file join $::bad_cases gpiov2_modes.tsv] [file join $build modes.tsv]
    file copy [file join $copadscan::root reports $::cell.sensitisation.tsv] [file join $build sensitisation.tsv]
}

# The job script of the cases, on the divider deck
proc job_command {root action} {
    return [list $::tclsh [file join $::bad_cases job.tcl] $root [file join $::bad_cases divider.sp] op $action]
}

# The log of the one cache entry, rewritten from its text
proc cut_log {root script} {
    set log [glob [file join $root build cache * ngspice.log]]
    set text [copadscan::read_file $log]
    copadscan::write_file $log [apply [list text $script] $text]
}

# A netlist cut inside the pad's own subcircuit
proc truncate {path} {
    set text [copadscan::read_file $path]
    set at [string first ".SUBCKT $::cell " $text]
    if {$at < 0} {
        error "$path has no subcircuit $::cell"
    }
    copadscan::write_file $path [string range $text 0 [expr {$at + 2000}]]
}

# A kit whose gpiov2 Liberty at tt is a copy with one value changed; the
# rest of the kit is linked in place
proc planted_kit {root from to} {
    set kit [file join $root kit]
    set fd_io [file join $kit sky130A libs.ref sky130_fd_io]
    file mkdir [file join $fd_io lib]
    file link -symbolic [file join $kit sky130A libs.tech] [file join $::env(PDK_ROOT) sky130A libs.tech]
    file link -symbolic [file join $fd_io spice] [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io spice]
    foreach condition {tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00 ff_ff_n40C_1v95_5v50} {
        set name ${::cell}_$condition.lib
        file copy [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_io lib $name] [file join $fd_io lib $name]
    }
    edit [file join $fd_io lib ${::cell}_tt_tt_025C_1v80_3v30.lib] $from $to
    return $kit
}

# Cases: name, setup script (with root, the project copy), command, exit
# status, message (glob), and paths under the root that must not exist after
set cases {
    truncated_netlist {
        truncate [file join $root cases copy.spice]
    } {copadscan_command netlist pads/copy.tcl} 1
    {copadscan netlist: */cases/copy.spice:*: .SUBCKT * not closed by end of file}
    {build/sky130_fd_io__top_gpiov2/netlist}

    step_after_failed_netlist {
        attempt $root [copadscan_command netlist pads/copy.tcl]
        truncate [file join $root cases copy.spice]
        attempt $root [copadscan_command netlist pads/copy.tcl]
    } {copadscan_command sensitise pads/copy.tcl --corner tt} 1
    {copadscan sensitise: */build/sky130_fd_io__top_gpiov2/netlist/sources.tsv: no such file, so the netlist step has not run on this build; run bin/copadscan netlist pads/copy.tcl}
    {build/sky130_fd_io__top_gpiov2/tt/figures.tsv}

    netlist_changed_after_netlist_step {
        attempt $root [copadscan_command netlist pads/copy.tcl]
        set path [file join $root cases copy.spice]
        copadscan::write_file $path "[copadscan::read_file $path]* one more comment\n"
    } {copadscan_command sensitise pads/copy.tcl --corner tt} 1
    {copadscan sensitise: the prepared netlist in */netlist was made from other inputs than the pad spec names now:
  */cases/copy.spice has sha256 *, and the netlist step read */cases/copy.spice with sha256 *
run bin/copadscan netlist pads/copy.tcl}
    {}

    garbled_mult {
        edit [file join $root cases copy.spice] "mult=1 sa=0.265" "mult=(1 sa=0.265"
    } {copadscan_command netlist pads/copy.tcl} 1
    {copadscan netlist: */cases/copy.spice:*: parameter mult of * is '(1', not a number, a name or an expression in braces or quotes}
    {build/sky130_fd_io__top_gpiov2/netlist}

    garbled_width {
        edit [file join $root cases copy.spice] "w=3.0 l=0.6 mult=1" "w=(3.0 l=0.6 mult=1"
    } {copadscan_command netlist pads/copy.tcl} 1
    {copadscan netlist: */cases/copy.spice:*: parameter w of * is '(3.0', not a number, a name or an expression in braces or quotes}
    {build/sky130_fd_io__top_gpiov2/netlist}

    full_disk {
    } {list bash -c "ulimit -f 64; trap '' XFSZ; exec $::tclsh bin/copadscan netlist pads/copy.tcl"} 1
    {copadscan netlist: cannot write */build/sky130_fd_io__top_gpiov2/netlist.partial*/extract/ext from the cache: error copying "*" to "*": file too large}
    {build/sky130_fd_io__top_gpiov2/netlist}

    liberty_temperature_against_condition {
        set kit [planted_kit $root "nom_temperature : 25.000000;" "nom_temperature : 125.000000;"]
        edit [glob [file join $kit sky130A libs.ref sky130_fd_io lib *tt_tt*]] "temperature : 25.000000;" "temperature : 125.000000;"
    } {list env PDK_ROOT=[file join $root kit] {*}[copadscan_command netlist pads/sky130_fd_io__top_gpiov2.tcl]} 1
    {copadscan netlist: */sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib:*: nom_temperature is 125.0, but condition tt_tt_025C_1v80_3v30 gives temperature 25.0 C}
    {build/sky130_fd_io__top_gpiov2/netlist}

    liberty_voltage_against_voltage_map {
        planted_kit $root "\tvoltage : 1.800000;" "\tvoltage : 3.300000;"
    } {list env PDK_ROOT=[file join $root kit] {*}[copadscan_command netlist pads/sky130_fd_io__top_gpiov2.tcl]} 1
    {copadscan netlist: */sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib:*: operating_conditions * voltage is 3.3, but condition tt_tt_025C_1v80_3v30 gives VCCD 1.8 V}
    {build/sky130_fd_io__top_gpiov2/netlist}

    empty_pdk_root {
    } {list env PDK_ROOT= {*}[copadscan_command netlist pads/sky130_fd_io__top_gpiov2.tcl]} 1
    {copadscan netlist: pads/sky130_fd_io__top_gpiov2.tcl: netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice needs PDK_ROOT, which is empty}
    {}

    bare_corner {
    } {copadscan_command sensitise pads/sky130_fd_io__top_gpiov2.tcl --corner} 1
    {copadscan sensitise: --corner needs a value
usage: *}
    {}

    unknown_corner {
    } {copadscan_command sensitise pads/sky130_fd_io__top_gpiov2.tcl --corner tt,zz} 1
    {copadscan sensitise: --corner zz matches no column or process of pads/sky130_fd_io__top_gpiov2.tcl, which has the columns typ, min, max and the processes tt, ss, ff}
    {}

    jobs_without_value {
    } {copadscan_command sensitise pads/sky130_fd_io__top_gpiov2.tcl --jobs} 1
    {copadscan sensitise: --jobs needs a value
usage: *}
    {}

    pending_row_in_upper_case {
        copadscan::write_file [file join $root pending] "copadscan:spec:IV_Error  6% at ss\nx:IV.ERROR_PCT  open\n"
    } {copadscan_command check-pending pending} 1
    {copadscan check-pending: an accuracy figure stands on the pending list:
pending:1: copadscan:spec:IV_Error  6% at ss
pending:2: x:IV.ERROR_PCT  open}
    {}

    log_cut_in_exponent {
        attempt $root [job_command $root run]
        cut_log $root {string range $text 0 [expr {[string first E-09 $text] + 2}]}
    } {job_command $root run} 0
    {cache entry */build/cache/* (divider case) is damaged, removed, and its deck runs again:
  ngspice.log differs from its digest
{op {vb 1.8 ia -1.8E-09}}}
    {}

    empty_log {
        attempt $root [job_command $root run]
        cut_log $root {list}
    } {job_command $root run} 0
    {cache entry */build/cache/* (divider case) is damaged, removed, and its deck runs again:
  ngspice.log differs from its digest
{op {vb 1.8 ia -1.8E-09}}}
    {}

    run_folder_in_use {
        lassign [attempt $root [job_command $root prepare]] - rundir
        copadscan::write_file $rundir.lock [dict create host [info hostname] pid [pid] \
            start [copadscan::spice::Process_start [pid]] since 2026-12-21T00:00:00Z label {divider case}]\n
    } {copadscan_command run-deck [glob -type d [file join $root build runs *]]} 1
    {copadscan run-deck: */build/runs/* (divider case) is in use by process * on * since 2026-12-21T00:00:00Z; another copadscan is running decks in this build folder, so run this step again when it has ended}
    {}

    sample_entry_without_slow {
        set spec [file join $root pads copy.tcl]
        set text [copadscan::read_file $spec]
        regsub {sample \{.*\}\n?$} $text "sample {\n    {DM\[2\] 1 DM\[1\] 1 DM\[0\] 0}\n}\n" text
        copadscan::write_file $spec $text
        built_tables $root
    } {copadscan_command iv pads/copy.tcl --modes sample} 1
    {copadscan iv: pads/copy.tcl: sample entry {DM\[2\] 1 DM\[1\] 1 DM\[0\] 0} gives no level for SLOW}
    {}

    limit_inf {
        edit [file join $root signoff copadscan.limits.toml] "figure = \"iv.error_pct\"\nmax = 5" "figure = \"iv.error_pct\"\nmax = inf"
    } {copadscan_command iv pads/copy.tcl --modes sample} 1
    {copadscan iv: */signoff/copadscan.limits.toml: spec row iv_error has max = inf, not a finite number greater than zero}
    {}

    limit_nan {
        edit [file join $root signoff copadscan.limits.toml] "figure = \"iv.window_error_pct\"\nmax = 5" "figure = \"iv.window_error_pct\"\nmax = nan"
    } {copadscan_command iv pads/copy.tcl --modes sample} 1
    {copadscan iv: */signoff/copadscan.limits.toml: spec row iv_window has max = nan, not a finite number greater than zero}
    {}

    limit_negative {
        edit [file join $root signoff copadscan.limits.toml] "figure = \"iv.error_pct\"\nmax = 5" "figure = \"iv.error_pct\"\nmax = -1"
    } {copadscan_command iv pads/copy.tcl --modes sample} 1
    {copadscan iv: */signoff/copadscan.limits.toml: spec row iv_error has max = -1, not a finite number greater than zero}
    {}

    limits_garbled {
        edit [file join $root signoff copadscan.limits.toml] "figure = \"iv.error_pct\"\nmax = 5" "figure = \"iv.error_pct\"\nmax = = 5"
    } {copadscan_command iv pads/copy.tcl --modes sample} 1
    {copadscan iv: */signoff/copadscan.limits.toml: not valid TOML: * (at line *, column *)}
    {}

    pending_key_before_no_break_space {
        copadscan::write_file [file join $root pending] "copadscan:spec:iv_error\u00a0open at ss\n"
    } {copadscan_command check-pending pending} 1
    {copadscan check-pending: an accuracy figure stands on the pending list:
pending:1: copadscan:spec:iv_error*open at ss}
    {}

    iv_after_one_corner {
        attempt $root [copadscan_command netlist pads/sky130_fd_io__top_gpiov2.tcl]
        copadscan::write_file [file join $root build $::cell tt figures.tsv] "polarity_mismatches\t0\n"
    } {copadscan_command iv pads/sky130_fd_io__top_gpiov2.tcl --modes sample} 1
    {copadscan iv: */build/sky130_fd_io__top_gpiov2/sensitisation.tsv: no such file; the sensitiser has results at tt, but only a run of every corner writes this file, and the corners already run come from the cache: run bin/copadscan sensitise pads/sky130_fd_io__top_gpiov2.tcl}
    {}

    report_after_one_corner {
        attempt $root [copadscan_command netlist pads/sky130_fd_io__top_gpiov2.tcl]
        copadscan::write_file [file join $root build $::cell tt figures.tsv] "polarity_mismatches\t0\n"
    } {copadscan_command report pads/sky130_fd_io__top_gpiov2.tcl} 1
    {copadscan report: */build/sky130_fd_io__top_gpiov2/sensitisation.tsv: no such file; the sensitiser has results at tt, but only a run of every corner writes this file, and the corners already run come from the cache: run bin/copadscan sensitise pads/sky130_fd_io__top_gpiov2.tcl}
    {build/sky130_fd_io__top_gpiov2/report.md}
}

set number 0
foreach {name setup command status message absent} $cases {
    incr number
    test bad_inputs-1.$number "bad input $name" -body {
        set root [project $name]
        apply [list root $setup] $root
        lassign [attempt $root [eval $command]] got output
        puts "bad input $name: exit $got: [lindex [split $output \n] 0]"
        set left [lmap path $absent {expr {[file exists [file join $root $path]] ? $path : [continue]}}]
        set temporary [glob -nocomplain -directory [file join $root build $cell] *.partial* */*.tmp*]
        list $got [string match $message $output] $left $temporary
    } -result [list $status 1 {} {}]
}

file delete -force $scratch
cleanupTests
