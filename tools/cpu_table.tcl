#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------
# cpu_table.tcl -- CPU minutes of each bench and fault of sign-off runs
# ----------------------------------------------------------------------------------------
# Usage: tclsh tools/cpu_table.tcl RUNNAME RUNDIR... > table.md
#
# signoff runs every tool on one core and writes its log as the tool starts (after it has
# its core) and until it ends, so a log's birth-to-last-write time is that run's CPU time.
# Birth times come from GNU stat (%W); a file system without them fails the script.  The
# model bench runs four ngspice at once and prints its own CPU time (log_cpu below).

# ---- one log's seconds ----
proc log_seconds {path} {
    lassign [exec stat -c {%W %Y} $path] born last
    if {$born <= 0} { error "$path: the file system keeps no birth time" }
    return [expr {$last - $born}]
}

# ---- one log's CPU seconds ----
# A command bench that runs several processes at once (the model bench) prints its own
# CPU time, children included, as "cpu_total_s = S": that figure stands for its log.
proc log_cpu {path} {
    set f [open $path]; set text [read $f]; close $f
    if {[regexp -line {^cpu_total_s = ([0-9.]+)$} $text -> s]} { return $s }
    return [log_seconds $path]
}

# ---- the group a log belongs to ----
# spec/BENCH/WHERE/x.log   -> bench BENCH, corner = WHERE's first word
# faults/NAME/...          -> fault NAME
# anything else            -> its first folder (cells, drc, lvs, pex)
proc group_of {config rel} {
    set parts [file split $rel]
    switch -- [lindex $parts 0] {
        spec {
            if {[llength $parts] < 4} { return {} }
            set where [lindex $parts 2]
            regexp {^([a-z]+_[a-z]+|tt)} $where -> where
            return [list "$config bench [lindex $parts 1]" $where]
        }
        faults { return [list "$config fault [lindex $parts 1]" {}] }
        default { return [list "$config [lindex $parts 0]" {}] }
    }
}

proc get_or_zero {d args} {
    expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : 0.0}
}
proc by_seconds {a b} {
    global seconds
    set x [dict get $seconds $a]
    set y [dict get $seconds $b]
    expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
}

lassign $argv runname
set roots [lrange $argv 1 end]
if {$runname eq "" || [llength $roots] == 0} {
    puts stderr "usage: cpu_table.tcl RUNNAME RUNDIR..."
    exit 2
}

# ---- sum the logs of every run folder ----
set seconds [dict create]
set runs [dict create]
set corners [dict create]
set total 0.0
if {[catch {
    foreach root $roots {
        if {![file isdirectory $root]} { error "no run folder $root" }
        set config [file tail $root]
        set logs [split [string trim [exec find $root -name *.log.cmd]] \n]
        if {[llength $logs] == 0} { error "$root holds no tool log" }
        foreach cmd $logs {
            set log [string range $cmd 0 end-4]
            if {![file exists $log]} { error "$cmd has no log beside it" }
            set rel [string range $log [string length $root]+1 end]
            set group [group_of $config $rel]
            if {$group eq {}} continue
            lassign $group key where
            set s [log_cpu $log]
            dict incr runs $key
            dict set seconds $key [expr {[get_or_zero $seconds $key] + $s}]
            if {$where ne {}} {
                dict set corners $key $where [expr {[get_or_zero $corners $key $where] + $s}]
            }
            set total [expr {$total + $s}]
        }
    }
} err]} {
    puts stderr "cpu_table: $err"
    exit 1
}

# ---- table, largest first ----
puts "CPU time of $runname, from the birth and last write of each tool's log (one core a run; the model bench's own count of its CPU, its four transistor decks running at once)."
puts ""
puts "| Bench, fault or check | Runs | CPU minutes | By corner (minutes) |"
puts "|---|---:|---:|---|"
foreach key [lsort -decreasing -command by_seconds [dict keys $seconds]] {
    set by {}
    if {[dict exists $corners $key]} {
        dict for {c s} [dict get $corners $key] { lappend by [format "%s %.1f" $c [expr {$s / 60.0}]] }
    }
    puts [format "| %s | %d | %.1f | %s |" $key [dict get $runs $key] [expr {[dict get $seconds $key] / 60.0}] [join $by {, }]]
}
puts [format "| total | | %.1f | on 2 cores at least %.0f minutes, on 8 at least %.0f |" \
    [expr {$total / 60.0}] [expr {$total / 120.0}] [expr {$total / 480.0}]]
