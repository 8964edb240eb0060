#!/usr/bin/env tclsh
# overrange.tcl -- post script of the overrange bench (pulses beyond 600 mV).
# Reads DIR/over_<mV>.dat (time vin out c1d c2 dvdd m c1 o f).  Per amplitude A it prints
#   edges_A       OUT's rising dvdd/2 crossings over the whole run
#   edge_A_ps     the first one minus the input's own 50 % crossing (as the walk bench)
#   shift_A_ps    that edge minus the 600 mV pulse's
#   out_rise_A_ps each further OUT rise, when there are several (diagnosis)
#   o_peak_A_mv, f_peak_A_mv  the inamp's and the followers' differential peak (compression:
#                 o_gain_A and f_gain_A are those peaks over A)
#   m_max_A_mv, m_min_A_mv    the COMP2 input's positive lobe and its undershoot
#   c1_rises_A, c2_rises_A    c1's (avdd/2 taken as dvdd/2) and c2's rising crossings
# Exits 1 with no figures when a file is missing or unreadable.
source [file join [file dirname [info script]] walk.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set amps {600 700 800 1000 1200 1400}
proc maxl {l} { tcl::mathfunc::max {*}$l }
proc minl {l} { tcl::mathfunc::min {*}$l }
proc risetimes {t y lev} {
    set r {}
    foreach e [walk::crossings $t $y $lev] { if {[lindex $e 1] == 1} { lappend r [lindex $e 0] } }
    return $r
}
if {[catch {
    foreach a $amps {
        set d [walk::read_dat_cols [file join $dir over_$a.dat] {time vin out c1d c2 dvdd m c1 o f}]
        foreach c {time vin out c1d c2 dvdd m c1 o f} { set $c [dict get $d $c] }
        set hi [maxl $vin]
        set lo [minl $vin]
        set x [walk::crossings $time $vin [expr {($hi + $lo) / 2.0}]]
        if {[llength $x] == 0} { error "over_$a.dat: no input pulse" }
        set tin [lindex $x 0 0]
        set thr [walk::half $dvdd]
        set r [list [risetimes $time $out $thr] $tin [maxl $o] [maxl $f] [maxl $m] [minl $m] \
                   [llength [risetimes $time $c1 $thr]] [llength [risetimes $time $c2 $thr]]]
        set res($a) $r
    }
} err]} { puts "overrange: no figure ($err)"; exit 1 }
set e600 {}
lassign $res(600) r tin
if {[llength $r] == 1} { set e600 [expr {[lindex $r 0] - $tin}] }
foreach a $amps {
    lassign $res($a) r tin op fp mx mn n1 n2
    puts "edges_$a = [llength $r]"
    if {[llength $r] >= 1} {
        set e [expr {[lindex $r 0] - $tin}]
        puts [format "edge_%s_ps = %.1f" $a [expr {$e * 1e12}]]
        if {$e600 ne {}} { puts [format "shift_%s_ps = %.1f" $a [expr {($e - $e600) * 1e12}]] }
        foreach t [lrange $r 1 end] { puts [format "out_rise_%s_ps = %.1f" $a [expr {($t - $tin) * 1e12}]] }
    }
    puts [format "o_peak_%s_mv = %.1f" $a [expr {$op * 1e3}]]
    puts [format "o_gain_%s = %.4f" $a [expr {$op / ($a * 1e-3)}]]
    puts [format "f_peak_%s_mv = %.1f" $a [expr {$fp * 1e3}]]
    puts [format "f_gain_%s = %.4f" $a [expr {$fp / ($a * 1e-3)}]]
    puts [format "m_max_%s_mv = %.1f" $a [expr {$mx * 1e3}]]
    puts [format "m_min_%s_mv = %.1f" $a [expr {$mn * 1e3}]]
    puts "c1_rises_$a = $n1"
    puts "c2_rises_$a = $n2"
}
