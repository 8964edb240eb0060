#!/usr/bin/env tclsh
# powerup.tcl -- post script of the powerup bench (the datasheet's power-up run).
# Reads DIR/pu_<ramp ns>.dat (time avdd dvdd out c1m c2m n1 vin) and prints, per ramp:
#   bias_on_<r>        1 when the bias core's gate n1 settles above 0.3 V (its idle Vgs is
#                      about 0.66 V; the beta multiplier's other state is n1 = 0)
#   n1_settled_<r>_v   n1 just before the pulse
#   bias_t90_<r>_ns    when n1 first reaches 90 % of that value, and avdd_t90_<r>_v, avdd then
#   out_edges_ramp_<r>, out_edges_idle_<r>: OUT's rising dvdd/2 crossings during the ramp and
#                      from its end to the pulse, counted while dvdd >= 0.4 V (under it no gate
#                      of the driver switches; out's peak there is out_peak_low_<r>_mv)
#   out_high_<r>_ns    the time OUT spends above dvdd/2 before the pulse, and for its first
#                      such interval out_high_from_<r>_ns, out_high_to_<r>_ns and avdd there
#                      (avdd_high_from_<r>_v, avdd_high_to_<r>_v)
#   c1_mon_<r>, c2_mon_<r>: the monitors' logic state 1 ns before the pulse
#   pulse_edges_<r>    OUT's rising edges from the pulse's start to the end (one: it works)
# Exits 1 with no figures when a file is missing or unreadable.
source [file join [file dirname [info script]] walk.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set ramps {100 1000 10000}
set vmin 0.4

proc rises {t y lev tfrom tto} {
    set n 0
    foreach e [walk::crossings $t $y $lev] {
        lassign $e tc dir
        if {$dir == 1 && $tc > $tfrom && $tc <= $tto} { incr n }
    }
    return $n
}
# OUT above the level before tp: total time, and the first interval's ends with avdd there
proc highs {t y lev avdd tp} {
    set tot 0.0
    set first {}
    set t0 {}
    foreach ti $t yi $y li $lev ai $avdd {
        if {$ti > $tp} break
        if {$yi > $li} {
            if {$t0 eq {}} { set t0 $ti; set a0 $ai }
        } elseif {$t0 ne {}} {
            set tot [expr {$tot + $ti - $t0}]
            if {$first eq {}} { set first [list $t0 $a0 $ti $ai] }
            set t0 {}
        }
    }
    if {$t0 ne {}} {
        set tot [expr {$tot + $tp - $t0}]
        if {$first eq {}} { set first [list $t0 $a0 $tp [at $t $avdd $tp]] }
    }
    return [list $tot $first]
}
# value of column y at time tx (first sample at or after tx)
proc at {t y tx} {
    set i 0
    foreach ti $t { if {$ti >= $tx} break; incr i }
    return [lindex $y [expr {min($i, [llength $y] - 1)}]]
}

if {[catch {
    foreach r $ramps {
        set d [walk::read_dat_cols [file join $dir pu_$r.dat] {time avdd dvdd out c1m c2m n1 vin}]
        foreach c {time avdd dvdd out c1m c2m n1 vin} { set $c [dict get $d $c] }
        set tramp [expr {$r * 1e-9}]
        # the pulse's start: vin's first rise above 1 mV
        set x [walk::crossings $time $vin 0.001]
        if {[llength $x] == 0} { error "pu_$r.dat: no pulse" }
        set tp [lindex $x 0 0]
        set n1s [at $time $n1 [expr {$tp - 1e-9}]]
        set t90 {}
        foreach e [walk::crossings $time $n1 [expr {0.9 * $n1s}]] {
            if {[lindex $e 1] == 1} { set t90 [lindex $e 0]; break }
        }
        # OUT against dvdd/2, only where dvdd >= vmin (elsewhere no crossing counts)
        set lev {}
        set outlow 0.0
        foreach v $dvdd o $out {
            lappend lev [expr {$v >= $vmin ? $v / 2.0 : 1e9}]
            if {$v < $vmin && $o > $outlow} { set outlow $o }
        }
        set res($r) [list $n1s $t90 [expr {$t90 eq {} ? {} : [at $time $avdd $t90]}] \
            [rises $time $out $lev 0 $tramp] [rises $time $out $lev $tramp [expr {$tp - 1e-12}]] \
            [expr {[at $time $c1m [expr {$tp - 1e-9}]] > [at $time $dvdd [expr {$tp - 1e-9}]] / 2.0}] \
            [expr {[at $time $c2m [expr {$tp - 1e-9}]] > [at $time $dvdd [expr {$tp - 1e-9}]] / 2.0}] \
            [rises $time $out $lev $tp [lindex $time end]] $outlow [highs $time $out $lev $avdd $tp]]
    }
} err]} { puts "powerup: no figure ($err)"; exit 1 }
foreach r $ramps {
    lassign $res($r) n1s t90 a90 er ei c1 c2 ep ol hi
    puts [format "bias_on_%s = %d" $r [expr {$n1s > 0.3}]]
    puts [format "n1_settled_%s_v = %.4f" $r $n1s]
    if {$t90 ne {}} {
        puts [format "bias_t90_%s_ns = %.1f" $r [expr {$t90 * 1e9}]]
        puts [format "avdd_t90_%s_v = %.3f" $r $a90]
    } else { puts "bias $r ns: n1 never reaches 90 % of its settled value" }
    puts "out_edges_ramp_$r = $er"
    puts "out_edges_idle_$r = $ei"
    puts [format "out_peak_low_%s_mv = %.1f" $r [expr {$ol * 1e3}]]
    lassign $hi tot first
    puts [format "out_high_%s_ns = %.1f" $r [expr {$tot * 1e9}]]
    if {$first ne {}} {
        lassign $first ta aa tb ab
        puts [format "out_high_from_%s_ns = %.1f" $r [expr {$ta * 1e9}]]
        puts [format "avdd_high_from_%s_v = %.3f" $r $aa]
        puts [format "out_high_to_%s_ns = %.1f" $r [expr {$tb * 1e9}]]
        puts [format "avdd_high_to_%s_v = %.3f" $r $ab]
    }
    puts "c1_mon_$r = $c1"
    puts "c2_mon_$r = $c2"
    puts "pulse_edges_$r = $ep"
}
