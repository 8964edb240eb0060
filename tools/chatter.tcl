#!/usr/bin/env tclsh
# chatter.tcl -- post script of the chatter bench (review finding R9).
# Reads DIR/chatter.dat (time vin out dvdd), cuts it into 100 ns windows, one pulse each,
# and prints pulses, edges_per_pulse_min and edges_per_pulse_max (rising OUT edges
# through dvdd/2 in a window).  Exits 1, printing no figure, on a short or unreadable file.
source [file join [file dirname [info script]] walk.tcl]
set period 100e-9
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
if {[catch {
    set d [walk::read_dat_cols [file join $dir chatter.dat] {time vin out dvdd}]
    set t [dict get $d time]
    set n [expr {int(floor([lindex $t end] / $period + 1e-6))}]
    if {$n < 20} { error "only $n whole pulses in the file" }
    for {set k 0} {$k < $n} {incr k} { set cnt($k) 0 }
    foreach e [walk::crossings $t [dict get $d out] [walk::half [dict get $d dvdd]]] {
        if {[lindex $e 1] != 1} continue
        set k [expr {int(floor([lindex $e 0] / $period))}]
        if {$k < $n} { incr cnt($k) }
    }
    set lo 1e9; set hi -1
    for {set k 0} {$k < $n} {incr k} { set lo [expr {min($lo, $cnt($k))}]; set hi [expr {max($hi, $cnt($k))}] }
} r]} { puts "chatter: no figure ($r)"; exit 1 }
puts "pulses = $n"
puts "edges_per_pulse_min = $lo"
puts "edges_per_pulse_max = $hi"
