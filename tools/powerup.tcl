#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------------------
# powerup.tcl -- output and monitor edges during power-up
# ---------------------------------------------------------------------------------------
source [file join [file dirname [info script]] walk.tcl]

namespace eval powerup {
    # the deck's cases, by split
    variable cases {0 {100 1000 10000} 1 {avdd_first dvdd_first ibias_late}}
    # under 0.4 V of dvdd no gate of the driver switches, so no crossing is counted there
    variable vmin 0.4
    variable cols {time avdd dvdd out c1m c2m bg vin}
}

# ---- edges ----
# Levels for the logic outputs: dvdd/2, or out of reach where dvdd < vmin.  An output that
# is already high when dvdd reaches vmin counts as a rising edge.
proc powerup::levels {dvdd} {
    variable vmin
    set lev {}
    foreach v $dvdd { lappend lev [expr {$v >= $vmin ? $v / 2.0 : 1e9}] }
    return $lev
}

proc powerup::rises {t y lev tfrom tto} {
    set n 0
    foreach e [walk::crossings $t $y $lev] {
        lassign $e tc dir
        if {$dir == 1 && $tc >= $tfrom && $tc < $tto} { incr n }
    }
    return $n
}

# ---- one case ----
# Returns a dict: tp (the pulse's start), out, c1m, c2m (rising edges before it), pulse
# (OUT's rising edges from it to the end), peak (OUT's highest value before it), bg (bg's
# first rise or {}).
proc powerup::one {path} {
    variable cols
    set d [walk::read_dat_cols $path $cols]
    foreach c $cols { set $c [dict get $d $c] }
    set x [walk::crossings $time $vin 0.001]
    if {[llength $x] == 0 || [lindex $x 0 1] != 1} { error "$path: no pulse" }
    set tp [lindex $x 0 0]
    set lev [levels $dvdd]
    set tend [lindex $time end]
    if {$tend - $tp < 50e-9} { error "$path: run ends before the pulse is over" }
    set r [dict create tp $tp]
    foreach s {out c1m c2m} { dict set r $s [rises $time [set $s] $lev 0 $tp] }
    dict set r pulse [rises $time $out $lev $tp [expr {$tend + 1}]]
    set peak 0.0
    foreach ti $time o $out {
        if {$ti >= $tp} break
        if {$o > $peak} { set peak $o }
    }
    dict set r peak $peak
    set b {}
    foreach e [walk::crossings $time $bg $lev] {
        if {[lindex $e 1] == 1} { set b [lindex $e 0]; break }
    }
    dict set r bg $b
    return $r
}

# ---- a run folder ----
# pu_cases.txt names the deck's cases; returns a dict case -> one's dict, plus worst:
# the most edges before the pulse of each output, and the least and most pulse edges.
proc powerup::measure {dir} {
    set f [open [file join $dir pu_cases.txt] r]
    set ids [regexp -all -inline {\S+} [read $f]]
    close $f
    set names {}
    if {$ids eq {100 1000 10000}} {
        set names $ids
    } elseif {$ids eq {1 2 3}} {
        set names {avdd_first dvdd_first ibias_late}
    } else { error "pu_cases.txt: unknown cases ($ids)" }
    set res [dict create cases $names]
    set w [dict create out 0 c1m 0 c2m 0 pmin Inf pmax -Inf]
    foreach c $names {
        set r [one [file join $dir pu_$c.dat]]
        dict set res $c $r
        foreach s {out c1m c2m} { dict set w $s [expr {max([dict get $w $s], [dict get $r $s])}] }
        dict set w pmin [expr {min([dict get $w pmin], [dict get $r pulse])}]
        dict set w pmax [expr {max([dict get $w pmax], [dict get $r pulse])}]
    }
    dict set res worst $w
    return $res
}

proc powerup::main {argv} {
    if {[walk::post_measure powerup powerup::measure $argv res]} { return 1 }
    foreach c [dict get $res cases] {
        set r [dict get $res $c]
        puts "out_edges_ramp_$c = [dict get $r out]"
        puts "c1_mon_edges_ramp_$c = [dict get $r c1m]"
        puts "c2_mon_edges_ramp_$c = [dict get $r c2m]"
        puts [format "out_peak_ramp_%s_mv = %.1f" $c [expr {[dict get $r peak] * 1e3}]]
        if {[dict get $r bg] ne {}} {
            puts [format "bg_rise_%s_ns = %.1f" $c [expr {[dict get $r bg] * 1e9}]]
        } else { puts "case $c: bg never rises" }
        puts [format "pulse_at_%s_ns = %.1f" $c [expr {[dict get $r tp] * 1e9}]]
        puts "pulse_edges_$c = [dict get $r pulse]"
    }
    set w [dict get $res worst]
    puts "out_edges_ramp = [dict get $w out]"
    puts "c1_mon_edges_ramp = [dict get $w c1m]"
    puts "c2_mon_edges_ramp = [dict get $w c2m]"
    puts "pulse_edges_min = [dict get $w pmin]"
    puts "pulse_edges_max = [dict get $w pmax]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [powerup::main $argv]
}
