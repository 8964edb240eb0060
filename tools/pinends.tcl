#!/usr/bin/env tclsh
# pinends.tcl -- post script of the pinends bench (the pins at the ends of their ranges).
# Reads DIR/th_<case>.dat (DC sweep: scale vin c1 dvdd) and DIR/pin_<case>_<mV>.dat
# (time vin out c1d c2 dvdd m c1).  Prints, per case:
#   vth_eff_<case>_mv   COMP1's effective rising threshold, input-referred: the input where c1
#                       first rises through dvdd/2 in the DC sweep (cases nom, vthlo, vthhi)
#   c1_idle_<case>, out_idle_<case>: the states before the pulse (1 ns before the edge
#                       starts), 1 = above dvdd/2; c2_idle_<case>_v, c2's voltage there (c2
#                       idles near its trip point, which the AND's threshold judges, not dvdd/2)
#   m_idle_<case>_mv    the COMP2 input at idle
# and per amplitude A:
#   edges_<case>_A      OUT's rising dvdd/2 crossings from 5 ns before the edge starts to the end
#   edge_<case>_A_ps    the first one minus the input's 50 % crossing (as the walk bench)
#   shift_<case>_A_ps   that edge minus the nominal case's at the same amplitude
#   out_rise_<case>_A_ps each further OUT rise, after the input's 50 % crossing
#   c1_fire_<case>_A_ns c1's first rise after the edge starts, from the edge's start
# Exits 1 with no figures when a file is missing or unreadable.
source [file join [file dirname [info script]] walk.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set cases {nom vthlo vthhi vofslo vofshi iblo ibhi}
set amps {20 100 600}
proc rises {t y lev {from -1}} {
    set r {}
    foreach e [walk::crossings $t $y $lev] {
        if {[lindex $e 1] == 1 && [lindex $e 0] > $from} { lappend r [lindex $e 0] }
    }
    return $r
}
proc at {t y tx} {
    set i 0
    foreach ti $t { if {$ti >= $tx} break; incr i }
    return [lindex $y [expr {min($i, [llength $y] - 1)}]]
}
# a DC sweep file: header, then rows; returns the input where c1 first rises through dvdd/2
proc threshold {path} {
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set cols [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach c {vin c1 dvdd} { set ix($c) [lsearch -exact $cols $c]; if {$ix($c) < 0} { error "$path: no column $c" } }
    set prev {}
    foreach line [lrange $lines 1 end] {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != [llength $cols]} { error "$path: unparsed line ($line)" }
        set x [lindex $v $ix(vin)]
        set a [expr {[lindex $v $ix(c1)] - [lindex $v $ix(dvdd)] / 2.0}]
        if {$prev ne {}} {
            lassign $prev x0 a0
            if {$a0 < 0 && $a >= 0} { return [expr {$x0 + ($x - $x0) * $a0 / ($a0 - $a)}] }
        }
        set prev [list $x $a]
    }
    if {$a >= 0} { return "high" }
    return {}
}
if {[catch {
    foreach c $cases {
        if {[file exists [file join $dir th_$c.dat]]} { set th($c) [threshold [file join $dir th_$c.dat]] }
        foreach a $amps {
            set d [walk::read_dat_cols [file join $dir pin_${c}_$a.dat] {time vin out c1d c2 dvdd m c1}]
            foreach k {time vin out c1d c2 dvdd m c1} { set $k [dict get $d $k] }
            set hi [tcl::mathfunc::max {*}$vin]
            set lo [tcl::mathfunc::min {*}$vin]
            set x [walk::crossings $time $vin [expr {($hi + $lo) / 2.0}]]
            set x10 [walk::crossings $time $vin [expr {$lo + 0.02 * ($hi - $lo)}]]
            if {[llength $x] == 0} { error "pin_${c}_$a.dat: no input pulse" }
            set tin [lindex $x 0 0]
            set t0 [lindex $x10 0 0]
            set thr [walk::half $dvdd]
            set o [rises $time $out $thr [expr {$t0 - 5e-9}]]
            set c1r [rises $time $c1 $thr [expr {$t0 - 1e-9}]]
            set res($c,$a) [list $o $tin [expr {[llength $c1r] ? [lindex $c1r 0] - $t0 : {}}]]
            if {$a == 20} {
                set ti [expr {$t0 - 1e-9}]
                set dv [at $time $dvdd $ti]
                set idle($c) [list [expr {[at $time $c1 $ti] > $dv / 2}] [at $time $c2 $ti] \
                    [expr {[at $time $out $ti] > $dv / 2}] [at $time $m $ti]]
            }
        }
    }
} err]} { puts "pinends: no figure ($err)"; exit 1 }
foreach c $cases {
    if {[info exists th($c)]} {
        if {$th($c) eq "high"} { puts "pinends $c: c1 high over the whole sweep (-30..+30 mV)" } \
        elseif {$th($c) eq {}} { puts "pinends $c: c1 never rises in the sweep (-30..+30 mV)" } \
        else { puts [format "vth_eff_%s_mv = %.3f" $c [expr {$th($c) * 1e3}]] }
    }
    lassign $idle($c) i1 i2 io im
    puts "c1_idle_$c = $i1"
    puts [format "c2_idle_%s_v = %.4f" $c $i2]
    puts "out_idle_$c = $io"
    puts [format "m_idle_%s_mv = %.3f" $c [expr {$im * 1e3}]]
    foreach a $amps {
        lassign $res($c,$a) o tin f
        puts "edges_${c}_$a = [llength $o]"
        if {[llength $o]} {
            set e [expr {[lindex $o 0] - $tin}]
            puts [format "edge_%s_%s_ps = %.1f" $c $a [expr {$e * 1e12}]]
            lassign $res(nom,$a) on tn
            if {[llength $on] == 1} { puts [format "shift_%s_%s_ps = %.1f" $c $a [expr {($e - ([lindex $on 0] - $tn)) * 1e12}]] }
            foreach t [lrange $o 1 end] { puts [format "out_rise_%s_%s_ps = %.1f" $c $a [expr {($t - $tin) * 1e12}]] }
        }
        if {$f ne {}} { puts [format "c1_fire_%s_%s_ns = %.3f" $c $a [expr {$f * 1e9}]] }
    }
}
