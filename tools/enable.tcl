#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------------------
# enable.tcl -- standby current, wake time and quiet outputs
# ---------------------------------------------------------------------------------------
source [file join [file dirname [info script]] walk.tcl]

namespace eval enable {
    variable cols {time en vin out c1m c2m iavdd idvdd dvdd}
    # a pulse's window, from its input's 50 % crossing: the 10 ns edge starts 5 ns before
    # it, and the trailing edge ends 45 ns after it
    variable before 6e-9
    variable after 50e-9
    # an edge is correct within this of the on-period's last edge
    variable tolerance 100e-12
    # standby is averaged over this part of the first low period, clear of en's edge
    variable standby_window {0.2 0.9}
}

# ---- helpers ----
proc enable::rises {t y lev} {
    set r {}
    foreach e [walk::crossings $t $y $lev] {
        if {[lindex $e 1] == 1} { lappend r [lindex $e 0] }
    }
    return $r
}

# mean of y over [ta, tb], trapezoids between samples
proc enable::mean {t y ta tb} {
    set area 0.0
    set span 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $t [expr {$i - 1}]]
        set t1 [lindex $t $i]
        if {$t1 <= $ta || $t0 >= $tb} continue
        set dt [expr {min($t1, $tb) - max($t0, $ta)}]
        set area [expr {$area + 0.5 * ([lindex $y [expr {$i - 1}]] + [lindex $y $i]) * $dt}]
        set span [expr {$span + $dt}]
    }
    if {$span <= 0} { error "no samples between $ta and $tb" }
    return [expr {$area / $span}]
}

proc enable::inside {tc windows} {
    foreach w $windows {
        if {$tc >= [lindex $w 0] && $tc <= [lindex $w 1]} { return 1 }
    }
    return 0
}

# ---- one run ----
# Returns a dict: standby (A), on (a list of on-periods, each a dict of ton, wake (s after
# ton, {} when no pulse settles), pulses, settled (edge time, s)), and out, c1m, c2m (rising
# edges outside the windows of the pulses met while en is high).
proc enable::measure {dir} {
    variable cols
    variable before
    variable after
    variable tolerance
    variable standby_window
    set d [walk::read_dat_cols [file join $dir en.dat] $cols]
    foreach c $cols { set $c [dict get $d $c] }
    set tend [lindex $time end]
    set half [expr {[lindex $dvdd 0] / 2.0}]
    if {$half < 0.5} { error "dvdd reads [lindex $dvdd 0] V" }

    # en's edges: low at the start, then rising and falling in turn
    set edges [walk::crossings $time $en $half]
    if {[lindex $en 0] >= $half} { error "en starts high" }
    if {[llength $edges] == 0} { error "en never rises" }
    set periods {}
    foreach {up down} $edges {
        if {[lindex $up 1] != 1} { error "en edges out of order" }
        set toff [expr {$down eq {} ? $tend : [lindex $down 0]}]
        lappend periods [list [lindex $up 0] $toff]
    }

    # standby: the end of the first low period, each supply's mean taken as a magnitude,
    # since a few picoamperes of solver error can make a mean negative
    set ton1 [lindex $periods 0 0]
    lassign [lmap x $standby_window { expr {$x * $ton1} }] ta tb
    set standby [expr {abs([mean $time $iavdd $ta $tb]) + abs([mean $time $idvdd $ta $tb])}]

    # pulses: the input's rising 50 % crossings
    set vmax [tcl::mathfunc::max {*}$vin]
    if {$vmax <= 0} { error "no input pulse" }
    set tins [rises $time $vin [expr {$vmax / 2.0}]]
    set outs [rises $time $out $half]

    # windows of the pulses met while en is high; an edge while en is low always counts
    set windows {}
    foreach tin $tins {
        foreach p $periods {
            if {$tin > [lindex $p 0] && $tin < [lindex $p 1]} {
                lappend windows [list [expr {$tin - $before}] [expr {$tin + $after}]]
            }
        }
    }
    set r [dict create standby $standby]
    foreach s {out c1m c2m} {
        set n 0
        foreach tc [rises $time [set $s] $half] {
            if {![inside $tc $windows]} { incr n }
        }
        dict set r $s $n
    }

    # each on-period: edge time of every pulse inside it, then the first pulse from which
    # every pulse gives one edge within the tolerance of the last
    set on {}
    foreach p $periods {
        lassign $p ton toff
        set list {}
        foreach tin $tins {
            if {$tin <= $ton || $tin + $after > $toff} continue
            set hits {}
            foreach tc $outs {
                if {$tc >= $tin - $before && $tc <= $tin + $after} { lappend hits $tc }
            }
            lappend list [list $tin $hits]
        }
        if {[llength $list] < 2} { error "on-period at [format %.3g $ton] s holds fewer than two pulses" }
        set last [lindex $list end 1]
        set one [dict create ton $ton pulses [llength $list] wake {} settled {}]
        if {[llength $last] == 1} {
            set settled [expr {[lindex $last 0] - [lindex $list end 0]}]
            dict set one settled $settled
            set first {}
            for {set k [expr {[llength $list] - 1}]} {$k >= 0} {incr k -1} {
                lassign [lindex $list $k] tin hits
                if {[llength $hits] != 1 || abs([lindex $hits 0] - $tin - $settled) > $tolerance} break
                set first [lindex $hits 0]
            }
            dict set one wake [expr {$first - $ton}]
        }
        lappend on $one
    }
    dict set r on $on
    return $r
}

proc enable::main {argv} {
    if {[walk::post_measure enable enable::measure $argv res]} { return 1 }
    puts [format "standby_ua = %.4f" [expr {[dict get $res standby] * 1e6}]]
    set k 0
    set worst -Inf
    foreach one [dict get $res on] {
        incr k
        puts [format "pulses_%d = %d" $k [dict get $one pulses]]
        if {[dict get $one wake] eq {}} {
            puts "on-period $k: its last pulse gives no single OUT edge"
            set worst Inf
            continue
        }
        puts [format "edge_%d_ns = %.4f" $k [expr {[dict get $one settled] * 1e9}]]
        puts [format "wake_%d_us = %.4f" $k [expr {[dict get $one wake] * 1e6}]]
        set worst [expr {max($worst, [dict get $one wake])}]
    }
    if {$worst == Inf} {
        puts stderr "enable: an on-period never settles"
        return 1
    }
    puts [format "wake_us = %.4f" [expr {$worst * 1e6}]]
    puts "out_edges_en = [dict get $res out]"
    puts "c1_mon_edges_en = [dict get $res c1m]"
    puts "c2_mon_edges_en = [dict get $res c2m]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [enable::main $argv]
}
