#!/usr/bin/env tclsh
# comp1curve.tcl -- post script of the comp1curve bench (COMP1's firing time against amplitude).
# Reads DIR/c1c_th.dat and DIR/c1c_<mV>.dat.  The edge's start t0 is the input's 50 %
# crossing less half the 10 ns edge (the source is a linear ramp).  Prints
#   vth_eff_mv           COMP1's effective rising threshold, input-referred (DC sweep)
#   fire_A_ns            c1's first rise through dvdd/2 (avdd = dvdd in every corner) after t0
#   walk_A_ns            fire_A - fire_600, COMP1's own walk against the 600 mV pulse
#   eq_A_ns, eq_eff_A_ns the peaking-time walk equation, (Vth/A - Vth/600) * 10 ns, with
#                        Vth = 5 mV and with the effective threshold
#   comp1_walk_ns        walk_20, as the comp1walk bench prints it
# and writes DIR/comp1curve.txt (A walk eq eq_eff, ns) for the datasheet's plot.
source [file join [file dirname [info script]] walk.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set amps {20 30 50 70 100 150 200 300 400 500 600}
set T 10e-9
if {[catch {
    set f [open [file join $dir c1c_th.dat] r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set cols [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach c {vin c1 dvdd} { set ix($c) [lsearch -exact $cols $c]; if {$ix($c) < 0} { error "c1c_th.dat: no column $c" } }
    set vth {}
    set prev {}
    foreach line [lrange $lines 1 end] {
        set v [regexp -all -inline {\S+} $line]
        set x [lindex $v $ix(vin)]
        set a [expr {[lindex $v $ix(c1)] - [lindex $v $ix(dvdd)] / 2.0}]
        if {$prev ne {} && [lindex $prev 1] < 0 && $a >= 0} {
            lassign $prev x0 a0
            set vth [expr {$x0 + ($x - $x0) * $a0 / ($a0 - $a)}]
            break
        }
        set prev [list $x $a]
    }
    if {$vth eq {}} { error "c1 does not rise in the DC sweep" }
    foreach a $amps {
        set d [walk::read_dat_cols [file join $dir c1c_$a.dat] {time vin c1 dvdd}]
        set t [dict get $d time]
        set vin [dict get $d vin]
        set hi [tcl::mathfunc::max {*}$vin]
        set x [walk::crossings $t $vin [expr {$hi / 2.0}]]
        if {[llength $x] == 0} { error "c1c_$a.dat: no input pulse" }
        set t0 [expr {[lindex $x 0 0] - $T / 2}]
        set r {}
        foreach e [walk::crossings $t [dict get $d c1] [walk::half [dict get $d dvdd]]] {
            if {[lindex $e 1] == 1 && [lindex $e 0] > $t0} { lappend r [lindex $e 0] }
        }
        if {[llength $r] == 0} { error "c1c_$a.dat: c1 does not rise" }
        set fire($a) [expr {[lindex $r 0] - $t0}]
    }
} err]} { puts "comp1curve: no figure ($err)"; exit 1 }
puts [format "vth_eff_mv = %.3f" [expr {$vth * 1e3}]]
set out [open [file join $dir comp1curve.txt] w]
puts $out "# A_mV walk_ns eq_5mV_ns eq_eff_ns fire_ns"
foreach a $amps {
    set w [expr {($fire($a) - $fire(600)) * 1e9}]
    set eq [expr {(5.0 / $a - 5.0 / 600) * $T * 1e9}]
    set eqe [expr {($vth * 1e3 / $a - $vth * 1e3 / 600) * $T * 1e9}]
    puts [format "fire_%s_ns = %.4f" $a [expr {$fire($a) * 1e9}]]
    puts [format "walk_%s_ns = %.4f" $a $w]
    puts [format "eq_%s_ns = %.4f" $a $eq]
    puts [format "eq_eff_%s_ns = %.4f" $a $eqe]
    puts $out [format "%s %.4f %.4f %.4f %.4f" $a $w $eq $eqe [expr {$fire($a) * 1e9}]]
}
close $out
puts [format "comp1_walk_ns = %.4f" [expr {($fire(20) - $fire(600)) * 1e9}]]
