#!/usr/bin/env tclsh
# noise_top.tcl -- post script of the noise bench: the largest contributors.
# Reads DIR/noise_contrib.txt (ngspice's "print all" of the integrated-noise plot: one
# "name = value" line a generator, output-referred rms volts) and prints the eight
# largest as shares of the total output noise power, as text lines (not figures).
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set f [open [file join $dir noise_contrib.txt] r]
set rows {}
set total {}
foreach line [split [read $f] "\n"] {
    if {![regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name v]} continue
    if {![string is double -strict $v]} continue
    if {$name eq "onoise_total"} { set total $v; continue }
    if {[string match onoise_* $name]} { lappend rows [list $name $v] }
}
close $f
if {$total eq {} || $total <= 0} { puts "noise_top: no onoise_total in the file"; exit 1 }
puts "largest noise contributors (share of output noise power):"
foreach r [lrange [lsort -real -decreasing -index 1 $rows] 0 7] {
    puts [format "  %-60s %5.1f %%" [lindex $r 0] [expr {100.0 * ([lindex $r 1] / $total) ** 2}]]
}
