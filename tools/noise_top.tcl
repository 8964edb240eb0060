#!/usr/bin/env tclsh
# noise_top.tcl -- post script of the noise bench: the largest contributors.
# Reads DIR/noise_contrib.txt (ngspice's "print all" of the integrated-noise plot) and
# sums, for each device, the input-referred rms noise that ngspice reports for it
# (inoise_total.m.<instance>.<model> for a MOS; inoise_total_r.<instance>.rbody and .rhead
# for a poly resistor).  Prints the ten largest in uV rms with their share of the total
# noise power, as text lines (not figures).
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set f [open [file join $dir noise_contrib.txt] r]
set total {}
foreach line [split [read $f] "\n"] {
    if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name v]} continue
    if {![string is double -strict $v]} continue
    if {$name eq "inoise_total"} { set total $v; continue }
    if {[regexp {^inoise_total\.m\.(.+)\.msky130_fd_pr__\w+$} $name -> inst]} {
        set p($inst) [expr {[info exists p($inst)] ? $p($inst) + $v * $v : $v * $v}]
    } elseif {[regexp {^inoise_total_r\.(.+)\.(rbody|rhead)$} $name -> inst]} {
        set p($inst) [expr {[info exists p($inst)] ? $p($inst) + $v * $v : $v * $v}]
    }
}
close $f
if {$total eq {} || $total <= 0 || ![array exists p]} { puts "noise_top: no contributions in the file"; exit 1 }
set rows {}
foreach k [array names p] { lappend rows [list $k $p($k)] }
puts "largest noise contributors, input-referred (uV rms, share of the total power):"
foreach r [lrange [lsort -real -decreasing -index 1 $rows] 0 9] {
    puts [format "  %-32s %7.1f uV %5.1f %%" [lindex $r 0] [expr {sqrt([lindex $r 1]) * 1e6}] [expr {100.0 * [lindex $r 1] / ($total * $total)}]]
}
