#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------------------
# startup.tcl -- bias core settling and bias-good rise per ramp
# ---------------------------------------------------------------------------------------
source [file join [file dirname [info script]] walk.tcl]

namespace eval startup {
    variable ramps {100 1000 10000}
    # settled: within 10 % of the operating value from some time to the end, for 1 us at least
    variable band 0.1
    variable hold 1e-6
    # an operating point under a quarter of the design's 20 uA is the core's off state
    variable iop_min 5e-6
    # under 0.4 V of dvdd no gate switches, so bg is not read there
    variable vmin 0.4
}

# ---- operating value ----
# su_op.dat: a header "ik1 ik2 n1" and one line of values; returns ik2 (A)
proc startup::read_op {path} {
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    if {[llength $lines] != 2} { error "$path: a header and one line expected" }
    set cols [regexp -all -inline {\S+} [lindex $lines 0]]
    set vals [regexp -all -inline {\S+} [lindex $lines 1]]
    set k [lsearch -exact $cols ik2]
    if {$k < 0 || [llength $vals] != [llength $cols]} { error "$path: unparsed operating point" }
    set v [lindex $vals $k]
    if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "$path: unparsed value $v" }
    return $v
}

# ---- settling ----
# Time after which i stays within the band round iop to the end of the run, or {} when
# it is outside at the end or has been inside for less than hold.
proc startup::settle {t i iop} {
    variable band
    variable hold
    set lim [expr {$band * abs($iop)}]
    set n [llength $t]
    set k -1
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} {
        if {abs([lindex $i $j] - $iop) > $lim} { set k $j; break }
    }
    if {$k == $n - 1} { return {} }
    set ts [lindex $t [expr {$k + 1}]]
    if {[lindex $t end] - $ts < $hold} { return {} }
    return $ts
}

# ---- bias-good ----
# Rising crossings of bg through dvdd/2 where dvdd >= vmin: list of times.
proc startup::bg_rises {t bg dvdd} {
    variable vmin
    set lev {}
    foreach v $dvdd { lappend lev [expr {$v >= $vmin ? $v / 2.0 : 1e9}] }
    set r {}
    foreach e [walk::crossings $t $bg $lev] {
        if {[lindex $e 1] == 1} { lappend r [lindex $e 0] }
    }
    return $r
}

# ---- one run folder ----
# Returns a dict: iop, and per ramp r a dict of settle, iend, ik1end, bg (rise times),
# avdd_bg; started is 1 when every ramp settles.
proc startup::measure {dir} {
    variable ramps
    variable iop_min
    set iop [read_op [file join $dir su_op.dat]]
    if {$iop < $iop_min} { error "operating point holds the core off ($iop A)" }
    set res [dict create iop $iop started 1]
    foreach r $ramps {
        set d [walk::read_dat_cols [file join $dir su_$r.dat] {time avdd dvdd ik1 ik2 bg}]
        set t [dict get $d time]
        set ik2 [dict get $d ik2]
        set ts [settle $t $ik2 $iop]
        if {$ts eq {}} { dict set res started 0 }
        set rises [bg_rises $t [dict get $d bg] [dict get $d dvdd]]
        set avbg {}
        if {[llength $rises]} {
            set avbg [at $t [dict get $d avdd] [lindex $rises 0]]
        }
        dict set res $r [dict create settle $ts iend [lindex $ik2 end] \
            ik1end [lindex [dict get $d ik1] end] bg $rises avdd_bg $avbg]
    }
    return $res
}

# value of y at time tx, linear between samples
proc startup::at {t y tx} {
    set n [llength $t]
    for {set j 1} {$j < $n} {incr j} {
        set t1 [lindex $t $j]
        if {$t1 >= $tx} {
            set t0 [lindex $t [expr {$j - 1}]]
            set y0 [lindex $y [expr {$j - 1}]]
            set y1 [lindex $y $j]
            if {$t1 == $t0} { return $y1 }
            return [expr {$y0 + ($y1 - $y0) * ($tx - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $y end]
}

proc startup::main {argv} {
    variable ramps
    if {[walk::post_measure startup startup::measure $argv res]} { return 1 }
    puts [format "ib_op_ua = %.3f" [expr {[dict get $res iop] * 1e6}]]
    foreach r $ramps {
        set m [dict get $res $r]
        if {[dict get $m settle] ne {}} {
            puts [format "settle_%s_ns = %.1f" $r [expr {[dict get $m settle] * 1e9}]]
        } else {
            puts "ramp $r ns: the core current is not within 10 % of its operating value at the end"
        }
        puts [format "ib_end_%s_ua = %.3f" $r [expr {[dict get $m iend] * 1e6}]]
        puts [format "ib_comp1_end_%s_ua = %.3f" $r [expr {[dict get $m ik1end] * 1e6}]]
        set rises [dict get $m bg]
        puts "bg_rises_$r = [llength $rises]"
        if {[llength $rises]} {
            puts [format "bg_rise_%s_ns = %.1f" $r [expr {[lindex $rises 0] * 1e9}]]
            puts [format "bg_avdd_%s_v = %.3f" $r [dict get $m avdd_bg]]
        }
    }
    puts "bias_started = [dict get $res started]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [startup::main $argv]
}
