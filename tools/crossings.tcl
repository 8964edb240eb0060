#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------
# crossings.tcl -- tables of the crossings run for the review
# ----------------------------------------------------------------------------------------
# Usage: tclsh tools/crossings.tcl RUNDIR RUNNAME CORNER...
#   RUNDIR   the --out folder of `signoff sim crossings/crossings.toml ...` (make crossings)
#   RUNNAME  words naming the run
# Writes markdown to stdout.  Exits 1 after the tables when a figure is missing.

source [file join [file dirname [info script]] specs.tcl]

lassign $argv rundir runname
set corners [lrange $argv 2 end]
if {$rundir eq "" || [llength $corners] == 0} {
    puts stderr "usage: crossings.tcl RUNDIR RUNNAME CORNER..."
    exit 2
}

# ---- corner definitions ----
set defs [dict merge [corner_defs signoff/fandcf.limits.toml] [corner_defs crossings/crossings.toml]]

# ---- figures: bench -> corner -> name -> value ----
proc figures {dir} {
    set out [dict create]
    foreach log {run.log post.log} {
        set path [file join $dir $log]
        if {![file exists $path]} continue
        set f [open $path]
        foreach line [split [read $f] \n] {
            if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*(from=.*|at=.*)?$} $line -> name value]
                    && [string is double -strict $value]} {
                dict set out $name $value
            }
        }
        close $f
    }
    return $out
}

set missing {}
proc fig {bench corner name {fmt %.1f}} {
    global rundir missing
    set d [figures [file join $rundir spec $bench $corner]]
    if {![dict exists $d $name]} {
        lappend missing "$bench.$name at $corner"
        return "no figure"
    }
    return [format $fmt [dict get $d $name]]
}

# the least headroom margin's device and state, from the post script's listing
proc headroom_worst {corner} {
    global rundir missing
    set path [file join $rundir spec headroom $corner post.log]
    if {![file exists $path]} { lappend missing "headroom listing at $corner"; return "no listing" }
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line {^\s+(x\S+)\s+(idle|pos|neg)\s+([-0-9.]+)\s} $text -> dev state margin]} {
        lappend missing "headroom listing at $corner"
        return "no listing"
    }
    lassign [split [string range $dev 1 end] .] block device
    set block [string map {comp1 COMP1 comp2 COMP2} $block]
    return "[format %.1f $margin] ($block [string toupper $device], $state)"
}

# ---- row values of the run: row -> corner -> value ----
set values [dict create]
set csvpath [file join $rundir spec values.csv]
if {[file exists $csvpath]} {
    set f [open $csvpath]
    gets $f
    while {[gets $f line] >= 0} {
        lassign [split $line ,] row where value
        if {$row ne ""} { dict set values $row $where $value }
    }
    close $f
} else {
    lappend missing "spec/values.csv"
}

# ---- table 1: the crossings ----
puts "The crossings run ($runname) puts each block's shortest bench at the crossings"
puts "of the specification's ranges. Table 1 gives each crossing."
puts ""
puts "| Crossing | Process | avdd (V) | dvdd (V) | T (C) | R and C |"
puts "|---|---|---:|---:|---:|---|"
foreach c $corners {
    if {![dict exists $defs $c]} { puts stderr "crossings: no corner $c"; exit 2 }
    set d [dict get $defs $c]
    set rc [expr {[dict get $d res] eq "typical" ? "typical" : "R [dict get $d res], C [dict get $d cap]"}]
    puts "| $c | [dict get $d process] | [dict get $d vdd] | [dict get $d dvdd] | [dict get $d temp] | $rc |"
}
puts ""

# ---- table 2: the figures ----
puts "Table 2 gives the main figures at each crossing. The headroom margin is the least"
puts "|Vds| - |Vdsat| over every saturated analog MOS, idle and at +/-600 mV, with its device"
puts "and state. Power is the power bench's average with one 600 mV pulse; standby and wake"
puts "come from the enable bench (en low, then en rising to the first settled OUT edge)."
puts ""
puts "| Crossing | Walk (ps) | Headroom margin (mV) | Arm margin (ns) | c2 ready (ns) | Power (mW) | inamp tail (V) | alpha | COMP1 delay, 20 mV (ns) | tau (ns) | Bias started | Standby (uA) | Wake (us) |"
puts "|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
foreach c $corners {
    set cells [list \
        [fig walk $c walk_ps] \
        [headroom_worst $c] \
        [fig arming $c arm_margin_ns %.2f] \
        [fig arming $c c2_ready_ns %.2f] \
        [fig power $c power_mw %.2f] \
        [fig tail $c tail_min_v %.3f] \
        [fig alpha $c alpha %.3f] \
        [fig comp1 $c delay_20_ns %.2f] \
        [fig lattice $c tau_ns %.2f] \
        [fig startup $c bias_started %.0f] \
        [fig enable $c standby_ua %.3f] \
        [fig enable $c wake_us %.2f]]
    puts "| $c | [join $cells { | }] |"
}
puts ""

# ---- misses: every-corner rows, and the headroom rule everywhere ----
set rows [dict merge [specs signoff/fandcf.limits.toml] [specs signoff/fandcf.toml]]
set misses {}
dict for {name d} $rows {
    set everywhere [expr {![dict exists $d corners] && ![dict exists $d samples]
                          && ![dict exists $d at] && ![dict get $d stretch]}]
    if {!$everywhere && $name ni {headroom_margin power}} continue
    if {![dict exists $values $name]} continue
    foreach c $corners {
        if {![dict exists $values $name $c]} continue
        set v [dict get $values $name $c]
        if {([dict exists $d max] && $v > [dict get $d max]) || ([dict exists $d min] && $v < [dict get $d min])} {
            set lim [expr {[dict exists $d max] ? "at most [dict get $d max]" : "at least [dict get $d min]"}]
            lappend misses "| $c | `$name` | $v [dict get $d unit] | $lim [dict get $d unit] |"
        }
    }
}
puts "Table 3 lists every figure outside its row's limit at a crossing: the rows that hold at"
puts "every corner, the headroom rule, and power against its typical-corner limit."
puts ""
puts "| Crossing | Row | Value | Limit |"
puts "|---|---|---:|---|"
if {[llength $misses] == 0} { puts "| none | | | |" }
foreach line $misses { puts $line }

if {[llength $missing]} {
    puts stderr "crossings: missing [join $missing {, }]"
    exit 1
}
